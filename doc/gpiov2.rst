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
``when`` expressions. ``ampel`` checks over all 2^20 combinations that they
partition the input space, and simulates each class at its representative
and at ``members`` further legal states drawn with the fixed ``seed``. Every
simulated state must agree with its class's representative within 5 % or
``leakage_w``. A class is written with the mean of its simulated states, and
a class that misses stays in the library (its share of the space would
otherwise fall back on ``cell_leakage_power``) and is listed with its error.

The classes come from exploration run 1, which changed one input at a time
from the base state, from ENABLE_H low, and from the driven states with OUT
low and high (65 states, 10 us to settle). The two resistive pulls against a
held PAD draw about 2.3 mW. Elsewhere the leakage is set by PAD's level, by
ENABLE_H and by the input buffer (INP_DIS, and ENABLE_INP_H with ENABLE_H
low); DM, SLOW, OUT, OE_N, the hold and the analog pins each moved it by less
than 2 %.

.. list-table:: Leakage classes (whole-pad run of gpiov2, 12 sampled members a class)
   :header-rows: 1

   * - class
     - written
     - simulated states
     - states
   * - pull_down_against_pad
     - 2.301 mW
     - 2.301 mW
     - 13
   * - pull_up_against_pad
     - 2.275 mW
     - 2.275 mW
     - 13
   * - enabled_pad_low
     - 8.781 nW
     - 8.282 to 9.035 nW
     - 22
   * - enabled_pad_low_input_disabled
     - 8.638 nW
     - 8.160 to 8.972 nW
     - 16
   * - enabled_pad_high
     - 9.766 nW
     - 9.258 to 10.12 nW
     - 22
   * - enabled_pad_high_input_disabled
     - 9.550 nW
     - 9.197 to 9.799 nW
     - 15
   * - disabled_pad_low
     - 6.601 nW
     - 6.464 to 6.732 nW
     - 14
   * - disabled_pad_low_input_enabled
     - 7.137 nW
     - 6.991 to 7.214 nW
     - 13
   * - disabled_pad_high
     - 7.659 nW
     - 7.516 to 7.972 nW
     - 13

