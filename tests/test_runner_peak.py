"""ngspice's own peak memory, not the forking process's"""

import subprocess
import sys

from ampel.bench.runner import resident_peak_kb, wait_with_peak


def report(step):
    print(f"runner peak: {step}")


def test_peak_is_the_childs_own():
    report("a child that holds 200 MB reads about 200 MB, while this test holds 300 MB more")
    ballast = bytearray(300 * 1024 * 1024)
    ballast[::4096] = b"\x01" * len(ballast[::4096])
    child = subprocess.Popen([sys.executable, "-c",
                              "import time; b = bytearray(200 * 1024 * 1024); b[::4096] = b'\\x01' * len(b[::4096]); "
                              "time.sleep(1.0)"])
    status, usage, peak_kb = wait_with_peak(child.pid, poll_s=0.05)
    assert status == 0 and len(ballast) > 0
    assert 200 * 1024 <= peak_kb < 300 * 1024
    assert usage.ru_maxrss > 300 * 1024


def test_exited_process_reads_zero():
    report("a process that has ended has no VmHWM, and reads 0")
    child = subprocess.Popen(["true"])
    child.wait()
    assert resident_peak_kb(child.pid) == 0
