Characterising a pad
====================

AMPEL turns a pad of the kit's ``sky130_fd_io.spice`` into a Liberty cell
with ngspice 45 and the models of ``libs.tech/combined/sky130.lib.spice``.
The power method is the one of *Power Calculation and Modeling in Deep
Submicron* (section 4.1): the static power of a state is the power of the
state just entered, and the dynamic energy of an edge is the energy
captured during the transition less that static power times the
transition's time.

You run one pad at one corner with::

    ampel characterise sky130_fd_io__top_xres4v2 --corner tt_tt_025C_1v80_3v30

``--sample`` limits the run to the CI sample that the pad file names. The
run writes ``build/cells/CORNER/CELL.lib`` (or the file that ``--output``
names) and ``build/results/CORNER/CELL.json`` (every figure with the window
and static power behind it). It ends with a summary: what it wrote (timing
arcs, energy tables, leakage classes, pin capacitances), every item it left
out with its reason and the pending-list row that names it, every energy
table that holds a negative value, and the path of the results file. The
library's first lines say the same: a ``--sample`` library lists the arcs and
input pins of the pad file that the sample does not run, and ``ampel merge``
carries those lines into the merged file. ``--jobs N`` caps the number of
ngspice processes, which is otherwise one per core where memory allows.

An item is left out of the library when its own measurement fails or misses
(a point that never settles, a second simulation that disagrees) and when a
``miss:`` row of ``signoff/pending`` names it by its key:

.. list-table::
   :header-rows: 1

   * - key
     - left out
   * - ``ampel:arc/CELL/FROM-TO``
     - the timing arc and its energy
   * - ``ampel:power/CELL/FROM-TO``, ``ampel:power/CELL/PIN``
     - an arc's energy tables, or an input pin's
   * - ``ampel:leakage/CELL``
     - the cell's whole static power, ``cell_leakage_power`` included, because
       a hole in the partition makes OpenSTA charge ``cell_leakage_power``
       once per power pg pin over it
   * - ``ampel:corner/CORNER``
     - the whole library of the corner

Leaving out PAD to IN's energy also leaves out OUT to PAD's, which has the
receiver's energy taken out. ``characterise`` exits with an error and writes
no library when it leaves out an item that no ``miss:`` row names, so a lost
arc never passes unnoticed. ``--pending FILE`` names another pending list;
the installed package carries the project's.

The pad files travel with the installed package, so ``ampel`` works from any
folder. ``--pads DIR`` reads them from another folder, and a path to a pad
file may stand in place of the pad's name.

Pad files
---------

A pad file is checked before any deck is rendered, and an error names the
file, the line and the key (for example ``pads/CELL.toml:34: arc[0].loads``).

* Every key is one that the pad file format knows, and the file is valid TOML.
* Every pin and supply is a port of the pad's subcircuit in the kit netlist,
  every port is a pin, a supply or open, and every pin's direction is the one
  that the kit's ``sky130_fd_io__blackbox_pp.v`` gives it.
* Logic inputs, the static order and the capacitance pins are held inputs or
  inouts, outputs are outputs, and every held pin has a base level of 0 or 1.
* States, arcs and input pin tables name known pins at 0 or 1, their slews
  and loads are above zero and rise, and windows, ``settle_ns`` and
  ``peak_memory_mb`` are in range.
* The ``legal`` expression reads, and the CI sample names existing arcs and
  input pins.

A pad with modes adds ``[[mode]]``, ``driven``, ``three_state``,
``[[leakage]]`` classes with ``members`` and ``seed``, ``[[drive_mode]]``
and arcs with ``external_loads``, ``also`` and ``receiver``; *The general
purpose pad* describes them. ``[[pull]]`` and ``charge_arc`` name what
``ampel check hand`` compares.

``ampel pad CELL`` runs these checks alone, and checks that a pad file's
leakage classes partition the input space. When a deck fails, the runner's
message leads with ngspice's own reason (such as "Timestep too small")
ahead of the measurements that then had no value.

What a run does
---------------

