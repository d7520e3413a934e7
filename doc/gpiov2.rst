The general purpose pad
=======================

``sky130_fd_io__top_gpiov2`` is characterised on the method of *Characterising
a pad*, with four additions that its twenty logic inputs and its
bidirectional PAD need: modes, a PAD that the bench reads where the pad
drives it, leakage classes named in the pad file, and arcs whose output is
PAD. You run it as any pad::

    ampel characterise sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30

The library carries one mode, DM = 110 with SLOW low (the strong push-pull
driver), with the input buffer in its CMOS mode (IB_MODE_SEL and VTRIP_SEL
low).

Pins and supplies
-----------------

The pad file gives each pin's supplies. The plan's table puts OUT and OE_N
in the VCCD domain, but the netlist takes both into level shifters
(``sky130_fd_io__gpio_dat_ls`` in ``gpiov2_opath_datoe``) supplied by
VPWR_KA, which the top level connects to VCCHIB, so the pad file and the
library put them under VCCHIB. ENABLE_VDDA_H and ENABLE_VSWITCH_H belong to
VDDA and VSWITCH with VSSA.

.. list-table:: Pin domains
   :header-rows: 1

   * - supplies
     - pins
   * - VCCD, VSSD
     - DM[2:0], SLOW, INP_DIS, HLD_OVR, VTRIP_SEL, IB_MODE_SEL, ANALOG_EN, ANALOG_POL, ANALOG_SEL
   * - VCCHIB, VSSD
     - OUT, OE_N, ENABLE_VDDIO, IN
   * - VDDIO, VSSIO
     - ENABLE_H, HLD_H_N, ENABLE_INP_H, PAD
   * - VDDA, VSSA
     - ENABLE_VDDA_H
   * - VSWITCH, VSSA
     - ENABLE_VSWITCH_H
   * - VDDIO_Q, VSSD
     - IN_H

AMUXBUS_A, AMUXBUS_B, PAD_A_NOESD_H, PAD_A_ESD_0_H and PAD_A_ESD_1_H are no
signal and stay open on every bench.

Drive modes
-----------

``ampel drive-modes CELL`` simulates each DM code with OE_N low, OUT at both
levels and PAD held at both rails, and compares the result with the pad
file's ``[[drive_mode]]`` table. A side is strong when it delivers at least
5 mA into the opposite rail, resistive between 0.2 and 2 mA, and off below
1 uA. The input buffer is on when IN follows PAD.

.. list-table:: Drive modes at tt (drive run 1)
   :header-rows: 1

   * - DM
     - high side
     - low side
     - into the opposite rail (source, sink)
     - input buffer
   * - 000
     - off
     - off
     - 0.3 nA, 0.7 nA
     - off
   * - 001
     - off
     - off
     - 0.6 nA, 0.7 nA
     - on
   * - 010
     - resistive
     - strong
     - 0.689 mA, 76.2 mA
     - on
   * - 011
     - strong
     - resistive
     - 36.4 mA, 0.697 mA
     - on
   * - 100
     - off
     - strong
     - 0.6 nA, 76.2 mA
     - on
   * - 101
     - strong
     - off
     - 36.4 mA, 0.7 nA
     - on
   * - 110
     - strong
     - strong
     - 36.4 mA, 76.2 mA
     - on
   * - 111
     - resistive
     - resistive
     - 0.689 mA, 0.697 mA
     - on

The pad file's ``driven`` expression follows from this table: the pad drives
PAD where ENABLE_H and HLD_H_N are high, OE_N is low and DM gives OUT's level
a strong side. Benches read PAD there and hold it with a source everywhere
else, the 5 kOhm pulls included, so that a pull's current against PAD is
measured. ``legal`` puts a driven PAD at OUT's level, requires ENABLE_VDDIO
and HLD_H_N with ENABLE_H (a hold keeps earlier levels, which no static
state describes), and leaves ANALOG_EN low, because the analog mux is not
modelled.

Functions by mode
-----------------

A ``[[mode]]`` fixes some pins and names the inputs swept within it. For DM =
110 these are OUT, OE_N, INP_DIS and PAD, with the other pins at their base
levels. Each output's function is minimised over the mode's inputs (never
over the pin itself), the rows where its ``three_state`` holds being
don't-cares. Where ``three_state`` holds, PAD's source must see the driver
off (at most 1 uA), and where it does not, PAD must be driven. A further mode
whose states disagree with the written functions is left out of the library
and listed, with its arcs.

signoff's logic check cannot judge PAD with OE_N high: its vectors take input
pins only, and the pull that it applies to a floating output has a time
constant of 1.76 steps through PAD's capacitance at any ``step_ns``. That
item stands on ``signoff/pending`` as a ``tool:`` row, and this sweep stands
in for it.

