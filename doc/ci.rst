CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs what it uses, runs
``make test`` and ``make roundtrip``, builds the sample from a cold cache with
``make sample``, then runs ``make checks`` in the background while it runs
``signoff run signoff/sample.toml`` with its four planted faults and its
``[[rebuilt]]`` comparison with the committed sample library. It prints the
checks' log, ``signoff/pending`` and the rows below, and fails when a check
or signoff fails or when an accuracy check stands on the pending list as a
missed figure. The checks run beside signoff because signoff's gpiov2 arcs
run as one ngspice process for most of its arcs check, which leaves the
second core free; the checks' decks go through the same cache, whose entries
are written whole or not at all.

The CI sample holds two pads at ``tt_tt_025C_1v80_3v30``.
``sky130_fd_io__top_xres4v2`` runs its static sweep (192 legal states with
PULLUP_H at both levels, which gives the functions and the 51 leakage
classes), PAD to XRES_H_N with INP_SEL_H low and both enables high (7 x 7
points), FILT_IN_H to XRES_H_N (7 x 7), the DISABLE_PULLUP_H edges with
PULLUP_H low and high (7 slews each) and the pin capacitances. The other three PAD to XRES_H_N states, the two
INP_SEL_H to XRES_H_N arcs and the other input pins are in the pad file and
are built by ``make samples`` into the committed whole-pad library, which
writes the INP_SEL_H arcs and tables (*Characterising a pad*, *Whole pad at
tt*); ``make checks`` simulates the other input pins' own energy in every
legal state against that library. ``sky130_fd_io__top_gpiov2`` runs the DM 110 static sweep (12
states), each of its 50 leakage classes at its representative, the two pull
states, every pin capacitance with PAD's supply shares, and both arcs on the
cut grid of *The general purpose pad*. Its sampled members (150 states), the
kit's 18 states and the rest of the grid run in ``make samples``.

.. list-table:: ngspice CPU of the sample by pad and bench (summed from the cached decks' own usage on the 8-core development machine while the whole-pad runs of xres4v2, gpiov2 and gpio_ovtv2 ran beside it, 11 to 13 processes in all; the sample as committed)
   :header-rows: 1

   * - pad
     - static
     - capacitance
     - edge
     - total
   * - xres4v2
     - 24 decks, 32.7 CPU min
     - 1 deck, 0.1 CPU min
     - 16 decks, 7.2 CPU min
     - 40.0 CPU min
   * - gpiov2
     - 7 decks, 19.0 CPU min
     - 4 decks, 4.5 CPU min
     - 9 decks, 45.8 CPU min
     - 69.3 CPU min

The static decks now read each state's operating point after its
transient, and the edge decks run at trtol 1; before both changes the same
table gave 66.7 CPU minutes (commit 1d8df82).

``make checks`` runs five streams, two at a time: one per sample pad, one for
the checks on the committed whole-pad libraries (``check miss-rows``,
``check side-states``, ``check receiver``, ``check sta-power``, ``ampel
compare kit``, ``check settled`` on each pad, and for gpio_ovtv2 ``check
arcs``, ``check capacitance`` of PAD and ``check receiver``), one for
``check between`` on the sample's gpiov2 arcs, on the whole gpiov2 library's
OUT to PAD at 0.01 ns into 4.369 pF and on the whole xres4v2 library's
INP_SEL_H arcs, and one for the padded netlists in Yosys and OpenSTA.

``sky130_fd_io__top_gpio_ovtv2`` is not in the sample. CI reads its
committed library only: OpenSTA and Yosys link ``tests/cases/padded_ovtv2.v``
against it, ``check arcs`` and ``check miss-rows`` read it, ``ampel compare
kit`` reports it as not judged (the kit ships no Liberty for it),
``check capacitance`` simulates PAD once with a 10 ns ramp (one deck of
about 70 s), ``check settled`` holds three states for 10 ms, and ``check
receiver`` runs one PAD edge at 0.01 ns against its own supply energy. xres2v2 and top_sio will enter the same way, so their reserve in
CI is a few minutes of ``make checks``, which runs beside signoff.

What signoff judges
-------------------

.. list-table:: signoff's items per pad, in CI (the sample) and in the whole-library run (``signoff/pads.toml``)
   :header-rows: 1

   * - pad
     - item
     - in CI
     - whole-library run only
   * - xres4v2
     - arcs
     - PAD to XRES_H_N (one state), FILT_IN_H to XRES_H_N
     - the other PAD states, INP_SEL_H to XRES_H_N
   * - xres4v2
     - leakage, energy, capacitance, logic
     - three leakage states, each input pin's rise plus fall energy, every input pin, every vector
     - the same on the whole library
   * - gpiov2
     - arcs
     - OUT to PAD on the cut grid (its small-load items stand as ``tool:`` rows)
     - OUT to PAD on the whole grid
   * - gpiov2
     - PAD to IN and IN_H, their energy, OE_N's capacitance
     - not judged: PAD cannot be driven (``ampel:signoff/gpiov2-pad-in``); ``check between`` stands in
     - not judged, for the same reason
   * - gpiov2
     - leakage, logic
     - three leakage states; every vector but PAD with OE_N high (a ``tool:`` row)
     - the same on the whole library
   * - gpio_ovtv2
     - arcs, leakage, logic
     - not in CI
     - OUT to PAD on its whole grid; leakage states; every vector but PAD with OE_N high (a ``tool:`` row)

Whole-library sign-off
----------------------

``signoff run signoff/pads.toml`` signs off the committed whole-pad
libraries of ``lib/`` at tt (xres4v2, gpiov2 and gpio_ovtv2) with the
sample's limits file, each pad's Verilog view in ``verilog/whole/`` and the
same bias and vectors. It is not a CI row. Whole-library run 1 ran on the libraries of commit
4223982 (gpio_ovtv2 from its whole-pad run 1) in 73 min 39 s on five cores
of the development machine, and ended in ``SIGNOFF FAIL``:

.. list-table:: Whole-library run 1
   :header-rows: 1

   * - check
     - result
     - what failed
   * - liberty
     - 16 of 16 passed
     -
   * - logic
     - 10 of 14 passed
     - PAD with OE_N high on gpiov2 and gpio_ovtv2, Liberty and Verilog view:
       signoff's pull (``tool:`` rows ``*:logic:...gpiov2.../PAD`` and
       ``pads:logic:...gpio_ovtv2.../PAD``)
   * - arcs
     - 43 of 49 passed
     - gpiov2 OUT to PAD fall_transition at 10 ps into 6.442 pF, -5.7 %
       (PAD's capacitance counted twice; at the 7.06 pF that signoff
       simulates the table and a direct run agree within 0.03 %);
       gpio_ovtv2 OUT to PAD delay and slew between points at 1.159 pF,
       -10.9 % to -22.5 % (the same double load, on the grid that was then
       refined); xres4v2's run of INP_SEL_H, "Timestep too small" (the
       ``tool:`` row ``pads:arcs:...xres4v2.../run``)
   * - leakage, energy, capacitance
     - judged within the arcs check
     - none beyond the above

