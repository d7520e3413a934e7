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

Edits
-----

Each edit reads and writes whole files, and the written file's first line
names the command that made it. A failed edit writes nothing, and its message
starts with the file it read.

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
       number keeps at least the significant digits it had (7 or more)
   * - ``ampel edit IN.lib --set PATH=VALUE -o OUT.lib``
     - sets one simple attribute, adding it where it is absent; an attribute
       that Liberty does not define for that group is refused, with the
       nearest known names, unless ``--new`` is given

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