.. list-table:: Written functions (whole-pad run of gpiov2, DM 110)
   :header-rows: 1

   * - pin
     - function
     - three_state
   * - PAD
     - OUT
     - OE_N
   * - IN, IN_H
     - !INP_DIS & PAD
     -
   * - TIE_HI_ESD, TIE_LO_ESD
     - 1, 0
     -

Leakage classes
---------------

Twenty inputs cannot be swept whole, so the pad file names the classes as
``when`` expressions. ``ampel pad`` checks over all 2^20 combinations that
they partition the input space. The library claims its static power for the
states of the mode it carries, DM = 110 with SLOW, IB_MODE_SEL and VTRIP_SEL
low, with every other pin free; its first lines say so. States of the other
modes still fall in one class each, so that the partition stays whole, and
no accuracy is claimed for them.

Within the claimed states every class must hold within the pad's own bound
of ``spec/limits.toml``, 7.24e-11 W (noise run 2: ``ampel noise
sky130_fd_io__top_gpiov2``, the largest change of a state's static power
between reltol 1e-3 and 1e-4). No relative tolerance applies. Each class is
simulated at its representative and at ``members`` (3) further claimed
states drawn with the fixed ``seed``; these members are an accuracy gate:
one that lies past the bound from its class's written value stops the
build, and the class is split on the pin that separates it.

The split comes from sensitivity run 1 (``ampel sensitivity
sky130_fd_io__top_gpiov2``), which changed one pin at a time from each
class's representative. PAD's level, ENABLE_H and the input buffer (INP_DIS,
and ENABLE_INP_H with ENABLE_H low) set the leakage to within a few nW;
within those, the driver's state (OE_N, OUT) and HLD_OVR each move it by 50
to 120 pW, past the bound. The nine classes of the first build became 50:

.. list-table:: Leakage classes (whole-pad run 5 of gpiov2, 3 sampled members a class)
   :header-rows: 1

   * - family
     - classes
     - written
     - widest class
   * - pull against a held PAD (DM 011 and 111 pull-down, DM 010 and 111 pull-up)
     - 2
     - 2.301 mW, 2.275 mW
     - no accuracy claimed (not DM 110)
   * - ENABLE_H high, PAD low, by INP_DIS, driver state and HLD_OVR
     - 12
     - 8.032 to 8.457 nW
     - 32.2 pW
   * - ENABLE_H high, PAD high, by INP_DIS, driver state and HLD_OVR
     - 12
     - 9.152 to 9.550 nW
     - 32.2 pW
   * - ENABLE_H low, PAD low, by ENABLE_INP_H, OUT, HLD_OVR and INP_DIS
     - 12
     - 6.732 to 7.069 nW
     - 38.6 pW
   * - ENABLE_H low, PAD high, by ENABLE_INP_H, OUT, HLD_OVR and INP_DIS
     - 12
     - 7.851 to 8.157 nW
     - 42.0 pW

The widest class is the span of its simulated members (least to greatest);
each lies within the bound of the written mean. ``characterise`` prints every
class with its mean, least, greatest and count. The pull states agree with
V^2/R of the weak resistor and PAD's series resistor (4655 ohm with the
kit's width loss, 2.339 mW) to -1.6 % (pull-down, 2.301 mW) and -2.8 %
(pull-up, 2.275 mW), as written and as OpenSTA reads them (``ampel check
hand`` in ``make checks`` of commit 81c226e).

Sensitivity run 1 also held each pin that the benches leave open at each
rail in the base state:

.. list-table:: Open pins held at a rail (sensitivity run 1)
   :header-rows: 1

   * - pin
     - change of static power
   * - AMUXBUS_A, AMUXBUS_B at 3.3 V
     - +287 pW, past the bound
   * - PAD_A_NOESD_H, PAD_A_ESD_0_H, PAD_A_ESD_1_H
     - PAD itself through its ESD resistors: 69.8 mW held opposite to PAD

Neither is modelled yet: the benches leave these pins open, and both stand
on ``signoff/pending`` (``ampel:state-pins/AMUXBUS`` and
``ampel:state-pins/analog-taps``).

Arcs
----