Each failure stands on ``signoff/pending`` as a ``tool:`` row with its
stand-in. PAD to IN and IN_H, their energy and OE_N's capacitance were not
simulated on gpiov2 or gpio_ovtv2, because signoff's vectors cannot drive
PAD.

Whole-library run 2 ran on the libraries as committed (commit 76ac422,
gpio_ovtv2 from its whole-pad run 2 on the refined grid) in 32 min 29 s on
four cores, and ended in ``SIGNOFF FAIL``: liberty passed (16 of 16), logic
was open (10 of 14, the same four PAD items, each on its row), and arcs
failed (31 of 37). The gpiov2 item at 6.442 pF and xres4v2's run failed as in
run 1, each on its row. The four new failures are gpio_ovtv2's OUT to PAD
between points, read with PAD's own capacitance twice: cell_fall -11.8 % and
fall_transition -7.8 % at 135 ps into index 1.601 pF, cell_rise -5.5 % and
rise_transition -7.2 % at 635 ps into 2.583 pF. At the loads that signoff
simulates there (2.539 and 3.521 pF) the table and a direct run agree within
1.5 % on all four tables (``ampel check between --pair OUT-PAD --at ...``),
which stands in; the ``tool:`` row
``pads:arcs:sky130_fd_io__top_gpio_ovtv2/.../between`` was added after run 2.
Every other item of the arcs check passed. Whole-library run 3,
``signoff run signoff/pads.toml --only arcs`` with that row, ended the arcs
check ``OPEN`` (31 of 37, every failure on its row) and the run ``SIGNOFF
PARTIAL``; with logic open as in run 2, the whole run would end ``SIGNOFF
OPEN`` at best, which is not signed off.

Each row below prints as ``== ROW: figure`` in the CI log and is collected in
``build/ci-figures.txt``.

.. list-table:: Measured CI rows
   :header-rows: 1

   * - row
     - budget
     - 2 cores, both pads, other work on six cores (CI run 10)
     - the project's CI of b550aa9
     - 2 cores, both pads (CI run 8)
   * - install (packages already present)
     -
     - 8 s
     - 10 s
     - 12 s
   * - tests (``make test``)
     - 5 min
     - 115 s
     - 140 s
     - 42 s
   * - round trip (``make roundtrip``)
     -
     - 62 s
     - 26 s
     - 99 s
   * - sample, wall
     -
     - 2313 s
     - 873 s
     - 1184 s
   * - sample, ngspice CPU
     - 40 CPU min
     - 73.1 CPU min over 60 decks, over its row
     - 82.8 CPU min over 60 decks, over its row
     - 36.3 CPU min over 34 decks
   * - own checks (``make checks``, beside signoff)
     -
     - 1263 s
     - 280 s (failed, below)
     - 809 s
   * - installed command from an empty folder
     -
     - 18 s
     - 11 s
     - 3 s
   * - signoff with its faults
     - 20 min
     - 2638 s (43 min 58 s), over its row
     - 1681 s (28 min 1 s), over its row
     - 1505 s (25 min 5 s), over its row
   * - whole run
     - 60 min
     - 85 min 54 s (sum of its rows), over its row
     - 45 min 43 s
     - 60 min 54 s (sum of its rows), over its row

