The over-voltage tolerant pad
=============================

``sky130_fd_io__top_gpio_ovtv2`` is characterised on the method that *The
general purpose pad* gives for gpiov2: modes, a PAD that the bench reads
where the pad drives it, leakage classes named in the pad file, and the
receiver's energy written once. You run it as any pad::

    ampel characterise sky130_fd_io__top_gpio_ovtv2 --corner tt_tt_025C_1v80_3v30

The library carries one mode: DM = 110 with SLOW low and SLEW_CTL = 00 (the
strong push-pull driver at its default edge rate), with the input buffer in
its CMOS mode (IB_MODE_SEL = 00, VTRIP_SEL and HYS_TRIM low). Every other
mode stands on ``signoff/pending`` as not built. The whole pad is committed
as ``lib/sky130_fd_io__top_gpio_ovtv2_tt_tt_025C_1v80_3v30.lib``; it is not
part of the CI sample.

The committed library predates four changes of the method: static power
from the operating point, each PAD edge's own supply energy, trtol 1 and the
input ramps in 20 segments in the edge decks (*Characterising a pad*). Its
static power is the 10 us transient reading, up to 4.14 nW above a 1 ms hold
of the same state (``ampel check settled``), and its PAD to IN and IN_H
tables still move PAD's exchange with the supplies from each fall to each
rise. The figures on this page are those of the committed library, and
``signoff/pending`` lists it (``ampel:stale/sky130_fd_io__top_gpio_ovtv2``)
until it is written again.

The pad file writes this pad's edge ramps in 15 segments and starts each
edge deck at trtol 7 (``ramp_segments`` and ``edge_trtol``). In 20 segments
PAD's edges at 0.01 ns stop gear inside the ramp at trtol 1, at trtol 7 and
with a tenth of the step (ramp probe 1 of gpio_ovtv2); in 15 segments at
trtol 7 every edge deck of whole-pad run 4 finished at its first try, in
46.3 CPU minutes, where run 3 had spent 51 CPU minutes on one point. At
0.01 ns into 3.283 pF, OUT to PAD at trtol 7 lies within 0.16 % of the
reference trtol 0.25 on all four timing tables (trtol probe of gpio_ovtv2).
Run 4 wrote no library, because its operating points put 9 sampled class
members past the bound: one state with HLD_OVR and INP_DIS high settles at
257.7 uW where its 10 us transient reads 14.2 nW, the operating point having
found another internal state (design review M1-1). ``signoff/pending`` gives
its figures.

The kit ships no Liberty for this pad at any corner, so every table is the
project's own and ``ampel compare kit`` has nothing to pair: it reports the
pad as not judged, which is neither a pass nor a miss. The grids are
gpiov2's kit grids with points added where ``ampel check between`` missed,
as the pad file says.

What differs from gpiov2
------------------------

