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

The committed library is whole-pad run 5 of gpio_ovtv2. Two settings of the
pad file differ from the other pads. The static power of each state is the
last tenth of a 1 ms hold instead of the DC operating point
(``static_power = "hold"``), because the operating point finds another
internal state in some of this pad's states (*Leakage classes*). The edge
decks write each input ramp in 15 segments and start at trtol 7
(``ramp_segments`` and ``edge_trtol``), because in 20 segments PAD's edges at
0.01 ns stop gear inside the ramp at trtol 1, at trtol 7 and with a tenth of
the step (ramp probe 1 of gpio_ovtv2). In 15 segments at trtol 7 every edge
deck finishes at its first try. At 0.01 ns into 3.283 pF, OUT to PAD at
trtol 7 lies within 0.16 % of the reference trtol 0.25 on all four timing
tables (trtol probe of gpio_ovtv2).

The library carries this pad's timing, static power and pin capacitance. Its
edges' energy tables are left out (*Arcs*), so OpenSTA charges a PAD edge
for PAD's net capacitance only.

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
     - 110 CPU min (53 decks: the static decks of whole-pad run 5, 55.4 CPU min, and the edge and
       capacitance decks of run 4, whose cache run 5 read)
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

.. list-table:: Pin capacitance in pF (whole-pad run 5 of gpio_ovtv2)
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

In 20 segments PAD falling in 16.7 ps (slew 0.01 ns) stopped gear in the PAD
to IN points with "Timestep too small", in every retry, and only backward
Euler finished them. The pad file still sets ``euler_retry``, so a point
that stops short after the retry with the ramp in 5 segments runs once more
under backward Euler (*Characterising a pad*). At the neighbouring point (IN_H
at 0.0289 pF), which gear finished, backward Euler moved the delays by 2.5
to 6.4 ps and the supplies' energy by 1.6 % on the rise and 0.35 % on the
fall (retry run 1). With the ramps in 15 segments at trtol 7, no point of
whole-pad run 4 ran a retry.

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

Each state is held for 1 ms after entry, and its static power is the
average over the hold's last tenth. A hold whose last tenth moves by more
than a tenth of the bound stops the run; in whole-pad run 5 the 194 states
moved by at most 5.03 pW. Whole-pad run 4 took the operating point instead
and wrote no library: with HLD_OVR and INP_DIS high and OUT driving PAD low,
one state read 257.7 uW at its operating point, where a 1 ms hold reads
10.93 nW, and within two other classes the operating points spread by 176
and 188 pW where the holds spread by 12 and 36 pW (hold probe of
gpio_ovtv2). ``ampel check settled`` holds three states for 10 ms, and the
written class less the hold reads -7.1 pW with OUT driving PAD low, -49.3 pW
with ENABLE_H low and PAD high and +64.8 pW with the input buffer off,
within the 71.4 pW bound.

The split follows sensitivity run 1 from the nine parent classes: PAD's
level, ENABLE_H and the input buffer set the leakage, and within those the
driver's state (OE_N, OUT) moves it by 110 to 280 pW and HLD_OVR by 64 to
71 pW. Each class is split on them, and on INP_DIS where ENABLE_H is low and
ENABLE_INP_H high (61 pW).

.. list-table:: Leakage classes (whole-pad run 5 of gpio_ovtv2, 3 sampled members a class)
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
     - 10.68 to 11.49 nW
     - 19.3 pW
   * - ENABLE_H high, PAD high, by INP_DIS, driver state and HLD_OVR
     - 12
     - 10.71 to 11.23 nW
     - 19.7 pW
   * - ENABLE_H low, PAD low, by ENABLE_INP_H, OUT, HLD_OVR and INP_DIS
     - 12
     - 8.492 to 9.080 nW
     - 35.8 pW
   * - ENABLE_H low, PAD high, by ENABLE_INP_H, OUT, HLD_OVR and INP_DIS
     - 12
     - 8.520 to 8.815 nW
     - 33.3 pW