CI run 10 is ``taskset -c 6,7 bash .ci/run`` with an empty HOME in a fresh
clone of commit 890556d on the 8-core development machine, so the runner and
signoff see two cores, while the other six cores ran gpio_ovtv2's whole-pad
runs, its between check and the whole-library sign-off (load average about
7). It passed, ending in ``SIGNOFF OPEN`` with only rows of
``signoff/pending`` open (logic, gpiov2's PAD; arcs, the four OUT to PAD
items that signoff reads with PAD's capacitance twice), and its faults check
caught all four faults. The sample's 60 decks took 73.1 CPU minutes against
36.3 in run 8, because gpiov2's arcs and PAD's supply shares entered the
sample and PULLUP_H doubled xres4v2's static sweep to 192 states; signoff's
arcs check took 2584 s, of which gpiov2's OUT to PAD on the cut grid is one
ngspice process of 1620 s. The run is 26 minutes over its 60-minute row,
and the figures of CI run 8 show how much of that is the machine's other
load; both overruns stand on ``signoff/pending`` (``ampel:budget/ci`` and
``ampel:budget/signoff``). The project's CI of commit b550aa9 ran on a
machine with more cores than two (873 s of wall time for 82.8 CPU minutes):
it took 45 min 43 s and failed only because ``check receiver`` read the
whole-pad run's static sweep from a cache that the sample does not fill,
which commit 890556d repairs by simulating the two entered states.

CI runs 18, 19 and 22 are ``bash .ci/run`` with an empty HOME in fresh
clones of commits 66e15d4, ed53498 and b0d74e1 on the development machine:
run 18 on five of its cores, runs 19 and 22 with no core count recorded, run
22 while other runs kept up to six ngspice processes beside it. All three passed, ending in ``SIGNOFF
OPEN`` with only the ``tool:`` rows of ``signoff/pending`` open (logic 6 of
8, arcs 49 of 53), and the faults check caught all four faults.

.. list-table:: CI runs 18, 19 and 22
   :header-rows: 1

   * - row
     - CI run 18
     - CI run 19
     - CI run 22
   * - install
     - 11 s
     - 12 s
     - 6 s
   * - tests
     - 98 s
     - 98 s
     - 58 s
   * - round trip
     - 32 s
     - 22 s
     - 13 s
   * - sample, wall
     - 1167 s
     - 1110 s
     - 488 s
   * - sample, ngspice CPU
     - 87.4 CPU min over 61 decks
     - 111.1 CPU min over 61 decks
     - 40.5 CPU min over 61 decks
   * - signoff with its faults
     - 1328 s
     - 1304 s
     - 899 s
   * - own checks, beside signoff
     - 802 s
     - 746 s
     - 696 s

What was tried against the budget: the static decks spend most of their
time on a few slowly settling states (xres4v2 with PULLUP_H and PAD high
took 107 s for one state against under a second for most). A probe with
``trtol=20`` on xres4v2's whole static sweep saved no CPU time (27.3 CPU
minutes against 23.4) and moved static power by up to 64 pW, six times the
class bound, so it was not taken. step_ns = 50 for gpiov2 in signoff stopped
one OUT to PAD run with "Timestep too small" and a retry, so it was not
taken either.

CI runs 7 and 8 are ``taskset -c 4,5 bash .ci/run`` with an empty HOME in
fresh clones of commits 8c29715 and e77beb5 on the 8-core development
machine. Run 8 passed, ending in ``SIGNOFF OPEN`` with only the rows of
``signoff/pending`` open.

CI run 5 is ``bash .ci/run`` with an empty HOME in a fresh clone of commit
23c3481 on the 8-core development machine, while other work shared the
machine. CI run 6 is ``taskset -c 0,1 bash .ci/run`` with an empty HOME in a
fresh clone of commit 9c50996 on the same machine, so the runner and signoff
see two cores. Both ended in ``SIGNOFF OPEN`` with only the rows of
``signoff/pending`` open, and CI passed. The peak resident memory of one
ngspice process was 134 MB. The CPU time of the same decks reads higher on
the loaded 8-core machine than on two cores.

signoff overruns its 20-minute row on two cores: 1505 s in CI run 8 and
2638 s in CI run 10 on a loaded machine. It stands on ``signoff/pending`` as
``ampel:budget/signoff``.

The static sweep is the largest share of the sample: at reltol 1e-4 it took
53.6 CPU minutes, over the whole budget, and at reltol 1e-3 17 CPU minutes
with its static power within 10 pW of the 1e-4 run (noise run 1 in
*Characterising a pad*). A part that overruns its row is cut from the sample,
never from the checks.
