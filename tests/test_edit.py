"""Liberty edit tests"""

import copy

import pytest

from ampel.liberty.edit import EditError, edit, edit_file, merge, merge_files, scale, scale_file, subset, subset_file
from ampel.liberty.tree import Attribute, Complex, Group, difference, number, quoted, unquote, values_row
from ampel.liberty.writer import write_library

INDEX = [0.01, 1.0, 25.0]
LOADS = [0.01, 0.1, 2.7]
ROWS = [[17.4, 17.3, 16.9], [17.1, 17.0, 16.6], [17.2, 17.1, 16.7]]


def report(step):
    print(f"edit: {step}")


def table(kind: str, template: str, rows) -> Group:
    group = Group(kind, [quoted(template)])
    group.add(Complex("index_1", [values_row(INDEX)]))
    group.add(Complex("index_2", [values_row(LOADS)]))
    group.add(Complex("values", [values_row(row) for row in rows]))
    return group


def pad_cell(name: str) -> Group:
    cell = Group("cell", [quoted(name)])
    cell.add(Attribute("area", "15000"))
    cell.add(Attribute("cell_leakage_power", "572868.6"))
    leakage = cell.add(Group("leakage_power", []))
    leakage.add(Attribute("related_pg_pin", "VDDIO"))
    leakage.add(Attribute("value", "0.1236111"))

    pad = cell.add(Group("pin", ["PAD"]))
    pad.add(Attribute("direction", "inout"))
    pad.add(Attribute("capacitance", "0.2387304"))

    output = cell.add(Group("pin", ["XRES_H_N"]))
    output.add(Attribute("direction", "output"))
    output.add(Attribute("max_capacitance", "2.72256"))
    power = output.add(Group("internal_power", []))
    power.add(Attribute("related_pin", quoted("PAD")))
    power.add(table("rise_power", "energy_slew_load", ROWS))
    power.add(table("fall_power", "energy_slew_load", [[v - 5 for v in row] for row in ROWS]))
    timing = output.add(Group("timing", []))
    timing.add(Attribute("related_pin", quoted("PAD")))
    timing.add(table("cell_rise", "delay_slew_load", [[v * 10 for v in row] for row in ROWS]))
    timing.add(table("rise_transition", "delay_slew_load", [[v / 10 for v in row] for row in ROWS]))
    return cell


def template(kind: str, name: str, index=INDEX) -> Group:
    group = Group(kind, [quoted(name)])
    group.add(Attribute("variable_1", "input_net_transition"))
    group.add(Complex("index_1", [values_row(index)]))
    return group


def pad_library(name: str, cells: list[str], time_unit: str = "1ns", load_unit: str = "pf") -> Group:
    library = Group("library", [quoted(name)])
    library.add(Attribute("delay_model", quoted("table_lookup")))
    library.add(Attribute("time_unit", quoted(time_unit)))
    library.add(Complex("capacitive_load_unit", ["1.000000", quoted(load_unit)]))
    library.add(Complex("voltage_map", [quoted("VDDIO"), "3.300000"]))
    conditions = library.add(Group("operating_conditions", [quoted("tt_025C")]))
    conditions.add(Attribute("temperature", "25.000000"))
    library.add(template("lu_table_template", "delay_slew_load"))
    library.add(template("power_lut_template", "energy_slew_load"))
    for cell in cells:
        library.add(pad_cell(cell))
    return library


def cell_names(library: Group) -> list[str]:
    return [unquote(cell.args[0]) for cell in library.groups("cell")]


def header(library: Group) -> list:
    return [statement for statement in library.body if not (isinstance(statement, Group) and statement.kind == "cell")]


def paired(original: Group, edited: Group, kind: str = "library"):
    """Leaf statements of two trees of the same shape, with the kind of group holding them."""
    assert (original.kind, original.args, len(original.body)) == (edited.kind, edited.args, len(edited.body))
    for left, right in zip(original.body, edited.body):
        assert type(left) is type(right)
        if isinstance(left, Group):
            yield from paired(left, right, left.kind)
        else:
            yield kind, left, right


