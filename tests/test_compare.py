"""Kit comparison tests"""

import contextlib
import csv
import io
from pathlib import Path

import pytest

from ampel import cli
from ampel.compare import BOUND, median_error, same_function

CASES = Path(__file__).parent / "cases"
KIT = CASES / "compare_kit.lib"
CELL = "sky130_fd_io__top_xres4v2"
STEM = f"{CELL}_tt_tt_025C_1v80_3v30"


def report(step):
    print(f"compare: {step}")


def run(build: Path, library: Path, *options: str, cell: str = CELL) -> tuple[int, str, str]:
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = cli.main(["--build", str(build), "compare", "kit", str(library), "--cell", cell, *options])
    return status, out.getvalue(), err.getvalue()


def points(build: Path, cell: str = CELL) -> list[dict]:
    with (build / "compare" / f"{cell}_tt_tt_025C_1v80_3v30_points.csv").open() as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    build = tmp_path_factory.mktemp("compare")
    status, out, err = run(build, CASES / "compare_written.lib", "--kit", str(KIT))
    return build, status, out, err


def test_when_pairs_as_function():
    report("whens with the same function in another order pair")
    kit = "( !INP_SEL_H & ENABLE_H & ENABLE_VDDIO & !EN_VDDIO_SIG_H )"
    assert same_function(kit, "ENABLE_VDDIO & !EN_VDDIO_SIG_H & ENABLE_H & !INP_SEL_H")
    assert same_function(kit, "!(INP_SEL_H | EN_VDDIO_SIG_H) & ENABLE_VDDIO & ENABLE_H")
    assert same_function("(  IB_MODE_SEL )", "IB_MODE_SEL")
    assert same_function(None, "A | !A")

    report("whens with different functions do not")
    assert not same_function(kit, "!INP_SEL_H & ENABLE_H & ENABLE_VDDIO")
    assert not same_function("( INP_SEL_H )", "INP_SEL_H & PAD")
    assert not same_function("!A & B", "!(A & B)")
    assert not same_function(None, "A")


def test_command_pairs_by_function(written):
    build, status, out, _ = written
    report("the command pairs C & !B with the kit's ( !B & C ), not C")
    assert status == 0, out
    delays = [row for row in points(build) if row["quantity"] == "delay"]
    assert {row["table"] for row in delays} == {"A to Y cell_rise when C & !B", "A to Y cell_fall when C & !B"}
    assert "A to Y when C: fall_power" in out


def test_unpaired_arc_listed_not_counted(written):
    build, _, out, _ = written
    report("a written arc with no kit partner is listed, not counted")
    section = out[out.index("library tables the kit lacks"):]
    assert "B to Y when A: cell_rise\n" in section
    assert "C to Y when !B: cell_rise, narrower than the kit's group without when\n" in section
    assert not any(row["table"].startswith(("B to Y", "C to Y")) for row in points(build))
    assert [line for line in out.splitlines() if line.startswith("delay")][0].split()[1] == "8"


def test_point_by_hand(written):
    build, _, _, _ = written
    report("cell_rise at 1.2 ns and 1.7 pF, in the last interval of both kit indices")

    # take the kit's cell_rise entries around slews 0.5 and 2.0 ns and loads 1.3 and 2.1 pF
    low_low, low_high, high_low, high_high = 3.0, 5.0, 7.0, 13.0
    along_slew = (1.2 - 0.5) / (2.0 - 0.5)
    along_load = (1.7 - 1.3) / (2.1 - 1.3)
    kit = ((1 - along_slew) * (1 - along_load) * low_low + along_slew * (1 - along_load) * high_low
           + (1 - along_slew) * along_load * low_high + along_slew * along_load * high_high)
    assert kit == pytest.approx(6.8, rel=1e-12)
    error = (7.48 - kit) / kit

    # read the command's figure
    row = next(row for row in points(build) if row["table"] == "A to Y cell_rise when C & !B"
               and float(row["slew"]) == 1.2 and float(row["load"]) == 1.7)
    print(f"compare: kit {kit:.9g} against {row['kit']}, error {error:.9g} against {row['error']}")
    assert float(row["kit"]) == pytest.approx(kit, rel=1e-8)
    assert float(row["error"]) == pytest.approx(error, rel=1e-7)
    assert row["counted"] == "1"


def test_power_index_takes_pin_capacitance(written):
    build, _, _, _ = written
    report("rise_power: the kit's 0.5 pF of Y added to its external loads of 0.6 to 1.6 pF")
    rows = {(float(row["slew"]), float(row["load"])): row for row in points(build)
            if row["table"] == "A to Y rise_power when C & !B"}
    along_slew, along_load = (1.2 - 0.5) / 1.5, (1.7 - 1.3) / 0.8
    kit = ((1 - along_slew) * (1 - along_load) * 9.0 + along_slew * (1 - along_load) * 14.0
           + (1 - along_slew) * along_load * 12.0 + along_slew * along_load * 20.0)
    assert float(rows[(1.2, 1.7)]["kit"]) == pytest.approx(kit, rel=1e-8)
    assert rows[(1.2, 1.0)]["counted"] == "0"
    assert rows[(1.2, 1.0)]["note"] == "outside the kit's load index (1.1 to 2.1)"