OUT to PAD is characterised on the kit's grid for that arc: seven slews to
1.5 ns, and loads whose index is the measured PAD capacitance plus the kit's
external loads (0.01 to 550 pF) with four loads added where interpolation
missed (3.696, 5.824, 26.52 and 48.64 pF, below). The kit's timing index already
holds the kit's own 1.117 pF, so its external loads are taken from its power
index. The bench capacitor is the index less PAD's ``rise_capacitance`` on a
rising edge and ``fall_capacitance`` on a falling one, so each edge runs in a
transient of its own. A rising edge's energy takes out V times the charge
that PAD's net took in (*Dynamic energy* in *Characterising a pad*), and the
least slew at the greatest load runs a second time with a tenth of the
largest step: in whole-pad run 6 it gave -0.07 % on both edges at
550.6 pF, against the 5 % bound.

PAD to IN and PAD to IN_H come from one transient with the driver off,
IB_MODE_SEL and VTRIP_SEL low, PAD slews to PAD's ``max_transition`` of
25 ns (the kit's delay index runs to 1500 ns) with 2.09 ns added, and each
output on its own load axis: IN's loads with IN_H at its least, then IN_H's
loads with IN at its least. IN's table carries the receiver's whole energy
at IN_H's least load. What IN_H's own load adds is not written: on a rising
PAD at 0.01 ns it takes the edge's energy from +0.134 pJ at IN_H's least load
through zero near 0.05 pF to -0.175 pJ at 3 pF, so that near zero no table
holds the 5 % bound between its points (``ampel:power/sky130_fd_io__top_gpiov2/PAD-IN_H`` on
``signoff/pending``). The library leaves IN_H's energy tables out, and OUT to
PAD's energy keeps what they would have charged.

OpenSTA charges IN's and IN_H's tables whenever PAD toggles, so the OUT to
PAD energy has the receiver's energy taken out, read with OpenSTA's own
lookup at the PAD transition that the point reached. At the greatest loads
that transition (up to 44.6 ns) lies past IN's last slew of 25 ns, so the
lookup extrapolates, as OpenSTA would: ``characterise`` reports 14 such
points, where at most 31.2 pJ of a point's 73.6 pJ taken out is read past the
table. ``ampel check receiver`` simulates one OUT to PAD point again with
INP_DIS high and compares it, less PAD's exchange with the supplies that the
receiver's tables carry, with the written energy.

.. list-table:: Arcs at the grid corners (whole-pad run 6 of gpiov2; the kit read at the same external load)
   :header-rows: 1

   * - table
     - least slew and load
     - greatest slew and load
   * - OUT to PAD cell_rise
     - 1.776 ns (kit 3.091)
     - 34.73 ns (kit 40.58)
   * - OUT to PAD cell_fall
     - 1.839 ns (kit 3.307)
     - 22.27 ns (kit 22.44)
   * - OUT to PAD rise_transition
     - 0.5928 ns (kit 1.204)
     - 44.59 ns (kit 51.01)
   * - OUT to PAD fall_transition
     - 0.514 ns (kit 0.8413)
     - 21.87 ns (kit 17.87)
   * - OUT to PAD rise_power
     - 13.58 pJ (kit 33.27)
     - 9.893 pJ (kit 3.252)
   * - OUT to PAD fall_power
     - 21.76 pJ (kit 20.63)
     - 22.33 pJ (kit 39.29)
   * - PAD to IN cell_rise
     - 0.7816 ns (kit 1.152)
     - 5.972 ns (kit 6.444)
   * - PAD to IN cell_fall
     - 0.893 ns (kit 1.31)
     - 6.778 ns (kit 7.649)
   * - PAD to IN rise_transition
     - 0.02371 ns (kit 0.07483)
     - 1.319 ns (kit 1.499)
   * - PAD to IN fall_transition
     - 0.0337 ns (kit 0.08838)
     - 0.8607 ns (kit 0.9277)
   * - PAD to IN rise_power
     - 0.1344 pJ (kit 3.224)
     - 42.39 pJ (kit 38.48)
   * - PAD to IN fall_power
     - 4.781 pJ (kit 3.535)
     - 12.36 pJ (kit 14.95)
   * - PAD to IN_H cell_rise
     - 0.8775 ns (kit 1.216)
     - 7.517 ns (kit 8.031)
   * - PAD to IN_H cell_fall
     - 0.7287 ns (kit 1.029)
     - 7.969 ns (kit 8.702)
   * - PAD to IN_H rise_transition
     - 0.07471 ns (kit 0.1228)
     - 3.43 ns (kit 3.737)
   * - PAD to IN_H fall_transition
     - 0.059 ns (kit 0.1075)
     - 2.591 ns (kit 2.701)
   * - PAD to IN_H rise_power and fall_power
     - left out
     - left out

The kit's pad tables come from netlists with parasitics, which the kit's
``sky130_fd_io.spice`` lacks, so most delays come out below the kit's.
*Comparing with the kit* gives the median errors of every table.

``ampel check between`` runs every table at the middle of each grid
interval against a direct ngspice run at trtol 0.25. On the kit's grid, OUT
to PAD's cell_fall missed by +9.1 % at 52.4 pF and rise_transition by
-8.95 % at 9.0 pF, and PAD to IN's cell_rise by +5.46 % at 2.09 ns (between
run 1). With 8.404 and 51.82 pF added, OUT to PAD's transitions still missed
by +8.01 % at 33.8 pF and -5.70 % at 6.0 pF (between run 2). With 5.824,
26.52 and 48.64 pF every table passed between run 3, on the library of
whole-pad run 4, whose edge decks and direct runs both took ngspice's
default trtol:

.. list-table:: Between the grid's points (between run 3, whole-pad run 4, trtol 7)
   :header-rows: 1

   * - arc
     - points a table
     - worst table
   * - OUT to PAD
     - 30
     - cell_rise +4.43 % at 0.01 ns, 1.98 pF
   * - PAD to IN
     - 26
     - cell_rise +2.82 % at 1.05 ns, 0.01 pF
   * - PAD to IN_H
     - 26
     - cell_rise +2.57 % at 1.05 ns, 0.01 pF

Both sides of run 3 read OUT to PAD's transitions slow by the same amount.
Against a direct run with a 10 ps largest step, fall_transition at 0.01 ns
into 4.369 pF, between the grid's 2.963 and 6.442 pF, is 0.8901 ns where
that library gave 0.9372 ns (+5.29 %; trtol probe of 2026-12-21): the table
bends there, and trtol 7 read the edge +0.89 % slow. The library of whole-pad run 5 adds 3.696 pF,
and its edge decks run at trtol 1. Between run 4 held its OUT to PAD tables
at 0.01 ns into 3.639, 4.369 and 5.378 pF against direct runs at trtol 0.1:
every table within 1.32 % (rise_transition -1.32 % at 5.378 pF).

Between run 5 is ``make checks``' PAD to IN run on the CI sample's cut grid,
with every input ramp in 20 segments on both sides: each of PAD to IN's
tables within 3.45 % (rise_power at 1.05 ns into 1.404 pF) and each of PAD to
IN_H's timing tables within 2.56 % over 14 points a table. Before the ramp
segments, IN's rise_power at 0.01 ns read 0.196 pJ against 0.146 pJ (-25.4 %,
CI run 14). On the library of whole-pad run 6, OUT to PAD at 0.01 ns into
4.369 pF holds every table within 0.28 % of a direct run (fall_transition
0.8933 against 0.8908 ns; ``make checks`` runs this point). The other between
points were not run again on that library.

Capacitance
-----------

PAD's ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` are
measured in the base state, where OE_N is high and the driver is off, as
charge over swing of a ramp from 10 % to 90 % of VDDIO. Every input pin is
measured the same way in the base state, up to eight pins to a deck, each in
a time slot of its own, each ramped away from its base level and back.

.. list-table:: Pin capacitance in pF (whole-pad run 5 of gpiov2)
   :header-rows: 1

   * - pin
     - written
     - kit
   * - PAD, driver off
     - 0.618 (rise 0.620, fall 0.616)
     - 1.117
   * - OUT
     - 0.0116
     - 0.0368
   * - OE_N
     - 0.0091
     - 0.0249
   * - ENABLE_H
     - 0.0162
     - 0.0182
   * - HLD_H_N
     - 0.0054
     - 0.0054
   * - DM[2], DM[1], DM[0], SLOW, INP_DIS
     - 0.0037 each
     - 0.0047 to 0.0141

The kit netlist has no parasitics, which is why most pins come out below the
kit's figures.

The same ramps measure PAD's share to each supply, the charge that each
supply gives up while PAD swings, over the swing. They are taken with
INP_DIS high (``supply_shares`` in the pad file): with the receiver on, its
crowbar current during the ramp swamps the share (VDDIO_Q read -0.084 pF),
and a share whose rising and falling charges differ by more than 5 % is
refused. PAD's shares are 0.121 pF to VDDIO, 0.0654 pF to VDDIO_Q and
0.0116 pF to VCCHIB.

A board edge on PAD exchanges these shares with the supplies: they take the
charge back on each rise and give it on each fall. Each edge's written energy
is that edge's own supply energy, the share included, less the entered
state's static power over the window and, on a rising output, V times its
net's charge, so that a tool that reads a single edge sees what the supplies
delivered for it. ``ampel check receiver`` reads the shares back from one
simulated OUT to PAD edge, and holds one PAD to IN point (IN's table, with
IN_H at its least load) and one OUT to PAD point (IN's table added at the PAD
transition reached) against each edge's own supply energy within 5 %.

