"""Round trip of the kit's sky130_fd_io Liberty files"""

from __future__ import annotations

import os
import subprocess
import sys
import time
from fnmatch import fnmatch
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ampel.kit.corners import kit_path
from ampel.liberty.reader import LibertyError, read_library
from ampel.liberty.tree import difference
from ampel.liberty.writer import write_library

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases"

REPORT_LIB_CELL = """read_liberty $::env(AMPEL_LIB)
foreach cell [get_lib_cells */*] {
  report_lib_cell [get_full_name $cell] >> $::env(AMPEL_OUT)
}
"""

REPORT_CHECKS = """read_liberty $::env(AMPEL_LIB)
read_verilog $::env(AMPEL_NETLIST)
link_design one_pad
read_sdc $::env(AMPEL_SDC)
report_checks -path_delay min_max -fields {slew cap input_pins} -digits 4 > $::env(AMPEL_OUT)
"""


def kit_files(kit: str = "sky130A") -> list[Path]:
    folder = kit_path(kit) / "libs.ref" / "sky130_fd_io" / "lib"
    files = sorted(folder.glob("*.lib"))
    if not files:
        raise FileNotFoundError(f"no Liberty file under {folder}")
    return files


def _sta(script: str, library: Path, work: Path, **extra) -> str:
    """Run one OpenSTA script on a library; the report text with the library's path taken out."""
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)
    out = work / "report.txt"
    out.unlink(missing_ok=True)
    (work / "run.tcl").write_text(script + "exit\n")
    environment = dict(os.environ, AMPEL_LIB=str(library.resolve()), AMPEL_OUT=str(out), **extra)
    completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(work / "run.tcl")], cwd=work,
                               env=environment, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if completed.returncode != 0 or not out.exists():
        raise RuntimeError(f"sta on {library} failed: {(completed.stdout + completed.stderr)[-400:]}")
    return "\n".join(line for line in out.read_text().splitlines() if str(library.resolve()) not in line)


def round_trip(source: Path, output: Path) -> dict:
    """Read, write, read back and compare; then report_lib_cell on both files."""
    start = time.perf_counter()
    result = dict(file=source.name, cells=0, error=None)
    try:
        tree = read_library(source)
        write_library(tree, output, f"Round trip of {source.name} by `ampel roundtrip`")
        again = read_library(output)
    except (LibertyError, OSError) as error:
        result["error"] = f"read or write: {error}"
        return result
    result["cells"] = sum(1 for group in tree.body if getattr(group, "kind", None) == "cell")
    found = difference(tree, again)
    if found:
        result["error"] = f"trees differ at {found}"
        return result

    # OpenSTA's report of every cell
    work = output.parent / "sta" / output.stem
    try:
        original = _sta(REPORT_LIB_CELL, source, work / "kit")
        copied = _sta(REPORT_LIB_CELL, output, work / "copy")
    except RuntimeError as error:
        result["error"] = str(error)
        return result
    if original != copied:
        first = next(i for i, (a, b) in enumerate(zip(original.splitlines() + [""], copied.splitlines() + [""])) if a != b)
        result["error"] = f"report_lib_cell differs at line {first + 1}"
        return result
    if not original.strip():
        result["error"] = "report_lib_cell printed nothing"
        return result

    # report_checks of the one-pad netlist where the file holds its cell
    if any(group.args and group.args[0].strip('"') == "sky130_fd_io__top_xres4v2" for group in tree.body
           if getattr(group, "kind", None) == "cell"):
        extra = dict(AMPEL_NETLIST=str(CASES / "one_pad.v"), AMPEL_SDC=str(CASES / "one_pad.sdc"))
        try:
            checks = [_sta(REPORT_CHECKS, library, work / name, **extra)
                      for library, name in ((source, "checks_kit"), (output, "checks_copy"))]
        except RuntimeError as error:
            result["error"] = str(error)
            return result
        if checks[0] != checks[1] or "slack" not in checks[0]:
            result["error"] = "report_checks differs or reports no path"
            return result
        result["report_checks"] = True
    result["seconds"] = time.perf_counter() - start
    return result


def _job(arguments):
    return round_trip(*arguments)


def listed_misses(pending: Path) -> list[str]:
    """File patterns that signoff/pending lists as round-trip misses."""
    from ampel.pending import rows
    return [key.split("/", 1)[1] for key, reason in rows(pending.read_text())
            if key.startswith("ampel:round-trip/") and reason.startswith("miss:")]


def main(args) -> int:
    files = kit_files(args.kit)
    listed = listed_misses(args.pending)
    if args.limit:
        files = files[:args.limit]
    output = args.build / "roundtrip"
    jobs = args.jobs or len(os.sched_getaffinity(0))
    start = time.perf_counter()
    failures, misses, cells, checks = [], [], 0, 0
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for count, result in enumerate(pool.map(_job, [(f, output / f.name) for f in files], chunksize=4), 1):
            cells += result["cells"]
            checks += bool(result.get("report_checks"))
            if result["error"] and any(fnmatch(result["file"], pattern) for pattern in listed):
                misses.append(result)
                print(f"listed miss {result['file']}: {result['error']}")
            elif result["error"]:
                failures.append(result)
                print(f"FAIL {result['file']}: {result['error']}")
            if count % 50 == 0 or count == len(files):
                print(f"round trip: {count} of {len(files)} files", flush=True)
    seconds = time.perf_counter() - start
    print(f"round trip: {len(files)} files, {cells} cells, report_checks on {checks} files, "
          f"{seconds:.0f} s on {jobs} processes; {len(misses)} listed misses on signoff/pending")
    print(f"round trip: {len(files) - len(failures) - len(misses)} passed, {len(failures)} failed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(None))
