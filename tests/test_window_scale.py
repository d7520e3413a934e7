"""Edge segment stretch per corner"""

import pytest

from ampel.bench.render import Bench, edge_decks
from ampel.characterise import prepare_netlist
from ampel.kit.corners import corner
from ampel.kit.header import kit_header
from ampel.pad import PadError, load_pad
from ampel.resources import data_folder

CELL = "sky130_fd_io__top_xres4v2"
TEXT = (data_folder("pads") / f"{CELL}.toml").read_text()
SCALE = "window_scale = { ss_ss_100C_1v60_3v00 = 1.5 }"


def report(step):
    print(f"window scale: {step}")


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return prepare_netlist(CELL, build=tmp_path_factory.mktemp("build"))


def segment_end(netlist, corner_name: str, pad=None) -> float:
    """End of the falling edge's segment of the FILT_IN_H arc's first point, in ns."""
    pad = pad or load_pad(CELL)
    bench = Bench(pad, corner(corner_name), netlist, kit_header(corner_name))
    arc = pad.arcs[4]
    deck = edge_decks(bench, arc.related, arc.pin, arc.levels, arc.slews[:1], arc.loads[:1], arc.window_ns, "t")[0]
    return deck.points[0]["end_f"]


def test_segment_stretched_at_ss_only(netlist):
    report("the FILT_IN_H segment is 3000 ns at ss and stays 2000 ns at tt and ff")
    assert SCALE in TEXT
    assert segment_end(netlist, "ss_ss_100C_1v60_3v00") == pytest.approx(20 + 2 * 3000)
    assert segment_end(netlist, "tt_tt_025C_1v80_3v30") == pytest.approx(20 + 2 * 2000)
    assert segment_end(netlist, "ff_ff_n40C_1v95_5v50") == pytest.approx(20 + 2 * 2000)


def test_no_scale_leaves_every_corner(netlist, tmp_path):
    report("without the key the ss segment is the pad file's window_ns")
    path = tmp_path / f"{CELL}.toml"
    path.write_text(TEXT.replace(SCALE, ""))
    assert segment_end(netlist, "ss_ss_100C_1v60_3v00", load_pad(path)) == pytest.approx(20 + 2 * 2000)


@pytest.mark.parametrize("new, says", [
    ("window_scale = { ss_ss_100C_1v60_3v00 = 1 }", None),
    ("window_scale = { ss_ss_100C_1v60_3v00 = 0.99 }", "is not a factor of 1 or more"),
    ("window_scale = { ss_ss_100C_1v60_3v00 = -1.5 }", "is not a factor of 1 or more"),
    ("window_scale = { ss_ss_100C_1v60_3v00 = inf }", "is not a factor of 1 or more"),
    ("window_scale = { ss_ss_100C_1v60_3v00 = \"1.5\" }", "is not a factor of 1 or more"),
    ("window_scale = { ss_ss_100C_1v60_3v00 = true }", "is not a factor of 1 or more"),
    ("window_scale = { nokit = 1.5 }", "nokit is not a corner"),
    ("window_scale = 1.5", "is not a table of corner names"),
])
def test_factor_and_corner_checked(tmp_path, new, says):
    report(f"{new!r}: {says or 'read'}")
    path = tmp_path / f"{CELL}.toml"
    path.write_text(TEXT.replace(SCALE, new))
    if says is None:
        assert load_pad(path).window_scale == {"ss_ss_100C_1v60_3v00": 1.0}
        return
    with pytest.raises(PadError) as caught:
        load_pad(path)
    assert str(caught.value).startswith(f"{path}:{TEXT.splitlines().index(SCALE) + 1}: window_scale:")
    assert says in str(caught.value)