def numbers(row: str) -> list[float]:
    return [float(item) for item in unquote(row).split(",")]


# scale
def test_scale_doubles_rise_power_only():
    report("scale rise_power by 2, every other statement as it was")
    library = pad_library("pads", ["sky130_fd_io__top_xres4v2", "sky130_fd_io__top_xres4v2_b"])
    before = copy.deepcopy(library)
    scaled = scale(library, "rise_power", 2)
    assert difference(library, before) is None

    tables = 0
    for kind, left, right in paired(library, scaled):
        if kind == "rise_power" and isinstance(left, Complex) and left.name == "values":
            tables += 1
            for old, new in zip(left.values, right.values):
                assert new == values_row(2 * value for value in numbers(old))
        else:
            assert left == right, f"{kind}: {left} became {right}"
    assert tables == 2


def test_scale_simple_values():
    report("scale cell_leakage_power and the value of leakage_power groups")
    library = pad_library("pads", ["sky130_fd_io__top_xres4v2"])
    scaled = scale(library, "cell_leakage_power", 0.5)
    assert scaled.group("cell").attribute("cell_leakage_power") == number(572868.6 * 0.5)
    scaled = scale(library, "leakage_power", 1e-3)
    assert scaled.group("cell").group("leakage_power").attribute("value") == number(0.1236111e-3)
    assert scaled.group("cell").attribute("cell_leakage_power") == "572868.6"


def test_scale_refuses_what_it_cannot_scale():
    report("scale of an index, a pin group, an unknown kind and a word")
    library = pad_library("pads", ["sky130_fd_io__top_xres4v2"])
    for kind in ("index_1", "pin", "rise_energy"):
        with pytest.raises(EditError, match=kind):
            scale(library, kind, 2)
    with pytest.raises(EditError, match="direction"):
        scale(library, "direction", 2)
    with pytest.raises(EditError, match="finite"):
        scale(library, "rise_power", float("nan"))


# merge
def test_merge_refuses_other_units():
    report("merge with another time_unit or capacitive_load_unit")
    first = pad_library("ns", ["sky130_fd_io__top_xres4v2"])
    with pytest.raises(EditError, match=r'time_unit differs: "1ns" in ns against "1ps" in ps'):
        merge(first, pad_library("ps", ["sky130_fd_io__top_gpiov2"], time_unit="1ps"), "both")
    with pytest.raises(EditError, match=r'capacitive_load_unit differs: .*"pf".*"ff"'):
        merge(first, pad_library("ff", ["sky130_fd_io__top_gpiov2"], load_unit="ff"), "both")


def test_merge_keeps_both_cells_in_order():
    report("merge of two compatible libraries, a template only the second has")
    first = pad_library("xres", ["sky130_fd_io__top_xres4v2"])
    second = pad_library("gpio", ["sky130_fd_io__top_gpiov2", "sky130_fd_io__top_gpio_ovtv2"])
    second.body.insert(7, template("power_lut_template", "energy_slew"))
    before = copy.deepcopy((first, second))

    merged = merge(first, second, "pads")
    assert merged.args == [quoted("pads")]
    assert cell_names(merged) == ["sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiov2",
                                  "sky130_fd_io__top_gpio_ovtv2"]
    assert [unquote(group.args[0]) for group in merged.groups("power_lut_template")] == ["energy_slew_load",
                                                                                         "energy_slew"]
    assert difference(merged.group("cell", "sky130_fd_io__top_gpiov2"), second.group("cell")) is None
    assert difference(first, before[0]) is None and difference(second, before[1]) is None


def test_merge_refuses_duplicates():
    report("merge with a cell or a template on both sides")
    first = pad_library("xres", ["sky130_fd_io__top_xres4v2"])
    with pytest.raises(EditError, match="cell sky130_fd_io__top_xres4v2 is in both"):
        merge(first, pad_library("again", ["sky130_fd_io__top_xres4v2"]), "pads")

    second = pad_library("gpio", ["sky130_fd_io__top_gpiov2"])
    second.body[5] = template("lu_table_template", "delay_slew_load", [0.01, 1.5])
    with pytest.raises(EditError, match="delay_slew_load"):
        merge(first, second, "pads")


