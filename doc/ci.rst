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
PULLUP_H at both levels, which gives the functions and the 54 leakage
classes), PAD to XRES_H_N with INP_SEL_H low and both enables high (7 x 7
points), FILT_IN_H to XRES_H_N (7 x 7), the DISABLE_PULLUP_H edges (7 slews)
and the pin capacitances. The other three PAD to XRES_H_N states, the two
INP_SEL_H to XRES_H_N arcs and the other input pins are in the pad file and
are built by ``make samples`` into the committed whole-pad library; ``make
checks`` simulates the INP_SEL_H arcs in every side state against that
library. ``sky130_fd_io__top_gpiov2`` runs the DM 110 static sweep (12
states), each of its 50 leakage classes at its representative, the two pull
states, every pin capacitance with PAD's supply shares, and both arcs on the
cut grid of *The general purpose pad*. Its sampled members (150 states), the
kit's 18 states and the rest of the grid run in ``make samples``.

.. list-table:: ngspice CPU of the sample by pad and bench (summed from the cached decks' own usage on the 8-core development machine, the sample as committed)
   :header-rows: 1

   * - pad
     - static
     - capacitance
     - edge
     - total
   * - xres4v2
     - 24 decks, 23.4 CPU min
     - 1 deck, 0.1 CPU min
     - 15 decks, 2.8 CPU min
     - 26.2 CPU min
   * - gpiov2
     - 7 decks, 14.7 CPU min
     - 4 decks, 3.2 CPU min
     - 9 decks, 22.6 CPU min
     - 40.5 CPU min

``make checks`` runs five streams, two at a time: one per sample pad, one for
the checks on the committed whole-pad libraries (``check miss-rows``,
``check side-states``, ``check receiver``, ``check sta-power`` and ``ampel
compare kit``), one for ``check between`` on the sample's gpiov2 arcs, and
one for the padded netlist in Yosys and OpenSTA.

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

Each row below prints as ``== ROW: figure`` in the CI log and is collected in
``build/ci-figures.txt``.

.. list-table:: Measured CI rows
   :header-rows: 1

   * - row
     - budget
     - 2 cores, both pads (CI run 8)
     - 2 cores, both pads (CI run 7)
     - 2 cores, xres4v2 alone (CI run 6)
   * - install (packages already present)
     -
     - 12 s
     - 10 s
     - 9 s
   * - tests (``make test``)
     - 5 min
     - 42 s
     - 33 s
     - 9 s
   * - round trip (``make roundtrip``)
     -
     - 99 s
     - 82 s
     - 85 s
   * - sample, wall
     -
     - 1184 s
     - 1328 s
     - 565 s
   * - sample, ngspice CPU
     - 40 CPU min
     - 36.3 CPU min over 34 decks
     - 40.7 CPU min over 35 decks, over its row
     - 18.5 CPU min over 35 decks
   * - own checks (``make checks``)
     -
     - 809 s
     - 817 s
     - 304 s
   * - installed command from an empty folder
     -
     - 3 s
     - 2 s
     - 0 s
   * - signoff with its faults
     - 20 min
     - 1505 s (25 min 5 s), over its row
     - 1424 s (23 min 44 s), over its row
     - 1544 s (25 min 44 s), over its row
   * - whole run
     - 60 min
     - 60 min 54 s (sum of its rows), over its row
     - 61 min 36 s (sum of its rows), over its row
     - 41 min 56 s

CI runs 7 and 8 are ``taskset -c 4,5 bash .ci/run`` with an empty HOME in
fresh clones of commits 8c29715 and e77beb5 on the 8-core development
machine, so the runner and signoff see two cores. Run 7 failed: Yosys
stopped on the unquoted ``DM[2]`` pins (design review row G12) and signoff's
logic check could not judge PAD with OE_N high (row G13), and its sample
overran its row, so the sampled leakage members left the sample (row G14).
Run 8 passed, ending in ``SIGNOFF OPEN`` with only the rows of
``signoff/pending`` open (logic, for gpiov2's PAD, and arcs, for xres4v2's
leakage run). It ran 54 s over the 60-minute row: signoff took 81 s longer
than in run 7 on the same decks, and its arcs check alone took 1342 s, of
which 10 minutes is xres4v2's leakage run waiting out its time-out. The
overrun stands on ``signoff/pending`` as ``ampel:budget/ci``.

CI run 5 is ``bash .ci/run`` with an empty HOME in a fresh clone of commit
23c3481 on the 8-core development machine, while other work shared the
machine. CI run 6 is ``taskset -c 0,1 bash .ci/run`` with an empty HOME in a
fresh clone of commit 9c50996 on the same machine, so the runner and signoff
see two cores. Both ended in ``SIGNOFF OPEN`` with only the rows of
``signoff/pending`` open, and CI passed. The peak resident memory of one
ngspice process was 134 MB. The CPU time of the same decks reads higher on
the loaded 8-core machine than on two cores.

signoff overruns its 20-minute row on two cores. Its arcs check took 1306 s,
of which 10 minutes is its leakage run waiting out its time-out (the
``tool:`` row for ``leakage/run`` on ``signoff/pending``), and the FILT_IN_H
arc added side-state runs that retry after "Timestep too small" at 10 ps.
The overrun stands on ``signoff/pending`` as ``ampel:budget/signoff``; the
whole run stays inside 60 minutes.

The static sweep is the largest share of the sample: at reltol 1e-4 it took
53.6 CPU minutes, over the whole budget, and at reltol 1e-3 17 CPU minutes
with its static power within 10 pW of the 1e-4 run (noise run 1 in
*Characterising a pad*). A part that overruns its row is cut from the sample,
never from the checks.
