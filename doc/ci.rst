CI budget
=========

CI runs ``.ci/run`` on a fresh clone. It installs what it uses, runs
``make test`` and ``make roundtrip``, builds the sample from a cold cache with ``make sample``,
runs ``make checks``, runs ``signoff run signoff/sample.toml`` with its two
planted faults and its ``[[rebuilt]]`` comparison with the committed sample
library, prints ``signoff/pending``, and fails when signoff fails or
when an accuracy check stands on the pending list as a missed figure.

The CI sample is ``sky130_fd_io__top_xres4v2`` at ``tt_tt_025C_1v80_3v30``:
the static sweep (96 legal states, which gives the functions and the eight
leakage classes), PAD to XRES_H_N with INP_SEL_H low and both enables
high (7 x 7 points), FILT_IN_H to XRES_H_N (7 x 7), the DISABLE_PULLUP_H
edges (7 slews) and the pin capacitances. The other three PAD to XRES_H_N
states, the two INP_SEL_H to XRES_H_N arcs and the other input pins are in
the pad file and are built by ``make samples`` into the committed whole-pad
library; ``make checks`` simulates the INP_SEL_H arcs in every side state
against that library.

Each row below prints as ``== ROW: figure`` in the CI log and is collected in
``build/ci-figures.txt``.

.. list-table:: Measured CI rows
   :header-rows: 1

   * - row
     - budget
     - 2 cores (CI run 2)
     - 8 cores (CI run 1)
   * - install (packages already present)
     -
     - 10 s
     - 8 s
   * - tests (``make test``)
     - 5 min
     - 3 s
     - 2 s
   * - round trip (``make roundtrip``, added after runs 1 and 2)
     -
     - 68 s (same clone as run 4, two cores)
     - 23 s (CI run 4)
   * - sample, wall
     -
     - 510 s
     - 162 s
   * - sample, ngspice CPU
     - 40 CPU min
     - 16.8 CPU min over 28 decks
     - 16.4 CPU min over 28 decks
   * - own checks
     -
     - 52 s
     - 54 s
   * - signoff with its faults
     - 20 min
     - 313 s
     - 296 s
   * - whole run
     - 60 min
     - 14 min 50 s
     - 8 min 43 s

CI run 1 is ``bash .ci/run`` in a fresh clone of commit 27f9f81 on the
8-core development machine. CI run 2 is ``taskset -c 0,1 bash .ci/run`` in a
fresh clone of commit 45191dc on the same machine, so the runner and signoff
see two cores. CI run 4 is ``bash .ci/run`` with an empty HOME in a fresh
clone of commit a7d97d4 on the 8-core machine, the first with the round
trip; it took 9 min 26 s in all. All three ended in ``SIGNOFF PASS``. The peak resident memory of one
ngspice process was 134 MB.

The static sweep is the largest share of the sample: at reltol 1e-4 it took
53.6 CPU minutes, over the whole budget, and at reltol 1e-3 17 CPU minutes
with its static power within 10 pW of the 1e-4 run (noise run 1 in
*Characterising a pad*). A part that overruns its row is cut from the sample,
never from the checks.
