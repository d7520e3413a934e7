Liberty commands
================

AMPEL reads Liberty with a lark LALR grammar of Liberty's general syntax
(``ampel/liberty/liberty.lark``) into an ordered tree of groups, simple
attributes and complex attributes, with every value kept as written. The
writer prints a tree back in the same order. Two trees are equal when their
group names, arguments and statements are equal in order, numbers compared
as floats. A parse error names the file, line and column.

On top of the tree, ``ampel.liberty.access`` finds cells, pins (bus bits
included, named like ``DM[2]``), pg pins, timing, internal_power and
leakage_power groups and templates, and evaluates ``when`` strings for a pin
state. ``ampel.liberty.table`` turns a table into numpy index vectors and
values, with bilinear lookup inside the grid and linear extrapolation
outside it from the edge interval, as OpenSTA does.

Written cells
-------------

A written cell is a drop-in for the kit's own: a netlist written for the
kit's pads links to it unchanged. The cell has every port of the pad's
module in the kit's power-pin blackbox Verilog
(``libs.ref/sky130_fd_io/verilog/sky130_fd_io__blackbox_pp.v``), with the
kit's directions. The supplies are ``pg_pin`` groups, and every other port is
a ``pin``, or a ``bus`` where the module declares a range.

.. list-table::
   :header-rows: 1

   * - port of the kit's module
     - written as
   * - a pin of the pad file
     - its direction and supplies from the pad file, the capacitance where it
       was measured, and the arcs, tables and function of its results
   * - a port that the pad file lists as ``open`` only (AMUXBUS_A, AMUXBUS_B,
       the PAD_A_* taps)
     - the kit's direction alone: no arc, no capacitance and no supply, since
       no run measures anything there
   * - a range such as ``input [2:0] DM``
     - ``bus (DM)`` with a ``bus_type`` that names a library ``type`` group
       (``base_type : array``, ``data_type : bit``, ``bit_width``,
       ``bit_from``, ``bit_to``, ``downto``), and one ``pin ("DM[2]")`` group
       per bit inside it with that bit's own attributes