#. ``ampel.kit.netlist`` copies the pad's subcircuit closure into
   ``build/netlist/CELL.sp`` and applies the mend rules. Each rule and the
   instances it changed are listed at the top of that file. signoff
   simulates the same file.
#. The header of the kit's ``sky130_fd_io__top_gpiov2`` Liberty of the
   corner gives the units, thresholds, ``slew_derate_from_library``,
   ``nom_*``, ``operating_conditions`` and ``voltage_map``, which are written
   unchanged. ``default_fanout_load`` is dropped because OpenSTA warns about it.
#. The decks are rendered from ``decks/`` and the pad file, eight sweep
   points to a deck, and run one ngspice process per core, one thread each.
   A deck whose hash (its text, its netlist and the ngspice version) is in
   ``build/cache/`` is not run again. The cache holds raw ngspice values
   only, so all processing below runs on every build, and each deck's CPU
   time and peak resident memory (``usage.json``). The peak is ngspice's
   own ``VmHWM``, read from ``/proc`` while it runs, because a child's
   ``ru_maxrss`` starts from the resident set of the Python process that
   forked it. Usage files written before the peak was read this way hold
   the larger of the two: decks of gpio_ovtv2's whole-pad run 1 recorded
   11.8 GB, about the size that its Python process had reached, and the
   84 MB of xres4v2's run 2 below may be Python's too.
#. The raw values are turned into figures, and the Liberty tree is written.

.. list-table:: Deck templates
   :header-rows: 1

   * - template
     - sweep
     - raw values
   * - ``static.sp``
     - every legal combination of the logic inputs, applied in the pad's
       order and held for 10 us, then the DC operating point at the same
       levels; on a pad whose static power is its hold, held for 1 ms with
       no operating point
     - each held source's current at the operating point and averaged over
       the transient's last two 100 ns (the hold's last two tenths), each
       output's level in both
   * - ``edge.sp``
     - input slew and load of one arc or input pin, a rising and a falling
       edge in segments of ``window_ns``
     - delay and slew crossings, charge of every held source, the switching
       input's energy and the load's charge at seven window ends
   * - ``capacitance.sp``
     - one ramp from 10 % to 90 % of the pin's rail and back on each pin that
       the pad file lists, up to eight pins a deck in time slots of their own
     - each pin source's charge
   * - ``periodic.sp``
     - a square wave on one input at one rate into one load, for a count of
       whole periods (``ampel check sta-power``)
     - every source's energy over the measured periods

Every load is a capacitor to node 0 with a current probe in series, so a
falling output's discharge flows through the ground supply's source.
Edge decks run at reltol 1e-4, abstol 0.1 nA and trtol 1, static decks at
reltol 1e-3; the noise run below gives the reason for the reltols. ngspice's
default trtol of 7 read gpiov2's OUT to PAD fall_transition at 0.01 ns into
4.369 pF as 0.8980 ns, against 0.8901 ns with a 10 ps largest step; trtol 1
reads 0.8921 ns (+0.22 %) for 1.6 times the time points, and trtol 0.25,
which the direct runs of ``ampel check between`` take, 0.8908 ns, and
0.8909 ns with half the largest step (trtol probe of 2026-12-21). A pad file
may set ``edge_trtol`` (0.1 to 7) for its first try; gpio_ovtv2 sets 7 (*The
over-voltage tolerant pad*). Every deck stops a point at 20,000 accepted
time points, and such a point fails.

An edge point whose transient stops short of its end, as ngspice does on
"Timestep too small", runs again:

.. list-table:: Tries of an edge point
   :header-rows: 1

   * - ``retries``
     - what the try changes
   * - 1
     - trtol 7 (skipped where the deck's trtol is 7 already)
   * - 2
     - a tenth of the largest internal step as well
   * - 3
     - the first largest step again, at trtol 7, with the input ramp in 5
       PWL segments instead of 20
   * - 4
     - where the pad file sets ``euler_retry``: a tenth of the step under
       backward Euler (gear of order 1)

A point that still stops short fails. Gear's order and the deck's trtol go
back for the next point, and ``characterise`` prints each retried point with
its last try. xres4v2's INP_SEL_H falling at 0.01 ns with PAD high and
FILT_IN_H low stops with "Timestep too small" 4.9 ps into its 20-segment
ramp at trtol 1 and 7, with a tenth of the step, with a largest step of 10
or 20 ps and with a shunt capacitance of 1e-19 to 1e-16 F on every node; in
5 segments at trtol 7 it finishes at each of its 7 loads in about 5 CPU
seconds (INP_SEL_H probe of 2026-12-22). *The over-voltage tolerant pad*
gives the reason for backward Euler and what it moves. A deck with a failed
point measures nothing, and the arc or input pin table that it belongs to
is left out of the library; ``characterise`` writes no library unless a miss
row of ``signoff/pending`` names each such item.

An edge deck writes each input ramp as 20 equal PWL segments, and ngspice
takes a time point at each corner. With only the ramp's two ends, gpiov2's
PAD rising at 0.01 ns into 0.01 pF on IN and IN_H took 0.336 pJ from the
supplies over the 300 ns from the ramp's start, against 0.274 pJ with a
20 ps largest step. All of the difference arose within the 17 ps ramp, and
the written rise energy there is about 0.13 pJ. With 20 segments the same
deck reads 0.275 pJ in the same CPU time (ramp probe of 2026-12-22). A pad
file may set another count with ``ramp_segments`` (1 to 50); gpio_ovtv2 sets 15.

Functions and static power
--------------------------

The static sweep gives both the output functions and the static power of
every state. An output is read as 0 or 1 when it settles within 10 % of a
rail; anywhere else the run stops. The function is the minimised sum of
products over the legal rows, the illegal rows being don't-cares. A pad file
states the legal combinations in signoff's syntax: for xres4v2,
``ENABLE_VDDIO | !ENABLE_H``, because the kit allows ENABLE_H high with
ENABLE_VDDIO low for 35 ns only.

The static power of a state is the sum over every held port (supplies and
held signal pins, PAD among them) of V times the current delivered into the
pad at the state's DC operating point. The transient enters the state from
the pad's power-up levels, and each of its outputs must settle at the level
that the operating point gives, or the run stops: a state with two settled
solutions would be read at the wrong one. Each source's last two 100 ns
averages in the transient must agree within 1 % or 10 pA. The transient
alone is not the settled power: some currents decay over tens of
microseconds. 10 us after entry, gpiov2 with OUT driving PAD low drew
8.963 nW against 8.430 nW at the operating point, and xres4v2 with PAD held
low 1.898 nW against 1.329 nW; gpio_ovtv2's library written from the 10 us
reading gave that state 12.58 nW against 11.49 nW, 7 to 55 times each pad's
class bound. Held for 1 ms the three states read 8.431, 11.49 and 1.327 nW
(settling probe of 2026-12-21). ``ampel check settled`` holds one state of
each written library for 1 ms, a second simulation of its settled power, and
holds the written class to the last tenth of that hold within the pad's bound.

A pad file may set ``static_power = "hold"``, and gpio_ovtv2 does: each state
is then held for the pad file's ``settle_ns`` (1 ms for gpio_ovtv2), no
operating point is taken, and the static power is the average over the
hold's last tenth. The run stops when that power differs from the tenth
before by more than the pad's class bound. gpio_ovtv2's operating point
finds another internal state in some states: with HLD_OVR and INP_DIS high
and OUT driving PAD low it read 257.7 uW where a 1 ms hold reads 10.93 nW,
and within two leakage classes the operating points spread by 176 and
188 pW where the holds spread by 12 and 36 pW. The holds moved by at most
5 pW over their last tenth and took about 20 CPU seconds a state, against
14 for the 10 us entry and the operating point (hold probe of gpio_ovtv2).

A supply's share belongs to that supply, and a held pin's share to the pin's
``related_power_pin`` whatever its sign, because OpenSTA reads no
``leakage_power`` group under a ground pg pin.

Leakage classes
---------------

OpenSTA charges ``cell_leakage_power`` for every part of the input space
that no ``when`` of a power pg pin covers, once for each such pin, and it
treats a group of zero or less as uncovered. The leakage is therefore
written as classes whose ``when`` expressions cover every combination of the
logic inputs exactly once, illegal combinations included, on every power pg
pin that carries a group.

#. The legal states are sorted by static power. A class opens at its least
   member and takes each following state within the pad's absolute bound
   (``leakage_w`` of ``spec/limits.toml``, set from the pad's own noise
   floor), so every member lies within the bound of the class mean. No
   relative tolerance is used.
#. Each class's ``when`` is minimised with its members on, every other legal
   state off and the illegal combinations that no class has taken yet as
   don't-cares. A class takes the illegal combinations that its expression
   covers. The class of the pad's base state goes last and takes the rest.
#. A class is written with the mean of its members, split per power pg pin
   as the mean of each member's share. A power pg pin carries a group in
   every class when its share exceeds ``leakage_w`` in any class. The share
   of any other pin is added to the class's largest share.
#. Where a carried pin's share is zero or negative, the pin is written with
   1 fW and its share, less that token, is added to the class's largest
   share, so the class total is kept.

``cell_leakage_power`` is the total of the pad's base state, for tools that
read no ``when``. Leakage values are written with twelve significant digits,
because a 2.29 mW class in nW needs them to hold a 10 pW bound.

A signal pin whose level changes the static power is a state variable, even
where the pad file marks it analog. xres4v2's PULLUP_H is one: the pull-up
draws about 2.3 mW with PULLUP_H held low and nothing with it held at VDDIO,
so PULLUP_H is a logic input of the sweep and appears in the ``when``
expressions. ``ampel sensitivity CELL`` holds each open and analog pin at
each rail in the base state and reports the change, so that you can find
such pins.

A pad whose input space is too large to sweep names its classes in the pad
file (*The general purpose pad*). The states whose static power the library
claims are the legal states of the modes it carries, with every other input
free. Each class is written from the simulated states of those modes inside
it: its representative and a fixed-seed draw of further members. Every one of
them must lie within the bound of the written value, so these members are the
held-out points of static power, and a member past the bound stops the run
and names the class and the member. States of modes that are not built are
don't-cares like illegal ones. Each falls in one class so that the
expressions cover the space, no accuracy is claimed for it, and the library's
first lines say which modes its static power covers. ``ampel sensitivity
CELL`` changes one logic input at a time from each class's representative and
reports each change against the bound, which sizes the partition before it
is written.

OpenSTA 3.1.0 takes a Verilog tie (``1'b1``, ``1'b0``) on a pad input as
duty 0.5 wherever a ``when`` also names an input that is not tied, so a
netlist that ties the pull-up off still reads half of the 2.29 mW pull-up
class. Give every tied logic input its level with ``set_power_activity``
before ``report_power``, for example::

    set_power_activity -pins [get_pins reset_pad/DISABLE_PULLUP_H] -density 0 -duty 1

The case stands on ``signoff/pending`` until OpenSTA reads the ties.
``ampel characterise`` prints each class with its mean, the least and
greatest of its members and their count, and the results file lists the
members.

OpenSTA 3.1.0 keeps Liberty values as 32-bit floats. A class written as
2291466.12345 nW reads back as 2.291465876624e-03 W, so OpenSTA resolves a
2.29 mW state to about half a nW, past the 10 pW bound. The bound is held on
the written values by ``check static``, and ``check sta-leakage`` adds
OpenSTA's resolution to the bound and names it on each line.

Dynamic energy
--------------

An edge's dynamic energy is the energy that the supplies and every port held
at a fixed level by a bench source (a held PAD, PULLUP_H held low) deliver in
the window, less the entered state's static power times the window. The
switching input's own source is never counted and no share of the input
pin's stored energy is added or taken out: OpenSTA charges the input net's
switching energy from the pin capacitance, and the source's loss in the pin's
series resistance belongs to that net. An input pin's internal energy can
therefore be negative where charge coupled from the input returns to a
supply, and ``ampel characterise`` names every table that holds a negative
value.

A rising output also takes out V times the charge that its net took in the
window, with V the output's related_power_pin: the bench capacitor's charge,
integrated by ngspice on the same time points as the supply charges, plus the
driving pin's own capacitance times the swing reached. A nominal V C dV is
not used, because at 550 pF it is 6 nJ against a written energy of tens of
pJ, and ngspice's integral of the capacitor's charge can read 0.2 % below
C dV with the supply's charge low by the same amount. The results file and
the terminal give, per table, the largest difference between the two load
terms. A falling output's energy takes out nothing. A table's load index is
the net capacitance, the bench capacitor being the index less the driving
pin's written capacitance (XRES_H_N has none).

Every arc on external loads (a PAD driver) runs its least slew at its
greatest load a second time with a tenth of the largest internal step. Both
written energies must agree within 5 % of the written value. Where they do
not, the arc's energy tables are left out and the run names them under
``ampel:power/CELL/FROM-TO``.

The window starts with the input ramp. Its first end is where the output is
within 1 % of its swing and the power is within 1 % of its peak deviation
from the segment's tail. The window then grows by 1.5 until the written value
moves by at most 0.5 % (or the class floor ``energy_window_j``). Where two
further window ends fit before the segment's quiet tail, the tail still to
come, estimated as a geometric series from the next two steps, must be within
the same bound too; where only one fits, its step alone decides. A point that
never settles fails, and its arc or table is left out. xres4v2 needs this
because its glitch filter's supply current decays over about 1 us, long after
the output has switched. A pad file can stretch every edge segment at a corner
(``window_scale``); xres4v2 takes 1.5 at ss, where its slower filter left too
few window ends before the quiet tail.

Delay and slew are read at the header's thresholds. The input ramp's time
between the slew thresholds is the index slew times
``slew_derate_from_library``, and a measured slew is written divided by it.

Pin capacitance is the charge of the pin's source over the swing, rise and
fall apart, with the pad's base levels held. ``capacitance`` is their mean.
A pad file's ``capacitance_lead_in`` (0 to 5) ramps each pin that many times
before the measured ramp, for a pad with a node that floats in the held
state and starts at its DC point. ``supply_shares`` decks take the same
lead-in.

Checks
------

.. list-table::
   :header-rows: 1

   * - command
     - what it compares
   * - ``ampel check raw CELL``
     - the DISABLE_PULLUP_H edge that enables the pull-up with PULLUP_H held
       low, and the mean of the pull-up state's class, recomputed from the raw
       cache in the check's own lines, against the written Liberty
   * - ``ampel check static CELL``
     - every swept state of the modes the library carries against the value
       of the one written class whose ``when`` holds there, within the pad's
       absolute bound; it renders the sweep's own decks, so the raw cache
       answers where the library's run simulated them
   * - ``ampel check sta-leakage CELL``
     - OpenSTA's ``report_power`` on a one-pad netlist: one state of every
       class (the member nearest the class mean, each input at duty 0 or 1)
       and every simulated state on its own against its simulated static
       power, and OpenSTA's default duty 0.5, then each input held low and
       high with the others at 0.5, against the average over those
       combinations (simulated power for a simulated one, the written value
       elsewhere); each within the pad's bound plus OpenSTA's resolution. A
       group under a ground pg pin and a gap or overlap found by the
       project's own ``when`` evaluator fail as well.
   * - ``ampel check hand CELL``
     - each ``[[pull]]`` state of the pad file against VDDIO^2 / R, with R the
       kit's named resistor subcircuits solved as a resistor network (poly at
       the model's sheet resistance over the drawn width less the model's
       0.056 um, metal links as shorts), bound 15 %, as
       written and as OpenSTA reports it; where the pull names a ``relieved``
       state (xres4v2's pull-up with PULLUP_H high), the difference of the two
       against the same V^2/R; and the ground charge of a falling output of
       the pad file's ``charge_arc`` (XRES_H_N through VSSD, PAD through
       VSSIO) between the least and greatest load against (C2 - C1) V,
       bound 5 %
   * - ``ampel check receiver CELL --library FILE``
     - the receiver's energy is on exactly one table per PAD edge (IN's), and
       one OUT to PAD point (first slew, third load) simulated again with
       INP_DIS high against the written energy, which has the receiver's
       energy taken out, within 5 % on both edges; the same edge's supply
       charges read PAD's shares back against the written ones, within 10 %
   * - ``ampel check arcs CELL``
     - every input in the support of a written output function has a timing
       arc in the library, is left out of a ``--sample`` library as its first
       lines say, or stands on ``signoff/pending`` as
       ``ampel:arc/CELL/FROM-TO``
   * - ``ampel check between CELL --library FILE``
     - delay, slew and energy at the middle of every slew interval at the
       least and greatest load, and of every load interval at the least and
       greatest slew, simulated directly, against the library's bilinear
       lookup: 5 % or 2 ps for delay and slew, 5 % of the table for energy
       (``--pair FROM-TO`` takes one arc)
   * - ``ampel check sta-power CELL [--library FILE]``
     - OpenSTA's ``report_power`` of one pad against one ngspice transient of
       the same toggling, with every toggling output (PAD, IN, IN_H) on a port,
       in two cases (*The general purpose pad*), each within 5 %. OpenSTA's
       second reading of the inout pin's groups is printed by name and figure
       and taken out. The check fails while that reading stands off
       ``signoff/pending`` as ``ampel:sta-power/inout-double-reading`` (or
       stands on it when there is none), and the per-pin debug figures must
       add up to the report's.
   * - ``ampel check miss-rows``
     - no written library in ``build/lib/`` or ``lib/`` (or the files that
       ``--libraries`` names) carries an item that a ``miss:`` row of
       ``signoff/pending`` names by its key; a garbled key fails
   * - ``ampel noise CELL``
     - static power (and xres4v2's input-pin energies) between reltol 1e-3
       and 1e-4, the source of the class bounds in ``spec/limits.toml``; a
       pad with named classes is measured at each class's representative
   * - ``ampel sensitivity CELL``
     - static power with one logic input changed from each class's
       representative, and with each open or analog pin held at each rail in
       the base state, against the pad's bound

Four planted faults in ``signoff/sample.toml`` prove three of the checks
and the window rule, each a patch that signoff applies to a copy of the
project:

.. list-table::
   :header-rows: 1

   * - fault
     - what the patch does
     - caught by
   * - ``energy_keeps_leakage``
     - leaves the entered state's static power in the dynamic energy
     - ``ampel characterise`` on xres4v2, whose window rule finds the
       DISABLE_PULLUP_H fall never settling (+50 % a window step)
   * - ``pullup_when_swapped``
     - writes xres4v2's pull-up class under the opposite DISABLE_PULLUP_H
     - ``check static`` on xres4v2
   * - ``pad_function_wrong``
     - writes gpiov2's PAD function as OE_N
     - ``check sta-power`` on the sample's gpiov2
   * - ``share_sign_swapped``
     - swaps the sign of each measured share of a pin's capacitance to a supply
     - ``check receiver`` on the whole gpiov2 library

Each copy of the project reuses the cached raw values, so a fault costs only
the processing.

Figures
-------

The figures below come from CI run 10: ``taskset -c 6,7 bash .ci/run``
with an empty HOME in a fresh clone of commit 890556d on two cores of the
8-core development machine, whose ``make sample`` and ``make checks`` built
and checked the sample at
``tt_tt_025C_1v80_3v30``. The kit's figures are those of
``sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib``, read for comparison
only. A leakage figure is the written class that holds the state.

.. list-table:: sky130_fd_io__top_xres4v2, CI run 10
   :header-rows: 1

   * - figure
     - AMPEL
     - kit
   * - function of XRES_H_N
     - ``(!INP_SEL_H & PAD) | (FILT_IN_H & INP_SEL_H)``
     - ``(PAD)``
   * - functions of TIE_HI_ESD and TIE_LO_ESD
     - ``1``, ``0``
     - ``1``, ``0``
   * - leakage, kit state 1 (EN_VDDIO_SIG_H low)
     - 2.697 nW
     - 1.866 nW
   * - leakage, kit state 2 (EN_VDDIO_SIG_H high)
     - 2.608 nW
     - 2.194 nW
   * - leakage, pull-up on, PULLUP_H held low
     - 2.291 mW
     - none
   * - leakage, PAD low
     - 1.903 nW
     - none
   * - PAD to XRES_H_N cell_rise, 0.01 ns, 0.01 pF
     - 162.8 ns
     - 186.1 ns
   * - PAD to XRES_H_N cell_fall, 0.01 ns, 0.01 pF
     - 152.7 ns
     - 177.2 ns
   * - PAD to XRES_H_N rise_power, 0.01 ns, 0.01 pF
     - 16.96 pJ
     - 14.69 pJ
   * - PAD to XRES_H_N fall_power, 0.01 ns, 0.01 pF
     - 11.67 pJ
     - 8.94 pJ
   * - DISABLE_PULLUP_H rise_power, 0.01 and 1.5 ns
     - 0.737, 4.166 pJ
     - 0.798, 3.670 pJ
   * - DISABLE_PULLUP_H fall_power, 0.01 and 1.5 ns
     - -0.072, -3.282 pJ
     - -0.005, -2.689 pJ
   * - PAD capacitance
     - 0.2410 pF
     - 0.9324 pF
   * - DISABLE_PULLUP_H capacitance
     - 0.01083 pF
     - 0.01832 pF
   * - pull-up state against VDDIO^2 / R (R = 48.2 ohm x 68 um / 0.744 um = 4405 ohm)
     - -7.3 %
     -
   * - VSSD charge of a falling edge, 0.01 to 2.72256 pF, against C V
     - -0.1 %
     -

The kit's pad tables were characterised from its own netlists with
parasitics, which the kit's ``sky130_fd_io.spice`` lacks; the PAD
capacitance in particular comes out a quarter of the kit's. ``ampel compare
kit`` pairs every written table with the kit's (*Comparing with the kit*).

The class bounds come from noise run 1, ``ampel noise
sky130_fd_io__top_xres4v2`` on the development machine before commit
dbc09c4, with the same decks: the static power of the 96
legal states moved by at most 1.04e-11 W between reltol 1e-3 and 1e-4 (at
the pull-up state), and the input-pin energy nearest zero (ENABLE_VDDIO fall
at 0.26 ns, 8.9 fJ) by 1.14e-16 J. The largest input-pin energy spread was
9.6e-14 J on 1.9 pJ (EN_VDDIO_SIG_H rise), which is why edge decks stay at
reltol 1e-4. The static sweep at reltol 1e-4 took 53.6 CPU minutes and at
1e-3 17 CPU minutes.

Whole pad at tt
---------------

``make samples`` writes ``lib/sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib``
from a run of the whole pad file: the static sweep, the four PAD to XRES_H_N
states, FILT_IN_H and the two INP_SEL_H arcs (7 x 7 points each), the input
pins' own tables and the pin capacitances. Each xres4v2 arc is characterised
2 us after the edge before it, once the glitch filter has settled; after a
closer edge the filter has not settled, and FILT_IN_H to XRES_H_N then
switches faster than its table. It also copies the CI sample's
merged library to ``lib/ampel_pads_sample_tt_tt_025C_1v80_3v30.lib``, which
signoff holds against every CI build. Whole-pad run 5 of xres4v2 is that
target on the 8-core development machine from an empty cache, four ngspice
processes at once, with probes of gpio_ovtv2 beside it; its CPU time is the
sum of the usage that each of its decks recorded.

.. list-table:: Whole-pad run 5 of xres4v2
   :header-rows: 1

   * - figure
     - value
   * - decks, ngspice CPU time
     - 81 decks, 21.6 CPU min (static 12.6 over 24 decks, edge 9.0 over 56,
       capacitance 0.04 over 1)
   * - peak resident memory of one ngspice process
     - 37 MB
   * - retried points
     - INP_SEL_H falling at 0.01 ns with PAD high and FILT_IN_H low (all 7
       loads) and INP_SEL_H's own edges at 0.01 ns with PAD and FILT_IN_H
       low: finished with the ramp in 5 segments; ENABLE_H's own edges at
       0.01 ns: finished at trtol 7
   * - tables left out
     - ENABLE_H internal power, whose rising edge at 0.01 ns never settles
       in 2000 ns; listed on ``signoff/pending``
   * - input pin tables, each under the ``when`` of its pad-file entry
     - DISABLE_PULLUP_H with PULLUP_H low and high, INP_SEL_H with PAD and
       FILT_IN_H both high and both low, EN_VDDIO_SIG_H with ENABLE_H and
       PAD high, ENABLE_VDDIO with ENABLE_H low
   * - tables with negative values
     - FILT_IN_H to XRES_H_N rise_power (49 of 49, least -1.895 pJ),
       DISABLE_PULLUP_H fall_power with PULLUP_H low (7 of 7, least
       -3.289 pJ), INP_SEL_H rise_power (4 of 7 in each table, least
       -0.0459 pJ)

Between run 1 of INP_SEL_H (``ampel check between --pair INP_SEL_H-XRES_H_N``
on that library, 24 direct runs between the grid's points for each arc)
holds both INP_SEL_H arcs: delay and slew within 3.16 %, energy within
3.11 %.

An input pin table holds in every state that its ``when`` admits, so each
pad-file entry names the pins whose levels change the pin's energy. Side-state
run 1 (``ampel check side-states`` on each input pin, at 0.01 ns in every
legal state of the other logic inputs) gave DISABLE_PULLUP_H's energy as a
function of PULLUP_H alone, ENABLE_VDDIO's as one value wherever it may
switch, and EN_VDDIO_SIG_H's a settled value only with ENABLE_H and PAD at the
same level. Where an edge never settles no table claims the state, and
``signoff/pending`` names each such pin (``ampel:input-states``).

The sweep covers all 192 legal states, PULLUP_H at both levels, and forms
51 classes within the pad's bound of 10.4 pW: 33 classes from 1.278 to
2.667 nW, where the pull-up is off or PULLUP_H is high, and 18 classes at
2.291 mW, where the pull-up is on and PULLUP_H is held low. The widest class
spans 10.1 pW between its least and greatest member. ``cell_leakage_power``
is the base state's 2.664 nW. The ``when`` of each class is in the library.

Leaving the switching input's source out of the edge energy (*Dynamic
energy*) changed xres4v2's input-pin and FILT_IN_H tables, on the same raw
values:

.. list-table:: xres4v2 energies before and after the supply-only rule (least slew, least load)
   :header-rows: 1

   * - table
     - input source counted
     - supplies and held ports only
   * - DISABLE_PULLUP_H rise_power, 0.01 and 1.5 ns
     - 0.746, 4.147 pJ
     - 0.737, 4.166 pJ
   * - FILT_IN_H to XRES_H_N rise_power
     - +17.09 pJ
     - -1.75 pJ

FILT_IN_H's own source delivers 18.85 pJ over each rising edge's window into
the glitch filter, which its 0.00188 pF pin capacitance does not show, so
OpenSTA counts that energy nowhere. It stands on ``signoff/pending`` as
``ampel:case/filt-in-h-filter-charge``.

Rules for parts not built yet
-----------------------------

These rules come from the second review of the plan and apply when the
parts are built; each part stands on ``signoff/pending``.

* A regulated output (top_sio with VREG_EN): rise_power is the dynamic energy
  plus V C (settled swing - dV) less C V^2, with V the related_power_pin's
  voltage.
* Limits playback: play back each limit (peak current, RMS current, slew) at
  its own limiting load and require that limit met there; the planted
  factor of 1000 makes the current too small.
* Toggle rate: transitions per second throughout; the RMS formula uses half
  of it, and the periodic bench's period is 2 / rate.
