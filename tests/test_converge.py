"""The step check: its limit, its worst, its deck and its failures."""

import pytest

from jetclock.char import converge
from jetclock.char.cells import arcs
from jetclock.char.converge import LIMIT_PCT, Row, finer, worst
from jetclock.char.spice import STEPS_PER_EDGE, point_lines
from jetclock.tools import ToolError

from test_char import INV, TYP


def row(coarse, fine=100.0, point="jc_inv_x2.A.Y.s0l0"):
    return Row(point, "fall", "transition", coarse, fine)


@pytest.mark.parametrize("coarse, ok", [(100.49, True), (100.51, False), (99.51, True), (99.49, False)])
def test_limit_just_inside_and_past(coarse, ok):
    assert row(coarse).within == ok


@pytest.mark.parametrize("flip", [False, True])
def test_worst_in_both_orders(flip):
    rs = [row(100.2, point="a"), row(99.3, point="b")]
    assert worst(rs[::-1] if flip else rs).point == "b"


def test_worst_of_nothing_fails():
    with pytest.raises(ToolError, match="no figure"):
        worst([])


def test_the_finer_deck_changes_every_step_line(tmp_path):
    d = tmp_path / "char.sp"
    line = converge.STEP_LINE.format(n=STEPS_PER_EDGE)
    d.write_text(f"* x\n{line}\ntran\n{line}\n")
    finer(d)
    text = d.read_text()
    assert text.count(converge.STEP_LINE.format(n=STEPS_PER_EDGE * 4)) == 2 and line + "\n" not in text


def test_a_deck_without_a_step_line_fails(tmp_path):
    d = tmp_path / "char.sp"
    d.write_text("* x\ntran 1p 1n\n")
    with pytest.raises(ToolError, match="no step line"):
        finer(d)


def test_report_lists_a_miss():
    text = converge.report([row(100.2), row(101.0, point="b")])
    assert "step_misses = 1" in text and "miss: b fall transition" in text
    assert f"past {LIMIT_PCT:g} %" in text


def test_the_step_line_is_the_deck_s():
    (arc,) = arcs(INV)
    p = converge.corner_points(INV, arc)[0]
    assert converge.STEP_LINE.format(n=STEPS_PER_EDGE) in point_lines(TYP, p)