Bits are grouped by name, so the buses of gpio_ovtv2 (``SLEW_CTL[1:0]``,
``IB_MODE_SEL[1:0]``) are written the same way. The bus group carries the
direction and supplies that its bits share, and the type is named after the
cell and the bus (``sky130_fd_io__top_gpiov2_dm_bus``), as the kit names it.
Bit names stay as they are in ``when`` and ``function`` strings
(``DM[2] & DM[1] & !DM[0]``), and every library carries
``bus_naming_style : "%s[%d]"``. Yosys 0.69 reads such a cell as
``input [2:0] DM``, so ``.DM(3'b110)`` connects in Yosys and OpenSTA alike.
Note that a netlist must connect a bus whole: an escaped bit name such as
``.\DM[2] (x)`` does not reach the bus in OpenSTA. The checks that write
their own netlists join the bits into one concatenation.

``ampel pad CELL`` requires the pad file to account for every port of the
kit's module, bus bits one by one, as a pin, a supply or ``open``, with the
kit's direction for each pin. A port that the pad file leaves out stops the
command with the file, the line and the key (``open``).

Verilog views
~~~~~~~~~~~~~

``ampel verilog CELL... -o verilog`` copies each pad's module out of the
kit's blackbox Verilog into ``verilog/CELL.v``, with a first line that names
the command. The module keeps the kit's ports, supplies included, as the kit
declares them. signoff reads such a view through ``[library] verilog`` in
``signoff/sample.toml``: its liberty check compares the written pins and
directions with the view, and requires a ``specify`` delay for every arc of
the library, within that arc's tables, and its logic check simulates the view
against the transistors. A blackbox drives every output to z: on the
blackbox view of xres4v2, ``signoff run signoff/sample.toml --only logic``
found all 222 steps of XRES_H_N different. With ``--library LIB``
the generator therefore adds two parts from a written library, and drops the
blackbox attribute:

.. list-table::
   :header-rows: 1

   * - part
     - from the library
   * - ``assign`` of each output
     - its ``function``, and ``1'bz`` where its ``three_state`` holds
       (``assign PAD = (OE_N) ? 1'bz : (OUT);``)
   * - ``specify`` path of each related pin and pin
     - rise and fall delays written ``min:typ:max``, the least, median and
       greatest entries of that pair's ``cell_rise`` and ``cell_fall`` tables
       over every ``when``, in ns

The committed views of xres4v2 and gpiov2 are written from the committed
sample library, so regenerate them whenever that library changes::

    python3 -m ampel.cli verilog sky130_fd_io__top_xres4v2 sky130_fd_io__top_gpiov2 \
        --library lib/ampel_pads_sample_tt_tt_025C_1v80_3v30.lib

``tests/test_verilog_views.py`` fails when a committed view differs from
what the generator writes. The generator also takes gpio_ovtv2, whose
``SLEW_CTL[1:0]`` and ``IB_MODE_SEL[1:0]`` stay buses.

Padded netlist
~~~~~~~~~~~~~~

``tests/cases/padded_top.v`` is a chip top as a user of the kit writes it:
a gpiov2 in DM 110 (``.DM(3'b110)``) and an xres4v2, with the analog and
ESD pins on nets and top-level ports, every port connected and the supplies
under ``ifdef USE_POWER_PINS``. ``make checks`` runs
``tests/padded_netlist.py`` on the sample's merged library and on the two
whole-pad libraries in ``lib/``. It reads the case in Yosys (``synth/padded_top.tcl``, with ``hierarchy -check``) and in
OpenSTA (``sta/padded_top.tcl``: ``link_design``, ``report_checks`` and
``report_power`` under the constraints in ``tests/cases/padded_top.sdc``).
Any warning or error of either tool, a missing tool or library, or a report
that does not appear fails it. Note that OpenSTA 3.1.0 ignores ``ifdef``
lines and so reads the supply connections too, which it makes to the
``pg_pin`` groups, while Yosys reads the case without ``USE_POWER_PINS`` and
leaves them out. To run the check on your own libraries::

    python3 tests/padded_netlist.py build/lib/tt_tt_025C_1v80_3v30/ampel_pads_tt_tt_025C_1v80_3v30.lib

Edits
-----

Each edit reads and writes whole files, and the written file's first line
names the command that made it. The comment lines at the top of the input
follow it, so a library from ``--sample`` stays marked as a partial one. A
failed edit writes nothing, and its message starts with the file it read.

.. list-table::
   :header-rows: 1

   * - command
     - effect
   * - ``ampel merge A.lib B.lib -o C.lib``
     - one library with the cells of all inputs; the merged file keeps each
       input's leading comments, so a sample stays marked as one
   * - ``ampel subset IN.lib --cell NAME -o OUT.lib``
     - the named cells with the library header, and only the templates and
       bus types that those cells use
   * - ``ampel scale IN.lib --attribute KIND --factor F -o OUT.lib``
     - multiplies every table of a group kind (``rise_power``) or every simple
       attribute of a name (``cell_leakage_power``), and nothing else; each
       number keeps at least the significant digits it had (7 or more); a
       factor of zero or less is refused
   * - ``ampel edit IN.lib --set PATH=VALUE -o OUT.lib``
     - sets one simple attribute, adding it where it is absent; an attribute
       that Liberty does not define for that group is refused, with the
       nearest known names, unless ``--new`` is given, and so is a value that
       does not fit the attribute's type

``ampel.liberty.attributes`` gives each attribute that it types one of the
types below. The table holds the attributes that the kit's files and the
written libraries use, and every such value in the kit's files at
``tt_tt_025C_1v80_3v30`` fits its type (``tests/test_typed_edit.py``). An
attribute with no type there, or one added with ``--new``, takes any value
on one line.

.. list-table::
   :header-rows: 1

   * - type
     - attributes (examples)
     - accepted values
   * - non-negative number
     - ``area``, ``capacitance``, ``max_capacitance``, ``max_transition``,
       ``fanout_load``
     - a number of zero or more, quoted or not (``2.5``, ``"2.5"``, ``1e-3``)
   * - number
     - ``cell_leakage_power``, ``value``, ``nom_voltage``, the ``k_*`` factors
     - any number
   * - percentage, fraction
     - the ``*_threshold_pct_*`` attributes, ``slew_derate_from_library``
     - 0 to 100, 0 to 1
   * - whole number
     - ``bit_width``, ``bit_from``, ``bit_to``
     - digits only
   * - Boolean
     - ``is_pad``, ``dont_use``, ``always_on``, ``downto``
     - ``true`` or ``false``, in any case
   * - expression
     - ``function``, ``three_state``, ``when``
     - a quoted Boolean expression of pin names
   * - one of a list
     - ``direction``, ``timing_sense``, ``timing_type``, ``pg_type``,
       ``delay_model``
     - a word of the list
   * - string
     - ``related_power_pin``, ``comment``, ``bus_type``, ``time_unit``
     - one word, or any text in quotes

For example, ``ampel edit IN.lib --set
"cell(sky130_fd_io__top_xres4v2)/pin(XRES_H_N)/max_capacitance=abc" -o
OUT.lib`` stops with ``max_capacitance = abc is refused: max_capacitance
takes a non-negative number``.

Merge pairs header statements by key, not by place. Simple attributes must
agree by name, ``voltage_map`` lines by supply name, and groups such as
``operating_conditions`` by kind and name. A ``voltage_map`` that only one
input has is added, and ``date``, ``revision`` and ``comment`` are taken
from the first input. ``define`` statements are keyed by the attribute and
the group they define; equal ones are kept once, and a clash names both
values. Of the 325 pairs of kit cell files at ``tt_tt_025C_1v80_3v30``, 52
merge and 273 are refused for a real difference (such as ``nom_voltage``,
``default_max_transition`` or a cell that both hold), each message naming
both values (``tests/test_edit_kit.py``).

For example, to double the rise energies of the sample, set a pin's load
limit in the result, take one cell out of a kit file and merge a corner's
cells::

    ampel scale build/lib/tt_tt_025C_1v80_3v30/ampel_pads_tt_tt_025C_1v80_3v30.lib \
        --attribute rise_power --factor 2 -o doubled.lib
    ampel edit doubled.lib \
        --set "cell(sky130_fd_io__top_xres4v2)/pin(XRES_H_N)/max_capacitance=2.5" -o limited.lib
    ampel subset kit.lib --cell sky130_fd_io__top_xres4v2 -o xres.lib
    ampel merge build/cells/tt_tt_025C_1v80_3v30/*.lib -o pads.lib

``make sample`` writes each pad's cell to ``build/cells/CORNER/CELL.lib`` and
merges the corner's cells with ``ampel merge`` into
``build/lib/CORNER/ampel_pads_CORNER.lib``, which signoff reads.

Round trip
----------

``make roundtrip`` runs ``ampel roundtrip`` and then liberty-parser on every
copy it wrote. For each Liberty file under the kit's
``libs.ref/sky130_fd_io/lib`` (627 files, read in place), the round trip
reads the file, writes it to ``build/roundtrip/``, reads the copy back and
requires equal trees. It then runs OpenSTA's ``report_lib_cell`` on every
cell of the kit's file and of the copy, drops the line that names the file,
and requires equal text. For the 19 files that hold
``sky130_fd_io__top_xres4v2``, it also requires equal ``report_checks``
text for the one-pad netlist in ``tests/cases/``. liberty-parser must then
agree with AMPEL's reader on every copy's groups, attribute names and table
values.

40 kit files cannot be read by any of the three readers: the
``sky130_fd_io__top_sio_macro`` and ``sky130_fd_io__top_pwrdetv2`` files
carry stray comment lines after their licence, where OpenSTA reports a
syntax error at line 18. They stand on ``signoff/pending`` as listed misses,
and the round trip reports them as such.

The proof is split for time: ``make test`` holds a round trip of the xres4v2
tt file with its peer check and the failure of one malformed file, and CI
runs ``make roundtrip`` over the whole set as a row of its own.

.. list-table:: Round-trip figures, CI run 4 (fresh clone of commit a7d97d4, 8 cores)
   :header-rows: 1

   * - figure
     - value
   * - files read
     - 627
   * - files with equal trees, report_lib_cell and peer check
     - 587
   * - cells
     - 587
   * - files with report_checks
     - 19
   * - listed misses (unreadable kit files)
     - 40
   * - ``make roundtrip`` wall time, 8 cores
     - 23 s
   * - ``make roundtrip`` wall time, 2 cores (``taskset -c 0,1`` in the same clone)
     - 68 s