The pull states agree with V^2/R of the weak resistor and PAD's series
resistor (4484 ohm with the kit's width loss, 2.429 mW) to -1.7 %
(pull-down) and -2.7 % (pull-up), as written and as OpenSTA reads them
(``ampel check hand sky130_fd_io__top_gpio_ovtv2 --library`` on the
committed library; its charge part reads whole-pad run 4's OUT to PAD decks:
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

.. list-table:: Arcs at the grid corners (whole-pad run 5 of gpio_ovtv2)
   :header-rows: 1

   * - table
     - least slew and load
     - greatest slew and load
   * - OUT to PAD cell_rise
     - 1.949 ns
     - 36.02 ns
   * - OUT to PAD cell_fall
     - 1.977 ns
     - 24.21 ns
   * - OUT to PAD rise_transition
     - 0.4816 ns
     - 49.12 ns
   * - OUT to PAD fall_transition
     - 0.5513 ns
     - 26.38 ns
   * - PAD to IN cell_rise
     - 0.6839 ns
     - 7.671 ns
   * - PAD to IN cell_fall
     - 0.8169 ns
     - 6.028 ns
   * - PAD to IN_H cell_rise
     - 0.8554 ns
     - 8.822 ns
   * - PAD to IN_H cell_fall
     - 0.7111 ns
     - 7.267 ns

**No energy table is written.** Each PAD edge's energy is that edge's own
supply energy, less the entered state's static power over the window: PAD
rising at 0.01 ns into the least loads takes back 1.669 pJ and falling
gives 8.694 pJ, and a second simulation of the edge by ``ampel check
receiver`` agreed within +0.39 % and -0.67 % on whole-pad run 5. The rising
energy crosses zero between the slews 0.01 and 2.09 ns (3.482 pJ there), so
between them the table misses the specification's 5 % bound (between run 3
below), and no relative bound can hold near the crossing. PAD to IN's and
IN_H's energy are therefore left out of the library, and each stands on
``signoff/pending`` with its figures.

OUT to PAD's energy is left out as well. Its least slew at its greatest load
runs a second time with a tenth of the largest step (5 ns to 0.5 ns). In
whole-pad run 5 the fall agrees (23.11 against 23.02 pJ, -0.37 %), but the
rise reads 0.903 pJ written against 12.23 pJ in the second run. The rising
edge into 550.9 pF draws 5969 pJ through PAD's net, so the written value is
the difference of two figures some 500 times larger, and a 0.2 % error of
the integrated charge moves it by 12 pJ. It stands on ``signoff/pending`` as
``ampel:power/sky130_fd_io__top_gpio_ovtv2/OUT-PAD`` with the figures of
each run. In OpenSTA, a PAD edge of this pad is therefore charged for PAD's
net capacitance only.

``ampel check between`` on the committed library (between run 3, on
whole-pad run 5) runs every table at the middle of each grid interval, at
the least and greatest load and slew, against a direct ngspice run at trtol
0.25.

.. list-table:: Between the grid's points (between run 3 of gpio_ovtv2)
   :header-rows: 1

   * - arc
     - points a table
     - worst table
   * - OUT to PAD
     - 30
     - fall_transition +3.35 % at 1.5 ns, 386.7 pF
   * - PAD to IN, timing
     - 26
     - fall_transition -3.58 % at 1.05 ns, 0.01 pF
   * - PAD to IN, energy (left out)
     - 26
     - rise_power -10.15 % at 1.05 ns, 0.01 pF; fall_power -0.72 %
   * - PAD to IN_H, timing
     - 26
     - cell_fall +3.60 % at 1.05 ns, 0.01 pF
   * - PAD to IN_H, energy (left out)
     - 26
     - rise_power -10.17 % at 1.05 ns, 5.80 pF; fall_power -0.74 %

Every timing table passes its bound (5 % or 2 ps).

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
and 3.521 pF, the table and a direct run agree within 1.6 % on every table
(``ampel check between --pair OUT-PAD --at 0.135,2.5392 --at 0.635,3.5212``
on the library of whole-pad run 5), which stands in for the four items
under a ``tool:`` row. *CI budget* gives the whole run.