# subset
def test_subset():
    report("subset keeps the header and the named cells in library order")
    names = ["sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiov2", "sky130_fd_io__top_gpio_ovtv2"]
    library = pad_library("pads", names)
    part = subset(library, [names[2], names[0]])
    assert cell_names(part) == [names[0], names[2]]
    assert part.args == library.args
    assert all(difference(a, b) is None for a, b in zip(header(part), header(library), strict=True))
    assert cell_names(library) == names
    with pytest.raises(EditError, match="sky130_fd_io__top_sio_macro"):
        subset(library, [names[0], "sky130_fd_io__top_sio_macro"])


# edit
def test_edit():
    report("edit an attribute that is there, one that is not, and a missing pin")
    library = pad_library("pads", ["sky130_fd_io__top_xres4v2"])
    path = "cell(sky130_fd_io__top_xres4v2)/pin(XRES_H_N)/max_capacitance"
    edited = edit(library, path, "1.5")
    assert edited.group("cell").group("pin", "XRES_H_N").attribute("max_capacitance") == "1.5"
    assert library.group("cell").group("pin", "XRES_H_N").attribute("max_capacitance") == "2.72256"

    edited = edit(library, "cell(sky130_fd_io__top_xres4v2)/pin(PAD)/max_capacitance", "25")
    pad = edited.group("cell").group("pin", "PAD")
    assert pad.body[-1] == Attribute("max_capacitance", "25")
    assert library.group("cell").group("pin", "PAD").attribute("max_capacitance") is None

    with pytest.raises(EditError, match=r"no pin\(PAD_A_ESD_0_H\)"):
        edit(library, "cell(sky130_fd_io__top_xres4v2)/pin(PAD_A_ESD_0_H)/max_capacitance", "1")
    with pytest.raises(EditError, match="complex"):
        edit(library, "capacitive_load_unit", "1")


# files
def test_files_round_trip(tmp_path):
    report("file wrappers write what the reader reads back")
    from ampel.liberty.reader import read_library
    first = write_library(pad_library("xres", ["sky130_fd_io__top_xres4v2"]), tmp_path / "xres.lib")
    second = write_library(pad_library("gpio", ["sky130_fd_io__top_gpiov2"]), tmp_path / "gpio.lib")

    merged = read_library(merge_files([first, second], tmp_path / "pads.lib"))
    assert merged.args == [quoted("pads")] and len(cell_names(merged)) == 2
    part = read_library(subset_file(tmp_path / "pads.lib", tmp_path / "gpio_only.lib", ["sky130_fd_io__top_gpiov2"]))
    assert cell_names(part) == ["sky130_fd_io__top_gpiov2"]
    scaled = read_library(scale_file(first, tmp_path / "scaled.lib", "cell_leakage_power", 2))
    assert scaled.group("cell").attribute("cell_leakage_power") == number(572868.6 * 2)
    edited = read_library(edit_file(first, tmp_path / "edited.lib", "time_unit", quoted("1ps")))
    assert edited.attribute("time_unit") == quoted("1ps")


def test_files_missing_or_garbled(tmp_path):
    report("file wrappers on a missing and a garbled library")
    from ampel.liberty.reader import LibertyError
    missing = tmp_path / "missing.lib"
    with pytest.raises(FileNotFoundError):
        scale_file(missing, tmp_path / "out.lib", "rise_power", 2)
    with pytest.raises(FileNotFoundError):
        merge_files([missing, missing], tmp_path / "out.lib")

    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library (pads) {\n  time_unit : "1ns"\n  cell (a) {\n')
    with pytest.raises(LibertyError):
        subset_file(garbled, tmp_path / "out.lib", ["a"])
    with pytest.raises(LibertyError):
        edit_file(garbled, tmp_path / "out.lib", "time_unit", quoted("1ps"))
    assert not (tmp_path / "out.lib").exists()
