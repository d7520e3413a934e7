# AMPEL

AMPEL (Annotated Macro Power and Electromigration Limits) characterises the
sky130_fd_io pads of the sky130A PDK with ngspice 45 and writes Liberty that
OpenSTA and Yosys read: `leakage_power` per `when` state with
`related_pg_pin`, `internal_power` against input slew and load, the timing
arcs those groups hang on, and pin capacitances. Every number comes from
AMPEL's own ngspice runs on the kit's transistor netlists with the models of
`libs.tech/combined/sky130.lib.spice`; no table is copied from a kit library.

## Set-up

On a fresh machine of the project's kind (Debian with ngspice, OpenSTA, Yosys
and the sky130A PDK under `$PDK_ROOT`, which must be set, for example
`export PDK_ROOT=/opt/pdk`), two commands do all the set-up:

```
make sample     # installs the package, characterises the CI sample, writes its Liberty
make test       # installs the package and passes the tests
```

`make sample` writes each sample pad (`sky130_fd_io__top_xres4v2` and
`sky130_fd_io__top_gpiov2`) to `build/cells/tt_tt_025C_1v80_3v30/` and merges
them into `build/lib/tt_tt_025C_1v80_3v30/ampel_pads_tt_tt_025C_1v80_3v30.lib`.

## Pads and corners

| pad | what the library carries | committed library |
|---|---|---|
| `sky130_fd_io__top_xres4v2` | the reset pad: every legal state, PAD, FILT_IN_H and INP_SEL_H to XRES_H_N, the input pins' own energy except ENABLE_H's, whose rising edge never settles (*Whole pad at tt*) | `lib/sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib` |
| `sky130_fd_io__top_gpiov2` | the general purpose pad in DM 110 with SLOW low: OUT to PAD, PAD to IN and IN_H, 50 leakage classes | `lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib` |
| `sky130_fd_io__top_gpio_ovtv2` | the over-voltage tolerant pad in DM 110 with SLOW low and SLEW_CTL 00: OUT to PAD, PAD to IN and IN_H timing (their energy is left out, *The over-voltage tolerant pad*), 50 leakage classes from 1 ms holds; not in the CI sample | `lib/sky130_fd_io__top_gpio_ovtv2_tt_tt_025C_1v80_3v30.lib` |

The corners are `tt_tt_025C_1v80_3v30`, `ss_ss_100C_1v60_3v00` and
`ff_ff_n40C_1v95_5v50` (process, temperature, VCCD and VDDIO). Only tt is
built and committed; the other two run (`--corner`), and what they leave out
stands on `signoff/pending`. `--sample` runs the pad file's CI sample (the
part that `make sample` runs: fewer states and a cut grid, each left-out part
named in the library's first lines); without it the whole pad runs. From a
cold cache a whole gpiov2 took 244 CPU minutes of ngspice (55 decks), summed
from the decks' own usage of whole-pad run 6 of gpiov2, which ran at once with
the CI sample and gpio_ovtv2 on an 8-core machine loaded to 10 processes, its
static decks read from the cache of the run before. A whole xres4v2 took 21.6
(81 decks, whole-pad run 5 of xres4v2, from an empty cache with 4 processes
on the 8-core machine beside other runs). A whole gpio_ovtv2 took 110
(53 decks: the static decks of whole-pad run 5 of gpio_ovtv2 and the edge and
capacitance decks of run 4, whose cache run 5 read).
`--jobs N` spreads them over N cores. `make samples` builds all three into `lib/`.

