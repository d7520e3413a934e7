"""A user's padded netlist against written libraries, in Yosys and OpenSTA"""

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent))

from padded_netlist import NETLIST, PaddedError, check, main, run_sta, run_yosys  # noqa: E402
from written_pads import CORNER, GPIO, OVTV2, XRES, ovtv2_pad, results, write_pads  # noqa: E402

from ampel.kit.header import kit_header  # noqa: E402
from ampel.liberty.library import build_library  # noqa: E402
from ampel.liberty.reader import read_library  # noqa: E402
from ampel.liberty.tree import unquote  # noqa: E402
from ampel.liberty.writer import format_group, write_library  # noqa: E402
from ampel.pad import load_pad  # noqa: E402


def report(step):
    print(f"padded netlist: {step}")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return write_pads(tmp_path_factory.mktemp("padded") / "pads.lib")


def changed(written: Path, path: Path, change) -> Path:
    library = read_library(written)
    change(library)
    path.write_text(format_group(library))
    return path


def test_case_is_written_for_the_kit():
    report("the case connects DM as 3'b110 and every signal port of both pads")
    text = NETLIST.read_text()
    assert ".DM(3'b110)" in text
    for name in ("AMUXBUS_A", "AMUXBUS_B", "PAD_A_NOESD_H", "PAD_A_ESD_0_H", "PAD_A_ESD_1_H", "PAD_A_ESD_H",
                 "TIE_WEAK_HI_H", "VDDIO", "VSSIO"):
        assert f".{name}(" in text, name


def test_written_library_links(written):
    report("Yosys reads the case and OpenSTA links it, reports checks and power, with no warning")
    total = check([written])
    assert total.startswith("Total") and float(total.split()[4]) > 0
    assert main([str(written)]) == 0


def test_yosys_sees_the_kit_ports(written, tmp_path):
    report("Yosys gives the written gpiov2 `input [2:0] DM` and the ovtv2 cell its two-bit buses")
    pads = [(results(GPIO), load_pad(GPIO)), (dict(results(GPIO), cell=OVTV2), ovtv2_pad())]
    library = write_library(build_library("ovtv2", kit_header(CORNER), pads), tmp_path / "ovtv2.lib")
    dump = tmp_path / "blackboxes.v"
    subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {library}; write_verilog -blackboxes {dump}"],
                   check=True, capture_output=True, text=True)
    text = dump.read_text()
    assert "input [2:0] DM;" in text and "input [1:0] SLEW_CTL;" in text and "input [1:0] IB_MODE_SEL;" in text
    assert "inout AMUXBUS_A;" in text


def test_bit_pins_fail_in_yosys(written, tmp_path):
    report("DM written as three pins, not a bus: Yosys stops on the case, naming DM")

    def flatten(library):
        cell = next(group for group in library.groups("cell") if unquote(group.args[0]) == GPIO)
        bus = cell.group("bus", "DM")
        at = cell.body.index(bus)
        cell.body[at:at + 1] = bus.groups("pin")

    path = changed(written, tmp_path / "bits.lib", flatten)
    with pytest.raises(PaddedError, match="port named 'DM'"):
        run_yosys([path])
    assert main([str(path)]) == 1


def test_missing_port_warns_in_opensta(written, tmp_path):
    report("AMUXBUS_A left out of gpiov2: OpenSTA's warning fails the run")

    def drop(library):
        cell = next(group for group in library.groups("cell") if unquote(group.args[0]) == GPIO)
        cell.body.remove(cell.group("pin", "AMUXBUS_A"))

    path = changed(written, tmp_path / "no_amux.lib", drop)
    with pytest.raises(PaddedError, match="AMUXBUS_A not found"):
        run_sta([path])


def test_missing_cell_fails(written, tmp_path):
    report("a library with the reset pad alone: both tools fail")
    path = write_pads(tmp_path / "xres_only.lib", [XRES])
    with pytest.raises(PaddedError):
        run_yosys([path])
    with pytest.raises(PaddedError):
        run_sta([path])


def test_missing_tool_or_library_fails(written, tmp_path):
    report("a tool not on PATH and a library that does not exist fail, never skip")
    with pytest.raises(PaddedError, match="not on PATH"):
        run_sta([written], sta="nosta")
    with pytest.raises(PaddedError, match="not on PATH"):
        run_yosys([written], yosys="noyosys")
    with pytest.raises(PaddedError, match="does not exist"):
        run_sta([tmp_path / "none.lib"])
    assert main([]) == 2


def test_silent_sta_fails(written, tmp_path):
    report("an OpenSTA that prints nothing fails on the missing reports")
    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(0o755)
    with pytest.raises(PaddedError, match="report_checks"):
        run_sta([written], sta=str(fake))


# the gpio_ovtv2 case, with its two-bit buses tied as the kit's Verilog writes them
OVTV2_NETLIST = NETLIST.with_name("padded_ovtv2.v")


@pytest.fixture(scope="module")
def ovtv2_library(tmp_path_factory):
    pads = [(dict(results(GPIO), cell=OVTV2), ovtv2_pad())]
    return write_library(build_library("ovtv2", kit_header(CORNER), pads),
                         tmp_path_factory.mktemp("ovtv2") / "ovtv2.lib")


def test_ovtv2_case_links(ovtv2_library):
    report("the gpio_ovtv2 case with .SLEW_CTL(2'b00), .IB_MODE_SEL(2'b00) and VINREF links with no warning")
    text = OVTV2_NETLIST.read_text()
    assert ".SLEW_CTL(2'b00)" in text and ".IB_MODE_SEL(2'b00)" in text and ".VINREF(" in text
    total = check([ovtv2_library], OVTV2_NETLIST)
    assert float(total.split()[4]) > 0
    assert main(["--netlist", str(OVTV2_NETLIST), str(ovtv2_library)]) == 0


def test_ovtv2_case_against_the_wrong_library_fails(written):
    report("the gpio_ovtv2 case against the gpiov2 and xres4v2 library fails: no such cell")
    assert main(["--netlist", str(OVTV2_NETLIST), str(written)]) == 1


def test_netlist_without_constraints_fails(ovtv2_library, tmp_path):
    report("a netlist with no .sdc beside it fails, naming the file; a bare --netlist is a usage error")
    copy = tmp_path / "alone.v"
    copy.write_text(OVTV2_NETLIST.read_text())
    with pytest.raises(PaddedError, match="alone.sdc does not exist"):
        run_sta([ovtv2_library], copy)
    assert main(["--netlist"]) == 2 and main(["--netlist", str(copy)]) == 2
