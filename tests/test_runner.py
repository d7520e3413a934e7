"""Runner, output parsing and cache"""

from pathlib import Path

import pytest

from ampel.bench import runner
from ampel.bench.render import Deck, MAX_TIME_POINTS
from ampel.bench.runner import DeckError, parse_output, run_all

CASES = Path(__file__).parent / "cases"


def _deck(text: str, names: list[str]) -> Deck:
    return Deck("edge", "test", text, [], [dict(point=0)], [names])


def test_parse_values():
    print("runner: values of one point")
    output = "ampel point 0\nq = -1.8e-12\nvout = 1.799\n"
    assert parse_output(_deck("", ["q", "vout"]), Path("d.sp"), output) == [{"q": -1.8e-12, "vout": 1.799}]


def test_empty_meas_fails():
    print("runner: a meas with no value fails its point with the message")
    output = "ampel point 0\nq = 1e-12\nError: measure  vout  when(WHEN) : out of interval\n"
    with pytest.raises(DeckError, match=r"d\.sp: point 0 has no value for vout.*out of interval"):
        parse_output(_deck("", ["q", "vout"]), Path("d.sp"), output)


def test_garbled_value_fails():
    print("runner: garbled number")
    with pytest.raises(DeckError, match="not a number"):
        parse_output(_deck("", ["q"]), Path("d.sp"), "ampel point 0\nq = 1.2.3e-9\n")


def test_nan_fails():
    print("runner: a value printed as nan fails")
    with pytest.raises(DeckError, match="not a number"):
        parse_output(_deck("", ["q"]), Path("d.sp"), "ampel point 0\nq = nan\n")


def test_time_point_limit():
    print("runner: time points just past the limit")
    names = ["points"]
    parse_output(_deck("", names), Path("d.sp"), f"ampel point 0\npoints = {MAX_TIME_POINTS - 1}\n")
    with pytest.raises(DeckError, match="time points"):
        parse_output(_deck("", names), Path("d.sp"), f"ampel point 0\npoints = {MAX_TIME_POINTS}\n")


def test_failed_deck_names_path(tmp_path):
    print("runner: a deck ngspice cannot read fails with its path")
    deck = _deck("* broken deck\nR1 a\n.control\ntran 1n 1n\n.endc\n.end\n", ["q"])
    with pytest.raises(DeckError, match=r"edge_.*\.sp"):
        run_all([deck], build=tmp_path)
    assert not list((tmp_path / "cache").glob("*/raw.csv")) if (tmp_path / "cache").exists() else True


def test_keep_going_returns_the_failed_deck_with_its_error(tmp_path):
    print("runner: with keep_going a failed deck comes back with its error and no values, the good one with its own")
    broken = _deck("* broken deck\nR1 a\n.control\ntran 1n 1n\n.endc\n.end\n", ["q"])
    good = _deck((CASES / "rc_deck.sp").read_text(), ["q", "vout"])
    for decks in ([broken, good], [good, broken]):
        results = run_all(decks, build=tmp_path, keep_going=True)
        by_text = {result.deck.text: result for result in results}
        assert by_text[broken.text].error and by_text[broken.text].values == []
        assert not by_text[good.text].error and by_text[good.text].values[0]["q"] == pytest.approx(-1.8e-12, rel=0.01)
    with pytest.raises(DeckError):
        run_all([good, broken], build=tmp_path)


def test_uncovered_instance_stops_with_its_name():
    print("runner: an instance that no mend covers stops the run")
    output = ("Error on line 631 or its substitute:\n  m.xdut.xq0.xi1.msky130_fd_pr__esd_nfet_g5v0d10v5 a b c d "
              "model l=1\ncould not find a valid modelname\n")
    assert runner._failed_instance(output) == "m.xdut.xq0.xi1.msky130_fd_pr__esd_nfet_g5v0d10v5"
    assert runner._failed_instance("all fine") is None


def test_cache_reuses_raw_and_processing_reruns(tmp_path, monkeypatch):
    print("runner: second build reads the cache; changed processing changes the result")
    deck = _deck((CASES / "rc_deck.sp").read_text(), ["q", "vout"])
    first = run_all([deck], build=tmp_path)[0]
    assert not first.cached
    assert first.values[0]["q"] == pytest.approx(-1.8e-12, rel=0.01)

    def no_simulation(*args, **kwargs):
        raise AssertionError("ngspice ran although the deck is cached")

    monkeypatch.setattr(runner, "run_deck", no_simulation)
    second = run_all([deck], build=tmp_path)[0]
    assert second.cached and second.values == first.values

    # two processing rules on the same raw charge give different figures
    def energy(values, volts):
        return volts * -values["q"]

    assert energy(second.values[0], 1.8) != energy(second.values[0], 3.3)


