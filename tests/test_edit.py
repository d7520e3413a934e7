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


def test_scale_keeps_significant_digits():
    report("scale keeps the digits of 187.2171400 and 187.2171402, alone and in a table row")
    library = pad_library("pads", ["sky130_fd_io__top_xres4v2", "sky130_fd_io__top_xres4v2_b"])
    first, second = library.groups("cell")
    first.set("cell_leakage_power", "187.2171400")
    second.set("cell_leakage_power", "187.2171402")
    power = second.group("pin", "XRES_H_N").group("internal_power").group("rise_power")
    power.complexes("values")[0].values[0] = quoted("187.2171400, 187.2171402, 0.0012345678")

    scaled = scale(library, "cell_leakage_power", 2)
    assert [cell.attribute("cell_leakage_power") for cell in scaled.groups("cell")] == ["374.43428", "374.4342804"]

    scaled = scale(library, "rise_power", 2)
    power = scaled.groups("cell")[1].group("pin", "XRES_H_N").group("internal_power").group("rise_power")
    rows = power.complexes("values")[0].values
    assert rows[0] == quoted("374.43428, 374.4342804, 0.0024691356")
    assert rows[1] == values_row(2 * value for value in ROWS[1])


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


def defined(library: Group, *defines) -> Group:
    """The library with define statements ahead of its header, as the kit writes them."""
    library.body[0:0] = [Complex("define", list(define)) for define in defines]
    return library


def defines_of(library: Group) -> list:
    return [statement.values for statement in library.complexes("define")]


def test_merge_keys_defines():
    report("merge pairs define statements by attribute and group, not by position")
    first = defined(pad_library("xres", ["sky130_fd_io__top_xres4v2"]),
                    ("three_state_pullup_res", "library", "string"), ("signal_voltage_type", "pin", "string"))
    second = defined(pad_library("vref", ["sky130_fd_io__top_gpiovrefv2"]),
                     ("driver_model", "library", "string"), ("signal_voltage_type", "pin", "string"),
                     ("ref_state", "pin", "string"))

    merged = merge(first, second, "pads")
    assert defines_of(merged) == [["three_state_pullup_res", "library", "string"],
                                  ["signal_voltage_type", "pin", "string"],
                                  ["driver_model", "library", "string"], ["ref_state", "pin", "string"]]
    assert cell_names(merged) == ["sky130_fd_io__top_xres4v2", "sky130_fd_io__top_gpiovrefv2"]
    places = [index for index, statement in enumerate(merged.body) if statement in merged.complexes("define")]
    assert places == [0, 1, 2, 3]


def test_merge_refuses_define_clash(tmp_path):
    report("merge refuses one define with two value types and names both")
    first = write_library(defined(pad_library("xres", ["sky130_fd_io__top_xres4v2"]),
                                  ("ref_state", "pin", "string")), tmp_path / "xres.lib")
    second = write_library(defined(pad_library("vref", ["sky130_fd_io__top_gpiovrefv2"]),
                                   ("ref_state", "pin", "float")), tmp_path / "vref.lib")
    output = tmp_path / "pads.lib"
    with pytest.raises(EditError) as caught:
        merge_files([first, second], output)
    message = str(caught.value)
    assert "ref_state, pin, string" in message and "ref_state, pin, float" in message
    assert "xres" in message and "vref" in message
    assert not output.exists()


def test_merge_still_refuses_header_difference(tmp_path):
    report("merge still refuses a header value that differs, with both values")
    first = write_library(pad_library("ns", ["sky130_fd_io__top_xres4v2"]), tmp_path / "ns.lib")
    second = pad_library("vref", ["sky130_fd_io__top_gpiovrefv2"])
    second.body.insert(3, Complex("voltage_map", [quoted("VCCD"), "1.80"]))
    second.set("time_unit", quoted("1ps"))
    output = tmp_path / "pads.lib"
    with pytest.raises(EditError, match=r'time_unit differs: "1ns" in ns against "1ps" in vref'):
        merge_files([first, write_library(second, tmp_path / "vref.lib")], output)
    assert not output.exists()


def test_merge_keeps_leading_comments(tmp_path):
    report("merged file carries each source's leading comment lines")
    sample = ("Generated by `ampel characterise sky130_fd_io__top_xres4v2 --corner tt_tt_025C_1v80_3v30 "
              "--sample`; left out: timing XRES_H_N from PAD")
    whole = "Generated by `ampel characterise sky130_fd_io__top_gpiov2 --corner tt_tt_025C_1v80_3v30`"
    first = write_library(pad_library("xres", ["sky130_fd_io__top_xres4v2"]), tmp_path / "xres.lib", sample)
    second = write_library(pad_library("gpio", ["sky130_fd_io__top_gpiov2"]), tmp_path / "gpio.lib", whole)

    merged = merge_files([first, second], tmp_path / "pads.lib")
    lines = merged.read_text().splitlines()
    assert lines[:3] == ["/* Merged by ampel from xres.lib, gpio.lib */", f"/* {sample} */", f"/* {whole} */"]
    assert lines[3].startswith("library (")

    again = merge_files([merged, write_library(pad_library("vref", ["sky130_fd_io__top_gpiovrefv2"]),
                                               tmp_path / "vref.lib", sample)], tmp_path / "more.lib")
    lines = again.read_text().splitlines()
    assert lines[:4] == ["/* Merged by ampel from pads.lib, vref.lib */",
                         "/* Merged by ampel from xres.lib, gpio.lib */", f"/* {sample} */", f"/* {whole} */"]
    assert len(cell_names(read_back(again))) == 3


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


