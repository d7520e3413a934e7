CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs what it uses, runs
``make test`` and ``make roundtrip``, builds the sample from a cold cache with ``make sample``,
runs ``make checks``, runs ``signoff run signoff/sample.toml`` with its two
planted faults and its ``[[rebuilt]]`` comparison with the committed sample
library, prints ``signoff/pending``, and fails when signoff fails or
when an accuracy check stands on the pending list as a missed figure.

The CI sample holds two pads at ``tt_tt_025C_1v80_3v30``.
``sky130_fd_io__top_xres4v2`` runs its static sweep (96 legal states, which
gives the functions and the eight leakage classes), PAD to XRES_H_N with
INP_SEL_H low and both enables high (7 x 7 points), FILT_IN_H to XRES_H_N
(7 x 7), the DISABLE_PULLUP_H edges (7 slews) and the pin capacitances. The
other three PAD to XRES_H_N states, the two INP_SEL_H to XRES_H_N arcs and
the other input pins are in the pad file and are built by ``make samples``
into the committed whole-pad library; ``make checks`` simulates the
INP_SEL_H arcs in every side state against that library.
``sky130_fd_io__top_gpiov2`` runs the DM 110 static sweep (12 states), each
of its nine leakage classes at its representative, the two pull states and
every pin capacitance (17 static states, 3 capacitance decks). With one
sampled member a class as well (26 states), the sample took 40.7 CPU minutes
in CI run 7, over its row, so the sampled members are cut from the sample
and checked by the whole-pad run. Its two arcs, OUT to PAD and PAD to IN with IN_H, are
cut from the sample: at 8 points a deck each takes about 40 CPU minutes of
ngspice, which the 40-minute row cannot hold. ``make samples`` builds them
into ``lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib``, and ``make
checks`` still simulates OUT to PAD in CI: ``check receiver`` at one point
with the input buffer off, ``check hand`` at the least and greatest load,
and ``check sta-power`` one periodic transient of four periods.

``make checks`` runs in two streams at once, one per sample pad and one for
the checks on the committed whole-pad libraries (``check side-states``,
``check receiver``, ``check sta-power`` and ``ampel compare kit``), because
each of their decks is one single-threaded ngspice process.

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
