"""The installed entry point from another folder"""

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "sky130_fd_io__top_xres4v2"
SAMPLE = ROOT / "lib" / "ampel_pads_sample_tt_tt_025C_1v80_3v30.lib"


def report(step):
    print(f"installed ampel: {step}")


def installed() -> str:
    command = shutil.which("ampel")
    assert command, "the installed `ampel` is not on PATH; run `make test`, which installs it"
    return command


def test_installed_data_is_current():
    report("the installed package carries this checkout's pad file")
    done = subprocess.run([installed(), "--help"], capture_output=True, text=True)
    assert done.returncode == 0
    probe = subprocess.run(["python3", "-c", "import ampel.resources as r; print(r.data_folder('pads'))"],
                           capture_output=True, text=True, cwd="/")
    folder = Path(probe.stdout.strip())
    assert folder != ROOT / "pads", "the probe imported the checkout, not the installed package"
    assert (folder / f"{CELL}.toml").read_text() == (ROOT / "pads" / f"{CELL}.toml").read_text()


def test_pad_check_from_another_folder(tmp_path):
    report("`ampel pad` checks the packaged pad file from an empty folder")
    done = subprocess.run([installed(), "pad", CELL], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert "account for every port of the kit netlist and the kit Verilog" in done.stdout
    assert list(tmp_path.iterdir()) == []


def test_subset_from_another_folder(tmp_path):
    report("`ampel subset` of the committed sample library from an empty folder")
    done = subprocess.run([installed(), "subset", str(SAMPLE), "--cell", CELL, "-o", "one.lib"],
                          capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert f'cell ("{CELL}")' in (tmp_path / "one.lib").read_text()