def own_template(library: Group, cell: str, name: str):
    """Point the cell_rise table of the cell at a template of its own."""
    library.body.insert(7, template("lu_table_template", name))
    library.group("cell", cell).group("pin", "XRES_H_N").group("timing").group("cell_rise").args = [quoted(name)]


def test_subset_drops_unused_definitions():
    report("subset of a merged library drops the other cell's template and bus type")
    first = pad_library("xres", ["sky130_fd_io__top_xres4v2"])
    own_template(first, "sky130_fd_io__top_xres4v2", "delay_xres")
    second = pad_library("vref", ["sky130_fd_io__top_gpiovrefv2"])
    own_template(second, "sky130_fd_io__top_gpiovrefv2", "delay_vref")
    bus_type = Group("type", ["ref_sel_bus"])
    for name, value in (("base_type", "array"), ("data_type", "bit"), ("bit_width", "5"), ("bit_from", "4"),
                        ("bit_to", "0"), ("downto", "true")):
        bus_type.add(Attribute(name, value))
    second.body.insert(8, bus_type)
    bus = second.group("cell").add(Group("bus", ["REF_SEL"]))
    bus.add(Attribute("bus_type", "ref_sel_bus"))
    bus.add(Attribute("direction", "input"))
    merged = merge(first, second, "pads")

    def definitions(library):
        return [(group.kind, unquote(group.args[0])) for group in library.groups()
                if group.kind.endswith("_template") or group.kind == "type"]

    assert definitions(subset(merged, ["sky130_fd_io__top_xres4v2"])) == [
        ("lu_table_template", "delay_slew_load"), ("power_lut_template", "energy_slew_load"),
        ("lu_table_template", "delay_xres")]
    assert definitions(subset(merged, ["sky130_fd_io__top_gpiovrefv2"])) == [
        ("lu_table_template", "delay_slew_load"), ("power_lut_template", "energy_slew_load"),
        ("lu_table_template", "delay_vref"), ("type", "ref_sel_bus")]
    assert definitions(subset(merged, cell_names(merged))) == definitions(merged)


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


def test_edit_refuses_unknown_attribute(tmp_path):
    report("edit refuses a misspelt attribute, names the group and the nearest names")
    source = write_library(pad_library("pads", ["sky130_fd_io__top_xres4v2"]), tmp_path / "pads.lib")
    output = tmp_path / "edited.lib"
    path = "cell(sky130_fd_io__top_xres4v2)/pin(XRES_H_N)/max_capacitanse"
    with pytest.raises(EditError) as caught:
        edit_file(source, output, path, "2.5")
    message = str(caught.value)
    assert "max_capacitanse" in message and "pin(XRES_H_N)" in message and "pads.lib" in message
    assert "max_capacitance" in message
    assert not output.exists()

    with pytest.raises(EditError, match="is_pad"):
        edit(read_back(source), "cell(sky130_fd_io__top_xres4v2)/is_pda", "true")


def test_edit_new_attribute(tmp_path):
    report("edit with new=True adds an attribute that Liberty does not define")
    source = write_library(pad_library("pads", ["sky130_fd_io__top_xres4v2"]), tmp_path / "pads.lib")
    path = "cell(sky130_fd_io__top_xres4v2)/pin(XRES_H_N)/max_capacitanse"
    edited = read_back(edit_file(source, tmp_path / "edited.lib", path, "2.5", new=True))
    assert edited.group("cell").group("pin", "XRES_H_N").attribute("max_capacitanse") == "2.5"

    defined_here = defined(pad_library("pads", ["sky130_fd_io__top_xres4v2"]), ("ref_state", "pin", "string"))
    edited = edit(defined_here, "cell(sky130_fd_io__top_xres4v2)/pin(PAD)/ref_state", quoted("VDDIO"))
    assert edited.group("cell").group("pin", "PAD").attribute("ref_state") == quoted("VDDIO")


def test_edit_garbled_path(tmp_path):
    report("edit with a garbled path names it and writes nothing")
    source = write_library(pad_library("pads", ["sky130_fd_io__top_xres4v2"]), tmp_path / "pads.lib")
    output = tmp_path / "edited.lib"
    cell = "cell(sky130_fd_io__top_xres4v2"
    for path, named in ((f"{cell}/pin(XRES_H_N)/max_capacitance", cell),
                        (f"{cell})//max_capacitance", "empty step"),
                        (f"{cell})/pinn(XRES_H_N)/max_capacitance", "pinn(XRES_H_N)")):
        with pytest.raises(EditError) as caught:
            edit_file(source, output, path, "2.5", new=True)
        assert named in str(caught.value) and "pads.lib" in str(caught.value)
        assert not output.exists()


# files
def read_back(path) -> Group:
    from ampel.liberty.reader import read_library
    return read_library(path)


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
