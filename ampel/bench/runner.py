"""Deck runner and raw cache"""

from __future__ import annotations

import csv
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from tqdm import tqdm

from ampel.bench.render import MAX_TIME_POINTS, Deck

BUILD = Path("build")


class DeckError(RuntimeError):
    pass


@dataclass
class Result:
    deck: Deck
    key: str
    values: list[dict[str, float]]
    cached: bool
    error: str = ""             # why the deck failed, where run_all kept going (values then empty)


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise DeckError("ngspice is not on PATH")
    output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    found = re.search(r"ngspice-\S+", output)
    if not found:
        raise DeckError(f"ngspice -v printed no version: {output[:200]!r}")
    return found.group(0)


def deck_key(deck: Deck) -> str:
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    for path in deck.includes:
        digest.update(Path(path).read_bytes())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ngspice output
_POINT = re.compile(r"^ampel point (\d+)\s*$")
_VALUE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)
_INSTANCE = re.compile(r"^\s*([a-z]\.x\S+)\s", re.I | re.M)


def parse_output(deck: Deck, path: Path, output: str, messages: str = "") -> list[dict[str, float]]:
    """Values each point printed; a missing or garbled value fails the deck."""
    values: list[dict[str, float]] = [dict() for _ in deck.points]
    current = None
    for line in output.splitlines():
        marker = _POINT.match(line)
        if marker:
            current = int(marker.group(1))
            if current >= len(values):
                raise DeckError(f"{path}: point {current} printed, deck has {len(values)}")
            continue
        found = _VALUE.match(line)
        if found and current is not None:
            name, text = found.group(1).lower(), found.group(2)
            try:
                number = float(text)
            except ValueError:
                number = math.nan
            if not math.isfinite(number):
                raise DeckError(f"{path}: point {current}: {name} = {text!r} is not a number")
            values[current][name] = number
    errors = ngspice_errors(messages or output)
    for index, (names, found) in enumerate(zip(deck.expected, values)):
        missing = [name for name in names if name not in found]
        if missing:
            message = "; ".join(errors[:6]) or "no message"
            raise DeckError(f"{path}: point {index} has no value for {', '.join(missing[:8])}: ngspice: {message}")
        # a point may run one transient, or one per edge (suffixes _r and _f)
        suffixes = ("_r", "_f") if deck.points[index].get("split") else ("",)
        for suffix in suffixes:
            if found.get(f"points{suffix}", 0) >= MAX_TIME_POINTS:
                raise DeckError(f"{path}: point {index} stopped at the limit of {MAX_TIME_POINTS} time points")
            end = deck.points[index].get("tstop_ns") if index < len(deck.points) else None
            if end is not None and found.get(f"tlast{suffix}", 0.0) < end * 1e-9 * (1 - 1e-9):
                message = "; ".join(errors[:6]) or "no message"
                raise DeckError(f"{path}: point {index} stopped at {found.get(f'tlast{suffix}', 0.0):.6g} s of "
                                f"{end:g} ns after {found.get(f'retries{suffix}', 0):g} retries: ngspice: {message}")
    return values


SEVERE = re.compile(r"timestep too small|aborted|singular matrix|no convergence|stepping failed|error on line|"
                    r"could not find|unknown subckt|too few nodes|interrupted", re.I)
NOTED = re.compile(r"^error|failed|condition met", re.I)


def ngspice_errors(messages: str) -> list[str]:
    """ngspice's own error lines, the ones that stop a run ahead of a measure that then fails."""
    lines = [line.strip() for line in messages.splitlines() if line.strip()]
    severe = [line for line in lines if SEVERE.search(line)]
    noted = [line for line in lines if NOTED.search(line) and line not in severe]
    return list(dict.fromkeys(severe + noted))


def _failed_instance(output: str) -> str | None:
    if "could not find a valid modelname" in output or "unknown subckt" in output.lower():
        found = _INSTANCE.search(output)
        return found.group(1) if found else "an unnamed instance"
    return None