The round-trip proof is split for time: `make test` round-trips one kit file
with its peer check, and `make roundtrip` (a CI row of its own) reads every
one of the kit's 627 sky130_fd_io Liberty files.
A cold `make sample` took 112 CPU minutes of ngspice (61 decks, summed from
the decks' own usage in the sample run of 2026-12-22 on the loaded 8-core
machine; *CI budget* gives the CI runs' figures); later runs read the raw
measurements from `build/cache/` and take seconds.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 | every simulation |
| `signoff` | the project's sign-off of the written libraries |
| OpenSTA (`sta`), Yosys | called by `signoff` to read the libraries |
| Python 3.11 with numpy, scipy, scikit-learn, lark, matplotlib, tqdm | the package |
| pytest, liberty-parser | the tests; liberty-parser reads every written file as a second reader |

Every package that the specification names is served by PyPI, so none is
replaced.

Sign-off is `signoff run signoff/sample.toml` in CI, and `signoff run
signoff/pads.toml` for the committed whole-pad libraries in `lib/`, outside CI
(*CI budget* gives its last verdict). Only the last line `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item
stands in `signoff/pending`, which also lists every part of the
specification that is not built yet. No release is cut while that file holds
a row.

## Commands

`make` installs the `ampel` command, which carries the pad files, the deck
templates and `spec/limits.toml`, so it works from any folder and writes its
`build/` folder there. Options go before the command: `--build DIR` moves the
build folder, `--pads DIR` reads pad files from another folder (a pad file's
path may also stand in place of `CELL`), and `--jobs N` caps the ngspice
processes, which are otherwise one per core.

| command | effect |
|---|---|
| `ampel pad CELL` | checks the pad file against the kit netlist's ports and the kit Verilog's directions, and its leakage classes for a partition of the input space, before any run |
| `ampel netlist CELL` | writes `build/netlist/CELL.sp`, the pad's subcircuit closure with the mend rules applied |
| `ampel characterise CELL --corner CORNER` | runs the pad's benches and writes `build/cells/CORNER/CELL.lib` (or `--output FILE`) and `build/results/CORNER/CELL.json` |
| `ampel check raw CELL` | recomputes one edge energy and one leakage class from the raw ngspice charges |
| `ampel check static CELL` | re-simulates two states of each written leakage class |
| `ampel check sta-leakage CELL` | OpenSTA's `report_power` leakage of the pad against the simulated static power, per class and at duty 0.5 |
| `ampel check sta-power CELL [--library FILE]` | OpenSTA's `report_power` of gpiov2 with OUT toggling into 10 pF on PAD, and with the board toggling PAD, each without the second reading of PAD's groups, against one periodic ngspice transient within 5 % |
| `ampel check hand CELL [--library FILE]` | each pull state of the pad file against V^2/R of the kit's resistors (as written and as OpenSTA reads it) and a falling edge's ground charge against C V |
| `ampel check capacitance CELL --pin PIN --library FILE` | the pin's written rise and fall capacitance against a second simulation with a 10 ns ramp, within 10 % |
| `ampel check receiver CELL --library FILE` | the receiver energy on one table per PAD edge, one OUT to PAD point simulated again with the input buffer off against the written energy, and one PAD to IN point and one OUT to PAD point, the receiver's tables added, against each edge's own supply energy |
| `ampel compare kit LIB --cell CELL --corner CORNER` | pairs every written table with the kit's and fails when the median delay and slew error passes 25 % (*Comparing with the kit*) |
| `ampel drive-modes CELL` | simulates each DM code of gpiov2 or gpio_ovtv2 (and gpio_ovtv2's SLEW_CTL codes in DM 110) and compares the strength of each side and the input buffer with the pad file's table |
| `ampel check arcs CELL` | every input of a written function has its arc, or the arc stands on `signoff/pending` (`--pending FILE` from another folder) |
| `ampel check side-states CELL --related PIN --library FILE` | the arcs from PIN at their first slew in every side state that their `when` leaves free, against the library, and PIN's own internal power tables at their first slew in every legal side state of each pad-file entry, against the written table whose `when` holds there (5 % or the energy floor) |
| `ampel check settled CELL --library FILE` | one state of the pad (OUT driving PAD low, or xres4v2 with PAD held low) held for 1 ms, its last tenth against the written class within the pad's leakage bound, once it moved by less than that bound over that tenth |
| `ampel check between CELL --library FILE [--pair FROM-TO] [--at SLEW,LOAD]` | each table at the middle of every grid interval (or at the named points) against a direct ngspice run, 5 % or 2 ps |
| `ampel check miss-rows` | no written library carries an item that a `miss:` row of `signoff/pending` names |
| `ampel noise CELL` | static power and input energies between reltol 1e-3 and 1e-4, the source of `spec/limits.toml` |
| `ampel sensitivity CELL` | static power with one logic input changed from each class's representative, and each open or analog pin held at each rail |
| `ampel verilog CELL... --library FILE [-o DIR]` | writes `verilog/CELL.v` (or `DIR/CELL.v`), signoff's Verilog view of each pad, from the kit's blackbox Verilog and the library's functions |
| `make checks` | every check above on the CI sample |
| `make samples` | rebuilds the committed Liberty samples in `lib/`: the CI sample's merged library and the whole xres4v2, gpiov2 and gpio_ovtv2 pads at tt, and the Verilog views (`verilog/` from the sample, `verilog/whole/` from each whole pad) |
| `make signoff` | `signoff run signoff/sample.toml` |
| `ampel merge`, `subset`, `scale`, `edit` | Liberty edits on whole files; `edit --new` adds an attribute that Liberty does not define (*Liberty commands*) |
| `make roundtrip` | reads, writes and reads back every kit sky130_fd_io Liberty, with OpenSTA and liberty-parser on each copy |

CI (`.ci/run`) installs what it uses, runs `make test`, runs `make roundtrip`,
builds the sample from a cold cache, runs `make checks`, runs `ampel pad` and
`ampel check arcs` with the installed command from an empty folder, runs
`signoff run signoff/sample.toml`, prints `signoff/pending` and fails when
signoff fails or when an accuracy check stands on the pending list.

The user guide lives in `doc/`: *Characterising a pad* gives the method and
its figures, *The general purpose pad* what gpiov2 adds (modes, a PAD that
the bench reads or holds, leakage classes named in the pad file, receiver
energy), *The over-voltage tolerant pad* what gpio_ovtv2 adds, *Comparing with the kit* the kit-median gate and its findings, *Liberty commands* the reader, the edits and the round trip,
*CI budget* the measured CI rows, and *Design review* the review table.
