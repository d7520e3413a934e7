"""Kit-style padded netlist against written libraries"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "tests" / "cases" / "padded_top.v"
STA_SCRIPT = ROOT / "sta" / "padded_top.tcl"
YOSYS_SCRIPT = ROOT / "synth" / "padded_top.tcl"
COMPLAINT = re.compile(r"warning|error|not found|unknown|syntax", re.I)
STA_MARKS = ("== report_checks", "== report_power", "== end")
TIME_OUT_S = 600


class PaddedError(RuntimeError):
    pass


def sdc_of(netlist: Path) -> Path:
    """The constraints beside a netlist: the same name with .sdc."""
    return Path(netlist).with_suffix(".sdc")


def _run(command: list[str], libraries: list[Path], netlist: Path) -> str:
    if shutil.which(command[0]) is None:
        raise PaddedError(f"{command[0]} is not on PATH")
    for path in [*libraries, netlist, sdc_of(netlist)]:
        if not Path(path).is_file():
            raise PaddedError(f"{path} does not exist")
    environment = dict(os.environ, AMPEL_LIBERTY=" ".join(str(Path(p).resolve()) for p in libraries),
                       AMPEL_NETLIST=str(Path(netlist).resolve()), AMPEL_SDC=str(sdc_of(netlist).resolve()))
    try:
        done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=TIME_OUT_S)
    except subprocess.TimeoutExpired:
        raise PaddedError(f"{command[0]} did not end within {TIME_OUT_S} s") from None
    output = done.stdout + done.stderr
    complaints = [line for line in output.splitlines() if COMPLAINT.search(line)]
    if complaints:
        raise PaddedError(f"{command[0]} says: {complaints[0].strip()}"
                          + (f" (and {len(complaints) - 1} more lines)" if len(complaints) > 1 else ""))
    if done.returncode != 0:
        raise PaddedError(f"{command[0]} exited {done.returncode}: {output.strip()[-300:]}")
    return output


def run_yosys(libraries: list[Path], netlist: Path = NETLIST, yosys: str = "yosys") -> str:
    output = _run([yosys, "-q", "-c", str(YOSYS_SCRIPT)], libraries, netlist)
    if "== end" not in output:
        raise PaddedError("Yosys stopped before the end of its script")
    return output


def run_sta(libraries: list[Path], netlist: Path = NETLIST, sta: str = "sta") -> str:
    output = _run([sta, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], libraries, netlist)
    missing = [mark for mark in STA_MARKS if mark not in output]
    if missing:
        raise PaddedError(f"OpenSTA stopped before {missing[0]!r}")
    power = output.split("== report_power", 1)[1]
    if not re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+\S+", power, re.M):
        raise PaddedError("report_power printed no Total line")
    return output


def check(libraries: list[Path], netlist: Path = NETLIST) -> str:
    """Yosys then OpenSTA on the netlist; the last lines of the power report."""
    names = ", ".join(Path(p).name for p in libraries)
    print(f"padded netlist: Yosys reads {Path(netlist).name} against {names}")
    run_yosys(libraries, netlist)
    print(f"padded netlist: OpenSTA links {Path(netlist).name}, report_checks and report_power, no warning")
    output = run_sta(libraries, netlist)
    total = next(line for line in output.split("== report_power", 1)[1].splitlines() if line.startswith("Total"))
    return total


def main(argv: list[str]) -> int:
    netlist = NETLIST
    if argv[:1] == ["--netlist"] and len(argv) > 1:
        netlist, argv = Path(argv[1]), argv[2:]
    if not argv or argv[0].startswith("-"):
        print("usage: padded_netlist.py [--netlist FILE.v] LIBRARY...", file=sys.stderr)
        return 2
    try:
        total = check([Path(arg) for arg in argv], netlist)
    except PaddedError as error:
        print(f"FAIL padded netlist: {error}")
        return 1
    print(f"PASS padded netlist: {total.split()[4]} W in total")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