def run_deck(deck: Deck, key: str, folder: Path) -> tuple[list[dict[str, float]], dict]:
    """Run one deck in its worker's folder; its values and the process's CPU time and peak memory."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{deck.kind}_{key[:12]}.sp"
    path.write_text(deck.text)
    log = folder / f"{deck.kind}_{key[:12]}.log"
    errors = folder / f"{deck.kind}_{key[:12]}.err"

    # stdout and stderr go to separate files, because ngspice's warnings on stderr
    # can land inside a printed value line when both share one file
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err,
                                   stdin=subprocess.DEVNULL)
        status, usage, peak_kb = wait_with_peak(process.pid)
    returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text()
    messages = errors.read_text() + output
    instance = _failed_instance(messages)
    if instance:
        raise DeckError(f"{path}: instance {instance} fails in ngspice and no mend rule covers it")
    if returncode != 0:
        tail = " | ".join(ngspice_errors(messages)[:4] or messages.strip().splitlines()[-4:])
        raise DeckError(f"{path}: ngspice exited with {returncode}: {tail}")
    values = parse_output(deck, path, output, messages)
    return values, dict(cpu_s=usage.ru_utime + usage.ru_stime, peak_mb=peak_kb / 1024)


# A child's ru_maxrss starts from the forking process's resident set (a 1.5 GB
# Python parent gave 1513 MB for `true`), so the peak is ngspice's own VmHWM,
# read from /proc while it runs.
PEAK_POLL_S = 0.2


def resident_peak_kb(pid: int) -> int:
    """VmHWM of a running process in kB, 0 once it has exited."""
    try:
        text = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return 0
    found = re.search(r"^VmHWM:\s+(\d+) kB", text, re.M)
    return int(found.group(1)) if found else 0


def wait_with_peak(pid: int, poll_s: float = PEAK_POLL_S) -> tuple[int, "os.struct_rusage", int]:
    """Wait for a child; its wait status, its resource usage and its own peak resident set in kB."""
    peak = 0
    while True:
        done, status, usage = os.wait4(pid, os.WNOHANG)
        if done:
            return status, usage, peak
        peak = max(peak, resident_peak_kb(pid))
        time.sleep(poll_s)


# cache
def cache_read(key: str, cache: Path) -> list[dict[str, float]] | None:
    path = cache / key / "raw.csv"
    if not path.exists():
        return None
    rows: dict[int, dict[str, float]] = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.setdefault(int(row["point"]), {})[row["name"]] = float(row["value"])
    return [rows[index] for index in sorted(rows)]


def cache_write(key: str, cache: Path, deck: Deck, values: list[dict[str, float]], usage: dict):
    folder = cache / key
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck.text)
    (folder / "usage.json").write_text(json.dumps(usage))
    temporary = folder / "raw.csv.part"
    with open(temporary, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "name", "value"])
        for index, point in enumerate(values):
            for name, value in point.items():
                writer.writerow([index, name, repr(value)])
    temporary.replace(folder / "raw.csv")


_jobs = 0


def use_jobs(jobs: int):
    """At most this many ngspice processes at once; 0 means one per core."""
    global _jobs
    if jobs < 0:
        raise ValueError(f"--jobs {jobs}: give a count of processes, or 0 for one per core")
    _jobs = jobs


def workers(peak_memory_mb: float) -> int:
    cores = len(os.sched_getaffinity(0))
    if _jobs:
        cores = min(cores, _jobs)
    if peak_memory_mb <= 0:
        return cores
    available = 0
    with open("/proc/meminfo") as handle:
        for line in handle:
            if line.startswith("MemAvailable:"):
                available = int(line.split()[1]) / 1024
    return max(1, min(cores, int(available // peak_memory_mb)))


def run_all(decks: list[Deck], peak_memory_mb: float = 0, build: Path = BUILD, label: str = "decks",
            keep_going: bool = False) -> list[Result]:
    """Run what the cache lacks; a failed deck raises after the others finish.

    With `keep_going` a failed deck is returned with its error and no values
    instead, for a caller that leaves out what the deck measures.
    """
    cache = build / "cache"
    keys = [deck_key(deck) for deck in decks]
    results: dict[int, Result] = {}
    todo = []
    for index, (deck, key) in enumerate(zip(decks, keys)):
        values = cache_read(key, cache)
        if values is not None and len(values) == len(deck.points):
            results[index] = Result(deck, key, values, True)
        else:
            todo.append(index)

    failures = []
    count = workers(peak_memory_mb)
    slots = list(range(count))
    with ThreadPoolExecutor(max_workers=count) as pool, tqdm(total=len(todo), desc=label, unit="deck",
                                                             disable=not todo) as progress:
        def task(index):
            slot = slots.pop()
            try:
                return run_deck(decks[index], keys[index], build / "runs" / f"worker{slot}")
            finally:
                slots.append(slot)
        futures = {pool.submit(task, index): index for index in todo}
        for future in as_completed(futures):
            index = futures[future]
            progress.update(1)
            try:
                values, usage = future.result()
            except DeckError as error:
                failures.append(str(error))
                results[index] = Result(decks[index], keys[index], [], False, str(error))
                continue
            cache_write(keys[index], cache, decks[index], values, usage)
            results[index] = Result(decks[index], keys[index], values, False)
    if failures and not keep_going:
        raise DeckError("\n".join(failures))
    return [results[index] for index in range(len(decks))]