def test_cache_key_covers_text_and_includes(tmp_path):
    print("runner: key changes with the deck text and with an included file")
    include = tmp_path / "inc.sp"
    include.write_text("R1 a 0 1k\n")
    deck = Deck("edge", "t", "* a\n", [include], [{}], [[]])
    key = runner.deck_key(deck)
    assert runner.deck_key(Deck("edge", "t", "* b\n", [include], [{}], [[]])) != key
    include.write_text("R1 a 0 2k\n")
    assert runner.deck_key(deck) != key


def _rc_transient(extra: str) -> str:
    from ampel.bench.render import _transient
    lines = "\n".join(_transient(0.01, 20.0, 1.0))
    return ("* RC bench for the transient retry\nVin in 0 PWL(0 0 1n 0 2n 1.8)\nR1 in out 1k\nC1 out 0 1p\n"
            f".control\nset num_threads=1\n{extra}\necho \"ampel point 0\"\n{lines}\n"
            "let points = length(time)\nprint retries\nprint points\nprint tlast\n.endc\n.end\n")


def _retry_deck(extra: str, tstop_ns: float | None) -> Deck:
    meta = dict(point=0) if tstop_ns is None else dict(point=0, tstop_ns=tstop_ns)
    return Deck("edge", "test", _rc_transient(extra), [], [meta], [["retries", "points", "tlast"]])


@pytest.mark.parametrize("extra, retries", [("", 0), ("stop when time > 10n", 2)])
def test_short_transient_runs_again(tmp_path, extra, retries):
    print(f"runner: a transient {'stopped at 10 ns' if retries else 'that reaches its end'} -> retries {retries}")
    values = run_all([_retry_deck(extra, None)], build=tmp_path)[0].values[0]
    assert values["retries"] == retries


def test_retry_that_stops_short_fails(tmp_path):
    print("runner: a retry that stops short as well fails its point; one that reaches 20 ns passes")
    assert run_all([_retry_deck("", 20.0)], build=tmp_path)[0].values[0]["tlast"] == pytest.approx(20e-9)
    with pytest.raises(DeckError, match=r"stopped at 1\.0\d*e-08 s of 20 ns after 2 retries"):
        run_all([_retry_deck("stop when time > 10n", 20.0)], build=tmp_path)


def test_missing_last_time_fails(tmp_path):
    print("runner: a point with an end but no printed last time fails")
    deck = Deck("edge", "test", (CASES / "rc_deck.sp").read_text(), [], [dict(point=0, tstop_ns=20.0)], [["q"]])
    with pytest.raises(DeckError, match="stopped at 0 s"):
        run_all([deck], build=tmp_path)


def test_ngspice_reason_leads_the_message():
    print("runner: 'Timestep too small' leads the message ahead of the measures that failed after it")
    messages = "\n".join([" meas tran tin_f when v(a)=1.65 fall=1 failed!"] * 8 +
                         ["doAnalyses: TRAN:  Timestep too small; time = 2.02e-06, timestep = 1.25e-20",
                          "tran simulation(s) aborted"])
    with pytest.raises(DeckError, match=r"ngspice: doAnalyses: TRAN:  Timestep too small.*; tran simulation"):
        parse_output(_deck("", ["q"]), Path("d.sp"), "ampel point 0\n", messages)


def test_jobs_cap_workers():
    print("runner: --jobs 1 caps the workers at one, --jobs -1 is refused")
    try:
        runner.use_jobs(1)
        assert runner.workers(0) == 1 and runner.workers(134) == 1
        runner.use_jobs(0)
        assert runner.workers(0) >= 1
        with pytest.raises(ValueError, match="--jobs -1"):
            runner.use_jobs(-1)
    finally:
        runner.use_jobs(0)


def test_failed_deck_measures_nothing():
    print("runner: an arc's points from a deck that failed in ngspice raise, so the arc is left out")
    from types import SimpleNamespace
    from ampel.characterise import _input_power, _points
    from ampel.measure import MeasureError
    result = runner.Result(_deck("", ["q"]), "k", [], False, "point 0 stopped at 2.02e-06 s")
    with pytest.raises(MeasureError, match="failed in ngspice: point 0 stopped"):
        _points(None, None, SimpleNamespace(pin="Y", also={}), [result], {}, (0.0, 0.0),
                SimpleNamespace(time_unit_s=1e-9, capacitance_unit_f=1e-12, voltage_unit_v=1.0), 0.0)
    with pytest.raises(MeasureError, match="failed in ngspice"):
        _input_power(None, None, None, [result], {},
                     SimpleNamespace(capacitance_unit_f=1e-12, voltage_unit_v=1.0), 0.0)