Three classes miss the agreement rule: enabled_pad_low (worst 8.282 nW
against its representative's 9.015 nW), enabled_pad_low_input_disabled
(8.160 against 8.740 nW) and enabled_pad_high (9.258 against 9.947 nW). Each
stands on ``signoff/pending`` with its figures. The pull states agree with
V^2/R of the weak resistor and PAD's series resistor (4340 ohm, 2.509 mW) to
-8.3 % (pull-down, 2.301 mW) and -9.4 % (pull-up, 2.275 mW), as written and
as OpenSTA reads them (``ampel check hand``). The kit's 18 leakage states
read 6.62 to 9.95 nW here against the kit's 7.00 to 8.81 nW, at most 14 %
apart (``kit_lkg5``, PAD high).

Arcs
----

OUT to PAD is characterised on the kit's grid for that arc: seven slews to
1.5 ns, and seven loads whose index is the measured PAD capacitance plus the
kit's external loads (0.01 to 550 pF). The kit's timing index already holds
the kit's own 1.117 pF, so its external loads are taken from its power
index. The bench capacitor is the index less PAD's ``rise_capacitance`` on a
rising edge and ``fall_capacitance`` on a falling one, so each edge runs in a
transient of its own.

PAD to IN and PAD to IN_H come from one transient with the driver off,
IB_MODE_SEL and VTRIP_SEL low, PAD slews to PAD's ``max_transition`` of
25 ns (the kit's delay index runs to 1500 ns), and the kit's loads of each
output at the same grid position.

The receiver's energy is written once per PAD edge, in IN's table: the whole
transient's energy with both outputs' V C dV taken out. IN_H's arc carries
timing only. Because OpenSTA charges IN's table whenever PAD toggles, the
OUT to PAD energy has the receiver's energy taken out, read from IN's table
at the PAD transition that the point reached. ``ampel check receiver``
simulates one OUT to PAD point again with INP_DIS high and compares it with
the written energy.

.. list-table:: Arcs against the kit's tables at the grid corners (whole-pad run of gpiov2; the kit read at the same external load)
   :header-rows: 1

   * - table
     - least slew and load
     - greatest slew and load
   * - OUT to PAD cell_rise
     - 1.777 ns (kit 3.091)
     - 34.69 ns (kit 40.58)
   * - OUT to PAD cell_fall
     - 1.840 ns (kit 3.307)
     - 22.25 ns (kit 22.44)
   * - OUT to PAD rise_transition
     - 0.592 ns (kit 1.204)
     - 44.56 ns (kit 51.01)
   * - OUT to PAD fall_transition
     - 0.514 ns (kit 0.841)
     - 21.86 ns (kit 17.87)
   * - OUT to PAD rise_power
     - 11.85 pJ (kit 32.86)
     - -3.02 pJ (kit 3.31)
   * - OUT to PAD fall_power
     - 19.96 pJ (kit 19.49)
     - 22.28 pJ (kit 39.29)
   * - PAD to IN cell_rise
     - 0.782 ns (kit 1.152)
     - 5.959 ns (kit 6.444)
   * - PAD to IN cell_fall
     - 0.891 ns (kit 1.310)
     - 6.771 ns (kit 7.649)
   * - PAD to IN rise_power
     - 2.11 pJ (kit 3.22)
     - 41.3 pJ (kit 38.5)
   * - PAD to IN fall_power
     - 6.75 pJ (kit 3.54)
     - 12.18 pJ (kit 14.95)
   * - PAD to IN_H cell_rise
     - 0.878 ns (kit 1.216)
     - 7.501 ns (kit 8.031)
   * - PAD to IN_H cell_fall
     - 0.727 ns (kit 1.029)
     - 7.962 ns (kit 8.702)

The receiver's energy is less exact than the rest. At a PAD slew of 0.01 ns
the PAD source delivers about 2 pJ beyond 1/2 C V^2, the loss of charging
PAD through the pad's series resistance, and the table holds it. ``ampel
check receiver`` at 0.01 ns and 0.998 pF gives +4.66 % on the rising edge
and -16.17 % on the falling edge, and at 550.6 pF the PAD slew of 44.7 ns
lies past the table's 25 ns, so the written rise_power there is -3.02 pJ.
Both stand on ``signoff/pending``. *Comparing with the kit* gives the
median errors of every table.

Capacitance
-----------

PAD's ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` are
measured in the base state, where OE_N is high and the driver is off, as
charge over swing of a ramp from 10 % to 90 % of VDDIO. Every input pin is
measured the same way in the base state, up to eight pins to a deck, each in
a time slot of its own, each ramped away from its base level and back.

.. list-table:: Pin capacitance in pF (whole-pad run of gpiov2)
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

OpenSTA on an inout pin
-----------------------

OpenSTA 3.1.0 reads every ``internal_power`` group of an inout pin a second
time as that pin's input power. The library keeps Liberty's meaning, each
energy once. ``ampel check sta-power`` compares OpenSTA's output reading of
one gpiov2 with OUT toggling at 1e7 transitions/s into 10 pF with one ngspice
transient of the same toggling (the supplies' energy over four whole periods
after two settling ones).

.. list-table:: OpenSTA against ngspice (check sta-power, whole-pad library)
   :header-rows: 1

   * - figure
     - value
   * - ngspice, four periods of 200 ns
     - 804.3 uW
   * - OpenSTA output reading
     - 749.4 uW (-6.82 %)
   * - OpenSTA total with the second reading
     - 921.4 uW
   * - read twice
     - 172.0 uW (PAD's OUT to PAD group)

The output reading misses the 5 % bound, and both figures stand on
``signoff/pending``. OpenSTA also evaluates PAD at OUT's level in leakage
``when`` expressions whatever the duty of PAD's port, so the checks set PAD's
level on the instance pin, and you do the same in a design where PAD is an
input.

CI sample
---------

The CI sample of gpiov2 is the DM = 110 static sweep (12 states), each
leakage class at its representative, the two pull states and every pin
capacitance. The sampled members of each class run in the whole-pad build. Its arcs are cut from the sample for the
budget (*CI budget*) and built whole by ``make samples`` into
``lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib``. ``make checks``
still simulates OUT to PAD in CI twice: ``check receiver`` at one point with
the input buffer off, and ``check hand`` at the least and greatest load for
the VSSIO charge of a falling PAD.