OpenSTA on an inout pin
-----------------------

``ampel check sta-power`` closes the energy end to end: OpenSTA's
``report_power`` on one gpiov2 instance against one ngspice transient of the
same toggling, the supplies' energy over four whole periods after two
settling ones, within the specification's 5 %. It runs two cases, each with
its own ``sta/power.tcl`` settings and no default input activity:

* output: OE_N low, OUT at 1e7 transitions/s with a 1 ns slew, 10 pF on PAD,
  IN and IN_H connected, so that the receiver energy that OUT to PAD leaves
  to IN's table is charged back;
* input: OE_N high, the board toggles PAD at 1e7 transitions/s with a 1 ns
  slew, 0.1 pF on IN and on IN_H. PAD's switching power is the board's and is
  taken out of OpenSTA's total; ngspice leaves PAD's source out.

OpenSTA 3.1.0 reads every ``internal_power`` group of an inout pin a second
time as that pin's input power. The library keeps Liberty's meaning, each
energy once, and the check takes the second reading out and prints it.

.. list-table:: OpenSTA against ngspice (check sta-power, ``make checks`` on the whole-pad library of commit 81c226e)
   :header-rows: 1

   * - case
     - ngspice
     - OpenSTA
     - read twice
   * - output
     - 804.3 uW
     - 789.7 uW (-1.82 %)
     - 187.0 uW
   * - input
     - 40.55 uW
     - 41.17 uW (+1.51 %)
     - 0 W

The second reading stands on ``signoff/pending``
(``ampel:sta-power/inout-double-reading``). OpenSTA also evaluates PAD at
OUT's level in leakage ``when`` expressions whatever the duty of PAD's port,
so the checks set PAD's level on the instance pin, and you do the same in a
design where PAD is an input.

CI sample
---------

The CI sample of gpiov2 (``ampel characterise ... --sample``) is the
DM = 110 static sweep, each leakage class at its representative, the two
pull states, every pin capacitance and PAD's shares, and both arcs on a grid
cut from the whole one:

.. list-table:: The sample's cut grid
   :header-rows: 1

   * - arc
     - slews (ns)
     - loads (pF)
   * - OUT to PAD
     - 0.01, 0.76, 1.5
     - external 0.01, 0.06167, 0.3803, 2.345, 14.46, 89.19 (index adds PAD's 0.618)
   * - PAD to IN with IN_H
     - 0.01, 2.09, 4.17, 25
     - IN 0.01, 0.0228, 0.05198, 0.1185, 1.404, IN_H at the same grid positions

The cut keeps at least three slews of each arc, as interpolation needs them:
with PAD's 0.01 and 25 ns alone, the whole-pad rows read IN ``cell_rise`` at
4.17 ns 13.4 % off, and with 0.01, 4.17 and 25 ns at most 3.6 % (row U5 of
*Design review*). The loads were added where ``ampel check between`` on the
sample missed: on a cut with three loads each, OUT to PAD's fall_transition
by +11.2 % at 1.13 ns between 0.01 and 2.345 pF, and PAD to IN's by +8.6 %
between 0.01 and 0.1185 pF; with four loads each, OUT to PAD's by +5.7 %
between 0.01 and 0.3803 pF and PAD to IN's by +5.4 % between 0.01 and
0.05198 pF. OUT to PAD reaches 89.19 pF, a board load, because with loads to
14.46 pF only ``ampel compare kit`` read the sample's gpiov2 at 25.3 % over
its 24 paired points, past the 25 % gate, where the whole grid reads 19.1 %.
The sample leaves out 550 pF, whose decks run longest (a PAD slew of
44.6 ns), the loads that the whole grid adds between the kit's, the kit's 18
leakage states and the 150 sampled members of the classes: these run in
``make samples``, which builds the whole grid into
``lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib``.

In CI, signoff judges OUT to PAD on the cut grid. It cannot drive PAD, so
``make checks`` runs ``ampel check between`` on PAD to IN and IN_H of the
sample's library: a direct ngspice run at the middle of every interval, at
the least and greatest load and slew, against the table within 5 % or 2 ps
for timing and 5 % for energy. The sample's OUT to PAD intervals above
2.345 pF are wider than the whole grid's, which needed 5.824, 26.52 and
48.64 pF there, and no check in CI reads them between their points; that
stands on ``signoff/pending`` (``ampel:sample-between``). signoff loads PAD
with the table's index on top of PAD's own capacitance, which OpenSTA already
counts in the index, so
its OUT to PAD items at small loads stand as ``tool:`` rows, and ``ampel
check between --at`` runs those points with the bench's load instead.

