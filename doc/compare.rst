Comparing with the kit
======================

signoff's reference check reads the kit's standard-cell libraries only, so
for a sky130_fd_io pad it reports that the kit ships none of its cells. The
specification still asks that every written timing table stay near the
pad's table in the kit's own Liberty, and ``ampel compare kit`` makes that
comparison. It reads a written library and the kit's Liberty of the same
pad and corner, reads the kit's tables at the written points, and gates
the pad on the median error of its delays and slews.

You run it on any library that holds the pad::

    ampel compare kit lib/sky130_fd_io__top_xres4v2_tt_tt_025C_1v80_3v30.lib \
        --cell sky130_fd_io__top_xres4v2 --corner tt_tt_025C_1v80_3v30

The kit's file comes from the corner table
(``libs.ref/sky130_fd_io/lib/CELL_CORNER.lib`` under ``$PDK_ROOT``), or you
name one with ``--kit FILE``. Both files must be at the corner's temperature
and core voltage and in the same units, or the command stops.

Pairing
-------

A written table pairs with the kit's table of the same pin, related pin,
``timing_type`` (``internal_power`` for energy tables) and table kind whose
``when`` has the same logic function. Two ``when`` strings have the same
function when they are true on exactly the same combinations of the pins
that either names, so the kit's ``( !INP_SEL_H & ENABLE_H & ENABLE_VDDIO &
!EN_VDDIO_SIG_H )`` pairs with the library's ``!INP_SEL_H & ENABLE_H &
ENABLE_VDDIO & !EN_VDDIO_SIG_H`` in any order. A group without ``when``
holds everywhere. A table with no partner is listed by name and not counted,
on either side.

Leakage pairs by state. Each of the kit's ``leakage_power`` groups names one
state of the pad. At that state the command finds the written group of each
power pg pin whose ``when`` holds and compares their sum with the kit's
value. A state where a pg pin has no such group, or more than one, is listed
and not counted.

Points
------

The kit's table is read at the written table's index points with the
project's own bilinear lookup, never the other way round. The written load
index is net capacitance in every table, the pad pin's own capacitance
included (*Characterising a pad*, section *Dynamic energy*). The kit's timing
index is net capacitance too, but its energy index is external load, so the
command adds the kit's capacitance of the table's pin to the kit's energy
index before the lookup. For gpiov2 the kit's OUT to PAD timing index starts
at 1.12721 pF, its PAD capacitance of 1.117215 pF plus 0.01 pF, while its
energy index starts at 0.01 pF.

A written point outside the kit's grid, after that shift, is listed per table
and not counted, and so is a point where the kit's value is zero. The error of
a point is the written value less the kit's, over the kit's magnitude.

The gate
--------

Per pad and corner, the median magnitude of the error over every counted
point of ``cell_rise``, ``cell_fall``, ``rise_transition`` and
``fall_transition`` must be at most 25 %, the specification's bound for plain
netlists. A miss exits with status 1, and so does a pad with no counted delay
or slew point, which cannot be judged. Energies, leakage and pin capacitances
are reported but not gated.

A pad whose kit ships no Liberty of its own at any corner, such as
``sky130_fd_io__top_xres2v2``, is a named finding. The command then says
``NOT JUDGED``, which is neither a pass nor a failed gate, and exits with
status 0.

A missing kit file, a corner that is not in the corner table (the message
names the kit file it would have read), a kit file that does not parse (with
its line and column) and a kit file with no table for the pad each fail. So
does a paired table that the command cannot read at the written points, such
as one whose kit index has no counterpart in the written table.

Reports
-------

Each run writes to ``build/compare/`` (or the folder that ``-o`` names):

.. list-table::
   :header-rows: 1

   * - file
     - content
   * - ``CELL_CORNER.txt``
     - count, median and worst error per quantity, the tables paired, the
       findings and the verdict, as printed
   * - ``CELL_CORNER_QUANTITY.png``
     - a histogram of the errors of one quantity, with the bound on delay and
       slew
   * - ``CELL_CORNER_points.csv``
     - every compared figure, its index point, its error and whether it
       counted

The quantities are delay, slew, rise and fall internal power, leakage per kit
state and pin capacitance. Two runs on the same pad and corner write the same
names, so you give one of them a folder of its own with ``-o``.

Findings are listed by name. They name the tables, pins and pin capacitances
that only one side has, the kit leakage states not paired, each output whose
kit function differs from the written one, the kit energies below zero, each
kit slew index that runs past the related pin's own ``max_transition``, the
written points not counted, and each pin capacitance more than 25 % from the
kit's. For such a pin the command reads ``build/netlist/CELL.sp`` (writing it
first where it is missing) and says what hangs on the pin's net and on the
nets that resistors join to it.

Results at tt
-------------

The figures below come from ``ampel compare kit LIB --cell CELL --corner
tt_tt_025C_1v80_3v30`` on the CI sample's merged library and on the whole-pad
libraries in ``lib/`` of commit 9627e35, as ``make checks`` runs it (compare
run 2). All four pass the 25 % gate.