.. list-table::
   :header-rows: 1

   * - part
     - gpiov2
     - gpio_ovtv2
   * - logic inputs of the kit's Verilog
     - 19 bits
     - 23 bits: SLEW_CTL[1:0], a second IB_MODE_SEL bit and HYS_TRIM added, and VINREF
   * - netlist devices
     - 1258
     - about 1776
   * - deck load time, ``op`` of the base state (load run 1)
     - 46.9 s
     - 68.6 s
   * - peak resident memory of one deck (drive, exploration and capacitance runs 1, recorded before ngspice's own peak was read, *Characterising a pad*)
     - 740 MB
     - 979 MB
   * - ngspice CPU of the whole pad from a cold cache
     - 132 CPU min (54 decks, whole-pad run 4)
     - 339 CPU min (53 decks, whole-pad run 2)
   * - sink into a held PAD, DM 110 (drive run 2)
     - 76.2 mA
     - 130 mA
   * - PAD capacitance, driver off
     - 0.618 pF
     - 0.938 pF

``ampel netlist`` takes three mend rules, listed at the top of the prepared
netlist: the ESD width rule (one instance), the metal resistor rule (three
instances in the hot-swap block) and ``floating_supply``. The level
shifters of IB_MODE_SEL and SLEW_CTL (XI595<1:0> and XI667<1:0> in
``gpio_ovtv2_ctl_lsbank_i2c_fix``) have their supply ports on nets that
nothing else in the subcircuit uses; the rule joins each to the net that the
bank's other shifters give that port.

Pins and the reference input
----------------------------

Pins shared with gpiov2 keep gpiov2's domains. HYS_TRIM, SLEW_CTL[1:0] and
IB_MODE_SEL[1:0] enter level shifters whose VPWR is VCCD at the top level,
like DM's, so they sit in the VCCD domain. ``ampel pad`` checks every domain
against the wells of the pfets that the pin reaches first.

VINREF is an analog input. It reaches only the gates of two native nfets
that supply the input buffer from VDDIO_Q in the reference modes
(IB_MODE_SEL[1] high). The kit's reference generator taps it from a ladder
on VDDIO_Q, so the pad file holds it at the tap nearest half of VDDIO_Q,
1.656 V at 3.3 V (``volts`` under ``[pins]``). The ladder scales with
VDDIO_Q, so another corner needs its own value. VINREF is not a logic
input: it is held at its bias on every bench, and its capacitance is
ramped from the bias to the farther limit and back (0.157 pF).

Drive modes
-----------

``ampel drive-modes sky130_fd_io__top_gpio_ovtv2`` runs every DM code with
SLEW_CTL = 00, then DM = 110 with each SLEW_CTL code, and checks the result
against the pad file's table.

.. list-table:: Drive modes at tt (drive run 2)
   :header-rows: 1

   * - DM
     - SLEW_CTL
     - high side
     - low side
     - into the opposite rail (source, sink)
     - input buffer
   * - 000
     - 00
     - off
     - off
     - 0.22 nA, 0.36 nA
     - off
   * - 001
     - 00
     - off
     - off
     - 0.28 nA, 0.26 nA
     - on
   * - 010
     - 00
     - resistive
     - strong
     - 0.716 mA, 130 mA
     - on
   * - 011
     - 00
     - strong
     - resistive
     - 31.3 mA, 0.723 mA
     - on
   * - 100
     - 00
     - off
     - strong
     - 0.28 nA, 130 mA
     - on
   * - 101
     - 00
     - strong
     - off
     - 31.3 mA, 0.26 nA
     - on
   * - 110
     - 00, 01, 10, 11
     - strong
     - strong
     - 31.3 mA, 130 mA
     - on
   * - 111
     - 00
     - resistive
     - resistive
     - 0.716 mA, 0.723 mA
     - on

SLEW_CTL leaves the static drive unchanged; it sets the edge rate, whose
arcs are not built. The ``driven`` and ``legal`` expressions follow from the
table as for gpiov2.

Capacitance
-----------

Pin capacitance is charge over swing of a ramp, as on every pad. With the
input buffer off, its virtual rail (``virt_pwr`` in
``gpio_ovtv2_in_buf``) floats, and the first PAD ramp from the DC point
pumps 1.6e-14 C from VDDIO_Q to VSSD, whatever INP_DIS, DM or ENABLE_H say:
16 % of PAD's share of VDDIO_Q, and the share was refused. The pad file's
``capacitance_lead_in = 2`` ramps each pin twice before the measured ramp;
after two lead-ins the rise and fall charges of VDDIO_Q agree within 0.3 %
(share run 1). Every capacitance slot of this pad measures its third ramp.

.. list-table:: Pin capacitance in pF (whole-pad run 2 of gpio_ovtv2)
   :header-rows: 1

   * - pin
     - written
   * - PAD, driver off
     - 0.938 (rise 0.939, fall 0.938)
   * - VINREF, from its 1.656 V bias
     - 0.157
   * - ENABLE_H
     - 0.0288
   * - ENABLE_VDDIO, OUT, ENABLE_VDDA_H, ENABLE_VSWITCH_H, OE_N, ENABLE_INP_H
     - 0.0177, 0.0116, 0.0119, 0.0103, 0.0091, 0.0085
   * - HLD_H_N, ANALOG_EN
     - 0.0054, 0.0052
   * - DM, SLEW_CTL and IB_MODE_SEL bits, SLOW, HLD_OVR, HYS_TRIM, INP_DIS, VTRIP_SEL
     - 0.0037 each
   * - ANALOG_POL, ANALOG_SEL
     - 0.0024 each

``ampel check capacitance`` simulates PAD again with a 10 ns ramp instead of
2 ns and compares it with the written value within 10 %: +0.14 % on the rise
and +0.02 % on the fall (``make checks`` runs it on the committed library).

Transients that stop short
--------------------------

PAD falling in 16.7 ps (slew 0.01 ns) stops gear at the end of the ramp in
some PAD to IN points with "Timestep too small", in the retry with a tenth of
the largest step as well. The pad file sets ``euler_retry``: such a point
runs a third time with that step under backward Euler (gear of order 1), and
gear's order goes back to 2 for the next point (the retries of the committed
library's run; *Characterising a pad* gives today's). At the neighbouring point
(IN_H at 0.0289 pF), which gear finishes, backward Euler moved the delays by
2.5 to 6.4 ps and the supplies' energy by 1.6 % on the rise and 0.35 % on
the fall (retry run 1). In whole-pad run 2 all 13 PAD to IN points at slew
0.01 ns ran again with a tenth of the step, and 7 of them went on to
backward Euler, and one OUT to PAD point (1.5 ns into 222.4 pF) ran again
with a tenth of the step; ``characterise`` names each.

