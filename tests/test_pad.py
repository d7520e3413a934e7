"""Pad files and deck rendering"""

from pathlib import Path

import pytest

from ampel.bench.render import MAX_POINTS, Bench, chunks, edge_decks, ramp_ns, static_decks
from ampel.characterise import prepare_netlist
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.pad import PadError, load_pad

CELL = "sky130_fd_io__top_xres4v2"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))


@pytest.fixture
def bench(netlist):
    return _bench(netlist)


def _bench(netlist, reltol=None):
    header = kit_header("tt_tt_025C_1v80_3v30")
    extra = {"reltol": reltol} if reltol else {}
    return Bench(load_pad(CELL), corner("tt_tt_025C_1v80_3v30"), netlist, header, **extra)


def test_pad_file_reads():
    print("pad: xres4v2 pad file")
    pad = load_pad(CELL)
    assert "PAD" in pad.held_pins() and "TIE_WEAK_HI_H" not in pad.held_pins()
    assert all(pad.is_legal(levels) for levels in pad.sweep())
    assert len(pad.sweep()) == 192
    assert sum(levels["PULLUP_H"] for levels in pad.sweep()) == 96


def test_pad_file_errors(tmp_path):
    print("pad: missing file, unknown pin, level not 0 or 1")
    with pytest.raises(FileNotFoundError):
        load_pad(tmp_path / "none.toml")
    text = (Path(load_pad(CELL).path)).read_text()
    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace("PAD = 1\n", "PAD = 2\n", 1))
    with pytest.raises(PadError, match="not 0 or 1"):
        load_pad(bad)
    bad.write_text(text.replace("levels = { PAD = 0 }", "levels = { NOPIN = 0 }"))
    with pytest.raises(PadError, match="NOPIN"):
        load_pad(bad)


def test_ramp_follows_threshold_and_derate(bench):
    print("render: ramp of an index slew at 20-80 % thresholds")
    assert ramp_ns(bench, 0.6) == pytest.approx(1.0)
    bench.header.slew_derate = 0.5
    assert ramp_ns(bench, 0.6) == pytest.approx(0.5)


def test_decks_hold_at_most_eight_points(bench):
    print("render: eight points a deck, one thread, a point limit, a title line")
    assert [len(c) for c in chunks(list(range(17)))] == [8, 8, 1]
    pad = bench.pad
    arc = pad.arcs[0]
    decks = edge_decks(bench, arc.related, arc.pin, arc.levels, arc.slews, arc.loads, arc.window_ns, "t")
    assert len(decks) == 7 and all(len(d.points) <= MAX_POINTS for d in decks)
    for deck in decks + static_decks(bench, pad.sweep()[:3], "t"):
        assert deck.text.startswith("* AMPEL ")
        assert "set num_threads=1" in deck.text and "stop after" in deck.text
        retries = sum(deck.text.count(f"let retries = {count}") for count in (1, 2, 3))
        assert retries == (3 * len(deck.points) if deck.kind == "edge" else 0)
        assert deck.text.count("destroy all") == len(deck.points) + retries


def test_reltol_changes_the_deck(netlist):
    print("render: the noise run's decks differ from the build's")
    arc = _bench(netlist).pad.arcs[0]
    fine = edge_decks(_bench(netlist), arc.related, arc.pin, arc.levels, arc.slews[:1], arc.loads[:1], arc.window_ns, "t")
    coarse = edge_decks(_bench(netlist, "1e-3"), arc.related, arc.pin, arc.levels, arc.slews[:1], arc.loads[:1],
                        arc.window_ns, "t")
    assert "reltol=1e-4" in fine[0].text and "reltol=1e-3" in coarse[0].text