.. list-table:: Median and worst error per quantity (compare run 2)
   :header-rows: 1

   * - quantity
     - xres4v2, CI sample
     - xres4v2, whole pad
     - gpiov2, CI sample
     - gpiov2, whole pad
   * - delay and slew, the gate
     - 392 points, 13.0 %, PASS
     - 980 points, 12.5 %, PASS
     - 36 points, 19.3 %, PASS
     - 196 points, 19.1 %, PASS
   * - delay
     - 196 points, 13.0 %, worst -18.6 %
     - 490 points, 12.5 %, worst -18.9 %
     - 18 points, 25.3 %, worst -30.3 %
     - 98 points, 22.6 %, worst -30.3 %
   * - slew
     - 196 points, 13.4 %, worst -28.4 %
     - 490 points, 13.3 %, worst -28.6 %
     - 18 points, 15.3 %, worst -33.6 %
     - 98 points, 14.6 %, worst -35.5 %
   * - rise internal power
     - 98 points, 11.1 %, worst +33.0 %
     - 252 points, 28.4 %, worst +331.4 %
     - 9 points, 55.6 %, worst -58.7 %
     - 49 points, 55.6 %, worst +198.0 %
   * - fall internal power
     - 98 points, 25.1 %, worst +33.9 %
     - 252 points, 14.1 %, worst +33.9 %
     - 9 points, 14.4 %, worst -42.1 %
     - 49 points, 20.6 %, worst -43.4 %
   * - leakage per kit state
     - 2 states, 31.7 %, worst +44.5 %
     - 2 states, 31.7 %, worst +44.5 %
     - 18 states, 7.7 %, worst +17.4 %
     - 18 states, 7.8 %, worst +17.5 %
   * - pin capacitance
     - 8 pins, 59.7 %, worst -94.9 % (PULLUP_H)
     - 8 pins, 59.7 %, worst -94.9 % (PULLUP_H)
     - 20 pins, 45.2 %, worst -86.2 % (ANALOG_POL)
     - 20 pins, 45.2 %, worst -86.2 % (ANALOG_POL)

The written delays and slews of xres4v2 lie 10 % to 16 % below the kit's at
the median of each table, and those of gpiov2's OUT to PAD 15 % to 25 %
below, most at the small loads, where the kit's own PAD capacitance and
parasitics weigh most. The gpiov2 sample pairs only the points of its cut
grid inside the kit's load index (2.963, 15.08 and 89.81 pF), which is why
its cut reaches 89.19 pF of external load (*The general purpose pad*).

The rise energies differ most. xres4v2's FILT_IN_H to XRES_H_N rise_power
is below zero in the kit (least -0.042 pJ) and down to -1.888 pJ here, and
the whole pad's EN_VDDIO_SIG_H input table lies +331 % above the kit's at
0.01 ns. gpiov2's OUT to PAD rise_power at 550.618 pF is 9.96 pJ against the
kit's 3.34 pJ. PAD to IN and IN_H do not pair (below), so the receiver's
energy, which the kit writes on IN and IN_H alike, is not compared.

Findings
--------

.. list-table:: Findings at tt (compare run 2)
   :header-rows: 1

   * - finding
     - pad
     - what the command reports
   * - kit function of XRES_H_N
     - xres4v2
     - The kit gives ``(PAD)`` and the library ``(!INP_SEL_H & PAD) |
       (FILT_IN_H & INP_SEL_H)``, which differ on 2 of the 8 combinations of
       FILT_IN_H, INP_SEL_H and PAD.
   * - tables only in the library
     - gpiov2
     - PAD to IN and PAD to IN_H do not pair. Their ``when``, ``DM[2] & DM[1]
       & !DM[0] & !IB_MODE_SEL & !VTRIP_SEL``, is narrower than the kit's
       ``( !IB_MODE_SEL & !VTRIP_SEL )``.
   * - tables only in the library
     - xres4v2
     - The input energy tables of DISABLE_PULLUP_H, INP_SEL_H and
       ENABLE_VDDIO, written with a ``when`` where the kit's have none, and in
       the whole pad the INP_SEL_H to XRES_H_N arcs.
   * - tables only in the kit
     - both
     - Input and analog pins' energy tables, the hold and setup checks, the
       other drive modes of gpiov2 and the three PAD to XRES_H_N states that
       the xres4v2 sample leaves out.
   * - written points not counted
     - gpiov2
     - 21 of the 70 points of each whole-pad OUT to PAD table and 9 of the 18
       of the sample's. The written PAD capacitance of 0.618 pF puts the first
       three load columns at 0.628 to 0.998 pF, below the kit's 1.12721 pF.
   * - kit energies below zero
     - both
     - 12 kit tables of xres4v2, among them FILT_IN_H to XRES_H_N rise_power
       (49 of 49 entries) and PAD rise_power (least -3.99 pJ), and 21 of
       gpiov2.
   * - kit slew index past max_transition
     - gpiov2
     - The kit's PAD to IN and PAD to IN_H tables run to 1500 ns, past PAD's
       own ``max_transition`` of 25 ns.
   * - PAD capacitance
     - xres4v2
     - 0.241 pF against the kit's 0.9324 pF (-74.2 %). PAD and the net that
       two resistors join to it carry 59 drains or sources in the ESD block,
       574 um wide.
   * - PAD capacitance
     - gpiov2
     - 0.618 pF against the kit's 1.117 pF (-44.7 %). PAD and the 31 nets that
       44 resistors join to it carry 80 drains or sources, 1197 um wide, and
       one instance of the empty subcircuit ``sky130_fd_io__com_pad``.
   * - other pin capacitances
     - both
     - 6 more pins of xres4v2 (PULLUP_H -94.9 %, ENABLE_VDDIO -86.0 %) and 16
       of gpiov2 (ANALOG_POL -86.2 %, ENABLE_VDDIO -83.3 %) lie more than
       25 % below the kit's, each on a few gates or drains.

The kit's ``sky130_fd_io.spice`` carries no parasitics, and neither pad's
netlist holds a capacitor or diode element, so every measured pin
capacitance is device capacitance alone. Only gpiov2's HLD_H_N lies above
the kit's, by 1.0 %.