Leakage classes
---------------

The 24 logic inputs (the kit's 23 bits and PAD) are partitioned by 50
classes named in the pad file; ``ampel pad`` checks over all 2^24
combinations that they cover each once. The library claims its static power
for the states of the mode it carries with every other pin free, and within
them each class must hold within the pad's own bound of ``spec/limits.toml``,
7.14e-11 W (noise run 1: ``ampel noise sky130_fd_io__top_gpio_ovtv2``, the
largest change of a state's static power between reltol 1e-3 and 1e-4, at
a disabled state with PAD high). Each class is simulated at its
representative and three members drawn with the fixed seed, and a member
past the bound stops the build.

The split follows sensitivity run 1 from the nine parent classes: PAD's
level, ENABLE_H and the input buffer set the leakage, and within those the
driver's state (OE_N, OUT) moves it by 110 to 280 pW and HLD_OVR by 64 to
71 pW. Each class is split on them, and on INP_DIS where ENABLE_H is low and
ENABLE_INP_H high (61 pW).

.. list-table:: Leakage classes (whole-pad run 2 of gpio_ovtv2, 3 sampled members a class)
   :header-rows: 1

   * - family
     - classes
     - written
     - largest member distance from its class
   * - pull against a held PAD (DM 011 and 111 pull-down, DM 010 and 111 pull-up)
     - 2
     - 2.387 mW, 2.363 mW
     - no accuracy claimed (not DM 110)
   * - ENABLE_H high, PAD low, by INP_DIS, driver state and HLD_OVR
     - 12
     - 12.12 to 15.17 nW
     - 23.5 pW
   * - ENABLE_H high, PAD high, by INP_DIS, driver state and HLD_OVR
     - 12
     - 11.34 to 14.86 nW
     - 21.3 pW
   * - ENABLE_H low, PAD low, by ENABLE_INP_H, OUT, HLD_OVR and INP_DIS
     - 12
     - 8.350 to 9.629 nW
     - 60.3 pW
   * - ENABLE_H low, PAD high, by ENABLE_INP_H, OUT, HLD_OVR and INP_DIS
     - 12
     - 8.719 to 8.986 nW
     - 45.3 pW

The pull states agree with V^2/R of the weak resistor and PAD's series
resistor (4484 ohm with the kit's width loss, 2.429 mW) to -1.7 %
(pull-down) and -2.7 % (pull-up), as written and as OpenSTA reads them
(``ampel check hand sky130_fd_io__top_gpio_ovtv2 --library`` on the
committed library; its charge part reads whole-pad run 2's OUT to PAD decks:
1815 pC through VSSIO between 0.948 and 550.9 pF, C V = 1815 pC).

Sensitivity run 1 also held each pin that the benches leave open, and
VINREF, at each rail in the base state (12.30 nW):

.. list-table:: Open and analog pins held at a rail (sensitivity run 1)
   :header-rows: 1

   * - pin
     - change of static power
   * - AMUXBUS_A, AMUXBUS_B at 3.3 V
     - +199 pW and +201 pW, past the bound
   * - VINREF at 0 V and 3.3 V
     - +113 pW and -111 pW, past the bound
   * - PAD_A_ESD_0_H, PAD_A_ESD_1_H at 3.3 V
     - 69.8 mW, PAD itself through its ESD resistors
   * - PAD_A_NOESD_H at 3.3 V
     - a short to PAD held at 0 V
   * - any of these at 0 V
     - under 10 pW

None of them is modelled yet: they stand on ``signoff/pending``
(``ampel:state-pins/AMUXBUS``, ``ampel:state-pins/VINREF`` and
``ampel:state-pins/analog-taps``).

Arcs
----

OUT to PAD (DM 110, SLOW 0, SLEW_CTL 00) runs on gpiov2's kit grid: seven
slews to 1.5 ns, and loads whose index is PAD's own capacitance plus the
kit's external loads of gpiov2 (0.01 to 550 pF). PAD to IN and IN_H come from
one transient with the driver off, slews to 25 ns and gpiov2's kit loads for
each output. On that grid ``ampel check between`` (between run 1, on
whole-pad run 1) missed between the grid's points: OUT to PAD's
rise_transition by -6.69 % at 9.342 pF, its fall_transition by +6.79 % at
2.301 pF and +8.24 % at 320.5 pF, and PAD to IN's and IN_H's delays by
+5.10 % to +5.70 % at 2.09 ns. Whole-pad run 2 adds an external load at the
geometric middle of each of those load intervals (0.9444, 5.824 and
221.5 pF) and the PAD slew 2.09 ns, as gpiov2's grid did.

.. list-table:: Arcs at the grid corners (whole-pad run 2 of gpio_ovtv2)
   :header-rows: 1

   * - table
     - least slew and load
     - greatest slew and load
   * - OUT to PAD cell_rise
     - 1.948 ns
     - 36.02 ns
   * - OUT to PAD cell_fall
     - 1.977 ns
     - 24.19 ns
   * - OUT to PAD rise_transition
     - 0.4817 ns
     - 49.12 ns
   * - OUT to PAD fall_transition
     - 0.5513 ns
     - 26.36 ns
   * - PAD to IN cell_rise
     - 0.6839 ns
     - 7.668 ns
   * - PAD to IN cell_fall
     - 0.8168 ns
     - 6.035 ns
   * - PAD to IN rise_power
     - 3.449 pJ
     - 56.31 pJ
   * - PAD to IN fall_power
     - 3.609 pJ
     - 14.27 pJ
   * - PAD to IN_H cell_rise
     - 0.8554 ns
     - 8.823 ns
   * - PAD to IN_H cell_fall
     - 0.7111 ns
     - 7.276 ns
   * - PAD to IN_H rise_power (what IN_H's load adds)
     - 0 pJ
     - -0.0642 pJ
   * - PAD to IN_H fall_power (what IN_H's load adds)
     - 0 pJ
     - -0.155 pJ

**OUT to PAD's energy is left out.** In whole-pad runs 1 and 2, its least
slew at its greatest load runs a second time with a tenth of the largest step (5 ns to 0.5 ns). The
fall agrees (23.07 against 22.97 pJ, -0.42 %), but the rise reads -0.2496 pJ
written against 11.90 pJ in the second run. The rising edge into 550.9 pF
draws 5964 pJ through PAD's net, so the written value is the difference of
two figures some 500 times larger, and a 0.2 % error of the integrated
charge moves it by 12 pJ. The table misses the specification's 5 % energy
bound and is left out of the library; it stands on ``signoff/pending`` as
``ampel:power/sky130_fd_io__top_gpio_ovtv2/OUT-PAD`` with both figures.
PAD to IN's and IN_H's energy stay written, because they charge the
receiver for any PAD edge. In OpenSTA, OUT toggling PAD therefore charges
the receiver's energy and PAD's net capacitance, but not the driver's own
energy.

``ampel check between`` on the committed library (between run 2, on
whole-pad run 2) runs every table at the middle of each grid interval, at
the least and greatest load and slew, against a direct ngspice run:

.. list-table:: Between the grid's points (between run 2 of gpio_ovtv2)
   :header-rows: 1

   * - arc
     - points a table
     - worst table
   * - OUT to PAD
     - 30
     - fall_transition +3.22 % at 0.01 ns, 386.7 pF
   * - PAD to IN
     - 26
     - fall_power +3.88 % at 0.01 ns, 0.0164 pF
   * - PAD to IN_H
     - 26
     - cell_fall +3.59 % at 1.05 ns, 0.01 pF

Every table passes its bound (5 % or 2 ps for timing, 5 % for energy). OUT
to PAD's energy is not written, so it has no between points.

Sign-off
--------

``signoff run signoff/pads.toml`` judges the three whole-pad libraries of
``lib/`` together (*CI budget*, whole-library sign-off). Whole-library run 1
ran on the library of whole-pad run 1, before the grid was refined. For this
pad it found:

* liberty: every item passed;
* logic: PAD with OE_N high fails on the Liberty and on the Verilog view
  (signoff's pull takes PAD through its 0.938 pF to 0.591 V and back to
  0.478 V after 90 ns), as on gpiov2; the ``tool:`` row
  ``pads:logic:sky130_fd_io__top_gpio_ovtv2/...`` stands, and the function
  sweep by mode stands in;
* arcs: OUT to PAD's delay and slew between the grid's points at index
  1.159 pF failed by -10.9 % to -22.5 %, because signoff attaches the index
  on top of PAD's own 0.938 pF, as it does for gpiov2; every other OUT to PAD
  item passed. PAD to IN and IN_H were not simulated, because signoff's
  vectors cannot drive PAD.

Whole-library run 2 ran on the library as committed, on the refined grid.
Liberty and logic read as in run 1. In the arcs check every item of
gpio_ovtv2 that failed was one of four OUT to PAD between points, at 135 ps into index
1.601 pF (cell_fall -11.8 %, fall_transition -7.8 %) and at 635 ps into
2.583 pF (cell_rise -5.5 %, rise_transition -7.2 %), again with PAD's
capacitance counted twice. At the loads that signoff simulates there, 2.539
and 3.521 pF, the table and a direct run agree within 1.5 % on every table
(``ampel check between --pair OUT-PAD --at 0.135,2.5392 --at 0.635,3.5212``),
which stands in for the four items under a ``tool:`` row. *CI budget* gives
the whole run.
