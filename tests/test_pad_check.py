"""Pad file checks before any simulation"""

import re
from pathlib import Path

import pytest

from ampel.cli import main
from ampel.kit.corners import fd_io_spice
from ampel.kit.netlist import kit_ports
from ampel.kit.verilog import port_directions
from ampel.pad import PadError, check_ports, load_pad
from ampel.resources import data_folder, use_pads

CELL = "sky130_fd_io__top_xres4v2"
TEXT = (data_folder("pads") / f"{CELL}.toml").read_text()


def report(step):
    print(f"pad check: {step}")


def written(tmp_path, text: str) -> Path:
    folder = tmp_path / "pads"
    folder.mkdir(exist_ok=True)
    path = folder / f"{CELL}.toml"
    path.write_text(text)
    return path


def line_of(text: str, fragment: str) -> int:
    return next(number for number, line in enumerate(text.splitlines(), 1) if fragment in line)


def run_fails(tmp_path, capsys, pad: Path, *extra) -> str:
    """The characterise command on a broken pad file: exit 1, the message, and nothing written."""
    build = tmp_path / "build"
    code = main(["--build", str(build), "characterise", str(pad), "--sample", *extra])
    message = capsys.readouterr().err
    assert code == 1
    assert str(pad) in message
    for folder in ("cells", "results", "runs", "cache", "netlist"):
        assert not (build / folder).exists(), f"build/{folder} was written"
    return message


def test_pad_file_passes():
    report("the xres4v2 pad file against the kit netlist's ports and the kit Verilog's directions")
    pad = load_pad(CELL)
    check_ports(pad, kit_ports(CELL, fd_io_spice()), port_directions(CELL))


def test_pin_not_in_netlist(tmp_path, capsys):
    report("a pin the netlist lacks stops the run before any deck, naming file, key and line")
    text = TEXT.replace("[pins]\n", '[pins]\nBOGUS_H = { direction = "input", power = "VDDIO", ground = "VSSIO" }\n')
    pad = written(tmp_path, text.replace('order = ["ENABLE_VDDIO"', 'order = ["BOGUS_H", "ENABLE_VDDIO"')
                  .replace("[base]\n", "[base]\nBOGUS_H = 0\n"))
    message = run_fails(tmp_path, capsys, pad)
    assert f"{pad}:{line_of(pad.read_text(), 'BOGUS_H = {')}: pins.BOGUS_H: BOGUS_H is not a port" in message


def test_negative_settle_time(tmp_path, capsys):
    report("settle_ns = -5 fails at load, naming its line")
    pad = written(tmp_path, re.sub(r"^settle_ns = .*$", "settle_ns = -5", TEXT, flags=re.M))
    message = run_fails(tmp_path, capsys, pad)
    assert f"{pad}:{line_of(pad.read_text(), 'settle_ns = -5')}: settle_ns: -5 must be above zero" in message


def test_garbled_toml(tmp_path, capsys):
    report("a TOML syntax error names the file and its line")
    pad = written(tmp_path, TEXT.replace('cell = "sky130_fd_io__top_xres4v2"', 'cell = "sky130_fd_io__top_xres4v2'))
    message = run_fails(tmp_path, capsys, pad)
    assert "not valid TOML" in message and "line 2" in message


def test_wrong_direction(tmp_path):
    report("PULLUP_H written as an input where the kit's Verilog says inout")
    pad = written(tmp_path, TEXT.replace('PULLUP_H = { direction = "inout"', 'PULLUP_H = { direction = "input"'))
    with pytest.raises(PadError, match=rf"{re.escape(str(pad))}:\d+: pins.PULLUP_H: direction input where the "
                                       "kit's Verilog says inout"):
        check_ports(load_pad(pad), kit_ports(CELL, fd_io_spice()), port_directions(CELL))


@pytest.mark.parametrize("old, new, says", [
    ("settle_ns = 10000", "settle_nss = 1000000", "settle_nss: is not a pad file key"),
    ("window_ns = 40", "window_ns = 0", "input_power[0].window_ns: 0 must be above zero"),
    ("slews = [0.01, 0.26,", "slews = [-0.01, 0.26,", "at or below 0"),
    ("loads = [0.01, 0.0254583,", "loads = [0.0254583, 0.01,", "does not rise"),
    ("levels = { PAD = 0 }", "levels = { NOPIN = 0 }", "state[4].levels: names pin NOPIN"),
    ("PAD = 1\n", "PAD = 2\n", "not 0 or 1"),
    ('pin = "XRES_H_N"', 'pin = "PAD"', "arc[0].pin: PAD is not an output"),
    ("arcs = [0, 4]", "arcs = [0, 9]", "arc position 9"),
])
def test_values_out_of_range(tmp_path, old, new, says):
    report(f"{new.strip()!r} is refused: {says}")
    assert old in TEXT
    pad = written(tmp_path, TEXT.replace(old, new, 1))
    with pytest.raises(PadError) as caught:
        load_pad(pad)
    assert str(caught.value).startswith(f"{pad}:") and says in str(caught.value)


def test_pads_folder_option(tmp_path, capsys):
    report("--pads DIR reads the pad file from that folder")
    pad = written(tmp_path, TEXT.replace("settle_ns = 10000", "settle_ns = -1"))
    try:
        code = main(["--pads", str(pad.parent), "pad", CELL])
    finally:
        use_pads(None)
    assert code == 1 and str(pad) in capsys.readouterr().err