def test_leakage_per_kit_state(written):
    build, _, _, _ = written
    report("leakage: the written classes true at each kit state, summed over power pg pins")
    rows = {row["table"]: row for row in points(build) if row["quantity"] == "leakage"}
    assert float(rows["kit state lkgGroup1 (A & !B & C)"]["written"]) == pytest.approx(1.0 + 2.5)
    assert float(rows["kit state lkgGroup2 (!A & !B & !C)"]["written"]) == pytest.approx(9.0 + 7.0)


def test_median_in_both_orders():
    report("median of unequal errors, odd and even counts, both orders")
    odd = [0.30, -0.05, 0.12, -0.40, 0.20]
    assert median_error(odd) == pytest.approx(0.20)
    assert median_error(list(reversed(odd))) == pytest.approx(0.20)
    even = [0.10, -0.45, 0.22, 0.30]
    assert median_error(even) == pytest.approx(0.26)
    assert median_error(list(reversed(even))) == pytest.approx(0.26)


@pytest.mark.parametrize("name, median, expected", [("pass", 0.249, 0), ("fail", 0.251, 1)])
def test_gate_at_bound(name, median, expected, tmp_path):
    report(f"median delay error {median:.1%} against the bound of {BOUND:.0%}")
    status, out, _ = run(tmp_path, CASES / f"compare_gate_{name}.lib", "--kit", str(KIT))
    errors = sorted(abs(float(row["error"])) for row in points(tmp_path) if row["quantity"] == "delay")
    assert errors == pytest.approx([0.10, median, 0.40])
    assert status == expected
    assert out.splitlines()[-2].endswith(f"{'PASS' if expected == 0 else 'FAIL'}, median error of 3 delay and "
                                         f"slew points {100 * median:.1f} % against the bound of 25.0 %")
    assert (tmp_path / "compare" / f"{STEM}.txt").is_file()
    assert (tmp_path / "compare" / f"{STEM}_delay.png").is_file()


def test_missing_kit_file(tmp_path):
    report("a missing kit file fails with the file named")
    absent = tmp_path / "absent.lib"
    status, _, err = run(tmp_path, CASES / "compare_gate_pass.lib", "--kit", str(absent))
    assert status == 1
    assert str(absent) in err


def test_corner_nokit(tmp_path):
    report("corner nokit fails with the file named")
    status, _, err = run(tmp_path, CASES / "compare_gate_pass.lib", "--corner", "nokit")
    assert status == 1
    assert f"{CELL}_nokit.lib" in err and "unknown corner nokit" in err


def test_garbled_kit_file(tmp_path):
    report("a garbled kit file fails with the file and line named")
    status, _, err = run(tmp_path, CASES / "compare_gate_pass.lib", "--kit", str(CASES / "compare_garbled_kit.lib"))
    assert status == 1
    assert "compare_garbled_kit.lib:5:" in err


def test_kit_without_tables(tmp_path):
    report("a kit file with no table for a pad that the kit ships a Liberty of fails")
    no_tables = str(CASES / "compare_kit_no_tables.lib")
    status, out, _ = run(tmp_path, CASES / "compare_gate_pass.lib", "--kit", no_tables)
    assert status == 1
    assert out.splitlines()[-2].endswith(f"FAIL, {no_tables} holds no table for {CELL}, so no delay or slew "
                                         "point pairs")

    report("the same for a pad that the kit ships no Liberty of is a named finding")
    other = "sky130_fd_io__top_xres2v2"
    library = tmp_path / "xres2v2.lib"
    library.write_text((CASES / "compare_gate_pass.lib").read_text().replace(CELL, other))
    status, out, _ = run(tmp_path, library, "--kit", no_tables, cell=other)
    assert status == 0
    assert f"the kit ships no Liberty of {other}" in out
    assert out.splitlines()[-2].endswith(f"NOT JUDGED, the kit ships no Liberty of {other}")
    assert "PASS" not in out


def test_pad_without_kit_liberty(tmp_path):
    report("a pad that the kit ships no Liberty of, from the corner table")
    other = "sky130_fd_io__top_xres2v2"
    library = tmp_path / "xres2v2.lib"
    library.write_text((CASES / "compare_gate_pass.lib").read_text().replace(CELL, other))
    status, out, _ = run(tmp_path, library, cell=other)
    assert status == 0
    assert "kit      (none)" in out
    assert out.splitlines()[-2].endswith(f"NOT JUDGED, the kit ships no Liberty of {other}")
