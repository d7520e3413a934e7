"""Between-points check tests"""

import pytest

from ampel.checks.between import between_points, middles, within


def report(step):
    print(f"check between: {step}")


def test_middles_of_every_interval():
    report("the middle of each interval of a rising index")
    assert middles([0.01, 4.17, 8.34]) == pytest.approx([2.09, 6.255])


def test_points_cover_both_axes_and_their_ends():
    report("slew middles at the least and greatest load, load middles at the least and greatest slew")
    points = between_points([0.01, 1.0, 2.0], [0.1, 1.0, 10.0])
    slew_points = {(s, l) for s, l, where in points if where == "slew interval"}
    load_points = {(s, l) for s, l, where in points if where == "load interval"}
    assert slew_points == {(0.505, 0.1), (0.505, 10.0), (1.5, 0.1), (1.5, 10.0)}
    assert load_points == {(0.01, 0.55), (2.0, 0.55), (0.01, 5.5), (2.0, 5.5)}
    assert len(points) == 8


@pytest.mark.parametrize("found, stated, passes", [(1.049, 1.0, True), (1.0, 1.049, True), (1.051, 1.0, False),
                                                   (1.0, 1.0537, False)])
def test_time_bound_five_percent(found, stated, passes):
    report(f"{found:g} ns against a table's {stated:g} ns: {'within' if passes else 'past'} 5 %")
    assert within(found, stated, "time", 1000.0) is passes


@pytest.mark.parametrize("found, stated, passes", [(0.0119, 0.01, True), (0.01, 0.0119, True), (0.0121, 0.01, False),
                                                   (0.01, 0.0121, False)])
def test_time_floor_two_ps(found, stated, passes):
    report(f"{found * 1000:g} ps against {stated * 1000:g} ps: the 2 ps floor {'holds' if passes else 'is passed'}")
    assert within(found, stated, "time", 1000.0) is passes


@pytest.mark.parametrize("found, stated, passes", [(-1.049, -1.0, True), (-1.051, -1.0, False), (10.49, 10.0, True),
                                                   (9.49, 10.0, False)])
def test_energy_bound_of_the_table_value(found, stated, passes):
    report(f"energy {found:g} against a table's {stated:g}: {'within' if passes else 'past'} 5 % of the table")
    assert within(found, stated, "energy", 1000.0) is passes


@pytest.mark.parametrize("text, point", [("1.13,1.796", (1.13, 1.796)), ("0.01,0.628", (0.01, 0.628))])
def test_named_point_parsed(text, point):
    report(f"--at {text}: slew and index load")
    from ampel.checks.between import parse_point
    assert parse_point(text) == point


@pytest.mark.parametrize("text", ["1.13", "1.13,x", "1.13,1.796,2", "0,1.796", "1.13,-1", ""])
def test_named_point_garbled_fails(text):
    report(f"--at {text!r} is refused")
    from ampel.checks.between import parse_point
    with pytest.raises(SystemExit):
        parse_point(text)