def test_unknown_corner_message(tmp_path, capsys):
    report("a wrong corner name is printed without quotes")
    code = main(["--build", str(tmp_path), "characterise", CELL, "--corner", "nokit"])
    assert code == 1
    assert capsys.readouterr().err.startswith("ampel characterise: unknown corner nokit; known corners:")


def test_sample_says_what_it_leaves_out(tmp_path):
    report("--sample lists the arcs and input pins it leaves out, in the results and the library's first lines")
    from ampel.characterise import sample_left_out
    from ampel.cli import omissions
    from ampel.liberty.tree import Group
    from ampel.liberty.writer import write_library
    whole = load_pad(CELL)
    left = sample_left_out(whole, whole.sampled())
    assert len(left) == len(whole.arcs) - 2 + len(whole.input_power) - 2
    assert {"kind": "input_power", "name": "ENABLE_H"} in left
    assert {"kind": "arc", "name": "INP_SEL_H to XRES_H_N when PAD & !FILT_IN_H"} in left
    assert sample_left_out(whole, whole) == []
    lines = omissions(dict(left_out=left, misses=[dict(kind="arc", name="X", reason="r")]))
    path = write_library(Group("library", ["demo"]), tmp_path / "demo.lib", ["Generated by test"] + lines)
    head = path.read_text().splitlines()[:3]
    assert head[1].startswith("/* CI sample only: left out 10 part(s)") and "ENABLE_H" in head[1]
    assert {"kind": "input_power", "name": "INP_SEL_H when !PAD & !FILT_IN_H"} in left
    assert head[2] == "/* Left out after a failed measurement: arc X */"


GPIO = "sky130_fd_io__top_gpiov2"


@pytest.mark.parametrize("cell, port", [(GPIO, "AMUXBUS_B"), (CELL, "PAD_A_ESD_H")])
def test_kit_port_missing_from_pad_file(tmp_path, capsys, cell, port):
    report(f"{cell}: {port} taken out of open, `ampel pad` fails naming file, line and key")
    text = (data_folder("pads") / f"{cell}.toml").read_text()
    assert f'"{port}", ' in text or f', "{port}"' in text
    folder = tmp_path / "pads"
    folder.mkdir()
    pad = folder / f"{cell}.toml"
    pad.write_text(text.replace(f'"{port}", ', "").replace(f', "{port}"', ""))
    try:
        code = main(["--pads", str(folder), "pad", cell])
    finally:
        use_pads(None)
    message = capsys.readouterr().err
    assert code == 1
    assert (f"{pad}:{line_of(pad.read_text(), 'open = [')}: open: port {port} (inout) of {cell} in the kit's "
            f"Verilog is neither a pin, a supply nor open") in message


def test_every_kit_port_accounted_for(capsys):
    report("both pad files account for every port of the kit's Verilog module, DM bit by bit")
    for cell in (CELL, GPIO):
        assert main(["pad", cell]) == 0
        assert "account for every port of the kit netlist and the kit Verilog" in capsys.readouterr().out


def test_port_the_kit_lacks(tmp_path):
    report("an open port that the kit's Verilog does not have is refused")
    ports = kit_ports(CELL, fd_io_spice()) + ["AMUXBUS_C"]
    pad = written(tmp_path, TEXT.replace('open = ["AMUXBUS_A"', 'open = ["AMUXBUS_C", "AMUXBUS_A"'))
    with pytest.raises(PadError, match=rf"{re.escape(str(pad))}:\d+: open: AMUXBUS_C is not a port of {CELL} in "
                                       "the kit's Verilog"):
        check_ports(load_pad(pad), ports, port_directions(CELL))


def test_pad_without_pad_file(capsys):
    report("a pad name with no pad file names the pad and the pad files there are, not a path")
    assert main(["pad", "sky130_fd_io__top_nopad"]) == 1
    message = capsys.readouterr().err
    assert message.startswith("ampel pad: pad sky130_fd_io__top_nopad has no pad file: ampel's own pad files are ")
    assert f"{CELL}" in message and GPIO in message and "/" not in message.split("--pads FOLDER")[0]


@pytest.mark.parametrize("first, second, overlap", [
    ("{ PAD = 1 }", "{ PAD = 0 }", False),
    ("{ PAD = 0 }", "{ PAD = 1, ENABLE_H = 0 }", False),
    ("{ PAD = 1 }", "{ ENABLE_H = 0 }", True),
    ("{ ENABLE_H = 0 }", "{ PAD = 1 }", True),
    ("{}", "{ PAD = 1 }", True),
])
def test_input_power_entries_of_one_pin_must_be_disjoint(tmp_path, first, second, overlap):
    report(f"two FILT_IN_H input power entries with levels {first} and {second}: "
           f"{'refused' if overlap else 'accepted'}")
    extra = "".join(f'\n[[input_power]]\npin = "FILT_IN_H"\nlevels = {levels}\nslews = [0.01, 1.5]\nwindow_ns = 40\n'
                    for levels in (first, second))
    pad = written(tmp_path, TEXT + extra)
    if overlap:
        with pytest.raises(PadError, match="FILT_IN_H's entry overlaps entry"):
            load_pad(pad)
    else:
        assert [entry.levels for entry in load_pad(pad).input_power if entry.pin == "FILT_IN_H"] != []
