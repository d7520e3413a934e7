"""Kit corner tests"""

from pathlib import Path

import pytest

from ampel.kit.corners import (CORNERS, corner, fd_io_liberty, fd_io_spice, kit_path, library_section, model_section,
                               models_lib, pdk_root, temperature_note)


def report(step):
    print(f"corners: {step}")


def test_corner_table():
    report("corner table")
    assert list(CORNERS) == ["tt_tt_025C_1v80_3v30", "ss_ss_100C_1v60_3v00", "ff_ff_n40C_1v95_5v50"]
    slow = corner("ss_ss_100C_1v60_3v00")
    assert (slow.section, slow.temperature, slow.vccd, slow.vddio) == ("ss", 100.0, 1.60, 3.00)
    fast = corner("ff_ff_n40C_1v95_5v50")
    assert (fast.section, fast.temperature, fast.vccd, fast.vddio) == ("ff", -40.0, 1.95, 5.50)


def test_supply_voltages():
    report("supply voltages of tt")
    assert corner("tt_tt_025C_1v80_3v30").supply_voltages() == {
        "VCCD": 1.80, "VCCHIB": 1.80,
        "VDDIO": 3.30, "VDDIO_Q": 3.30, "VDDA": 3.30, "VSWITCH": 3.30,
        "VSSD": 0.0, "VSSIO": 0.0, "VSSIO_Q": 0.0, "VSSA": 0.0, "VSS": 0.0,
    }


def test_unknown_corner():
    report("unknown corner")
    with pytest.raises(ValueError) as caught:
        corner("xx_xx_000C_0v00_0v00")
    assert str(caught.value).startswith("unknown corner xx_xx_000C_0v00_0v00;")
    assert "tt_tt_025C_1v80_3v30" in str(caught.value)


def test_unset_pdk_root(monkeypatch):
    report("PDK_ROOT unset names what to set")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FileNotFoundError, match="PDK_ROOT is not set"):
        kit_path()


def test_kit_files():
    report("kit files")
    assert models_lib().name == "sky130.lib.spice"
    assert fd_io_spice().name == "sky130_fd_io.spice"
    for name in CORNERS:
        assert fd_io_liberty("sky130_fd_io__top_gpiov2", name).is_file()


def test_model_sections():
    report("model sections")
    lines = {line.strip() for line in models_lib().read_text().splitlines()}
    for each in CORNERS.values():
        assert f".lib {each.section}" in lines


def test_missing_kit():
    report("missing kit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        kit_path("nokit")
    with pytest.raises(FileNotFoundError, match="nokit"):
        models_lib("nokit")


def test_missing_liberty():
    report("missing Liberty")
    with pytest.raises(FileNotFoundError, match="xx_xx_000C_0v00_0v00"):
        fd_io_liberty("sky130_fd_io__top_gpiov2", "xx_xx_000C_0v00_0v00")


def test_pdk_root(monkeypatch, tmp_path):
    report("PDK_ROOT")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert pdk_root() == tmp_path
    with pytest.raises(FileNotFoundError, match=str(tmp_path / "sky130A")):
        kit_path()


@pytest.mark.parametrize("temperature", [-40, 125, 25.0])
def test_temperature_inside(temperature):
    report(f"temperature {temperature} inside")
    assert temperature_note(temperature) is None


@pytest.mark.parametrize("temperature, shown", [(-40.5, "-40.5"), (125.5, "125.5")])
def test_temperature_outside(temperature, shown):
    report(f"temperature {shown} outside")
    assert temperature_note(temperature) == (
        f"Temperature {shown} C lies outside -40 C to 125 C, so the device models are extrapolated."
    )


def test_written_out_sections():
    report("each corner's section written out with absolute includes")
    for each in CORNERS.values():
        text = model_section(each.section)
        includes = [line.split('"')[1] for line in text.splitlines() if line.startswith(".include")]
        assert text.splitlines()[0] == f"* models: section {each.section} of {models_lib()}"
        assert f"parameters_fet_{each.section}.spice" in text
        assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
        assert not any(line.split()[0] in (".lib", ".endl") for line in text.splitlines() if line.split())


def test_section_of_a_small_library(tmp_path):
    report("small library: first and second section, relative include")
    (tmp_path / "part").mkdir()
    (tmp_path / "part" / "a.spice").write_text(".param a=1\n")
    library = tmp_path / "small.lib.spice"
    library.write_text(".lib one\n.param x=1\n.include part/a.spice\n.endl one\n.lib two\n.param x=2\n.endl two\n")
    one = library_section(library, "one").splitlines()
    assert one[1:] == [".param x=1", f'.include "{tmp_path / "part" / "a.spice"}"']
    assert library_section(library, "two").splitlines()[1:] == [".param x=2"]


def test_broken_sections_fail(tmp_path):
    report("missing section, missing .endl, missing include, nested .lib and kit nokit fail")
    library = tmp_path / "broken.lib.spice"
    library.write_text(".lib one\n.param x=1\n.endl one\n")
    with pytest.raises(ValueError, match="no section two"):
        library_section(library, "two")
    library.write_text(".lib one\n.param x=1\n")
    with pytest.raises(ValueError, match="no .endl"):
        library_section(library, "one")
    library.write_text(".lib one\n.include absent.spice\n.endl one\n")
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        library_section(library, "one")
    library.write_text(".lib one\n.lib broken.lib.spice two\n.endl one\n")
    with pytest.raises(ValueError, match="another section"):
        library_section(library, "one")
    with pytest.raises(FileNotFoundError, match="nokit"):
        model_section("tt", "nokit")
