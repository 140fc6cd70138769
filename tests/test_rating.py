"""The rated load (max_capacitance): its limit, the bisection judged again,
its deck, and the committed Liberty against a hand calculation."""

import math
from pathlib import Path

import pytest

from jetclock.char import lookup, rating
from jetclock.char.cells import CELLS, RATED_SLEW_NS, arcs
from jetclock.char.corners import read_corners
from jetclock.char.spice import lint
from jetclock.char.liberty import read
from jetclock.char.rating import Step, judge, rated_pf, steps, within
from jetclock.tools import ROOT, ToolError

INV = CELLS["jc_inv_x2"]
SLOW = read_corners()["slow"]
LIMIT = RATED_SLEW_NS          # 2.5074 ns


# --- the limit ---------------------------------------------------------------------------
@pytest.mark.parametrize("rise, fall, ok", [
    (LIMIT + 1e-4, 1.0, False), (LIMIT - 1e-4, 1.0, True),     # rise the worse
    (1.0, LIMIT + 1e-4, False), (1.0, LIMIT - 1e-4, True),     # fall the worse
    (LIMIT, LIMIT, True),
])
def test_within(rise, fall, ok):
    assert within(rise, fall) is ok


def test_steps():
    n = steps(0.02, 0.2)
    assert (10 ** (1 / 2 ** n)) <= 1 + rating.TOLERANCE < 10 ** (1 / 2 ** (n - 1))
    for lo, hi in ((0.2, 0.02), (0.0, 0.2), (0.1, 0.1)):
        with pytest.raises(ToolError, match="not a bracket"):
            steps(lo, hi)


@pytest.mark.parametrize("lo, want", [(0.0917594, 0.0917), (0.0917000001, 0.0917),
                                      (0.0916999, 0.0916)])
def test_rated_is_rounded_down(lo, want):
    assert rated_pf(lo) == want


# --- the bisection, walked as ngspice walks it -----------------------------------------------
def g6(x: float) -> float:
    return float(f"{x:.6g}")          # ngspice's $& substitution


def walk(lo, hi, slews, n=None):
    """The steps that the session prints, with slews(load) -> (rise, fall) in ns."""
    found = [Step(lo, *slews(lo)), Step(hi, *slews(hi))]
    a, b = lo, hi
    for _ in range(steps(lo, hi) if n is None else n):
        m = g6(math.sqrt(a * b))
        found.append(Step(m, *slews(m)))
        a, b = (m, b) if found[-1].ok else (a, m)
    return found


RISE_PER_PF, FALL_PER_PF = 27.34, 8.0        # an RC-like output: slew in ns per pF


@pytest.mark.parametrize("worse", ["rise", "fall"])
def test_judge_finds_the_crossing_of_the_worse_edge(worse):
    def slews(c):
        r, f = RISE_PER_PF * c, FALL_PER_PF * c
        return (r, f) if worse == "rise" else (f, r)
    lo, hi = judge("x", 0.02, 0.2, walk(0.02, 0.2, slews))
    cross = LIMIT / RISE_PER_PF
    assert lo <= cross <= hi and hi / lo <= 1 + rating.TOLERANCE
    assert max(slews(lo)) <= LIMIT < max(slews(hi))


@pytest.mark.parametrize("at_lo, ok", [(LIMIT + 1e-4, False), (LIMIT - 1e-4, True)])
def test_judge_lower_end_just_past_or_inside(at_lo, ok):
    def slews(c):
        return (at_lo if c == 0.02 else at_lo + (c - 0.02) * 30, 0.5)
    found = walk(0.02, 0.2, slews)
    if ok:
        judge("x", 0.02, 0.2, found)
    else:
        with pytest.raises(ToolError, match="already at 0.02 pF"):
            judge("x", 0.02, 0.2, found)


@pytest.mark.parametrize("at_hi, ok", [(LIMIT - 1e-4, False), (LIMIT + 1e-4, True)])
def test_judge_upper_end_just_inside_or_past(at_hi, ok):
    def slews(c):
        return (0.5, at_hi - (0.2 - c) * 5)
    found = walk(0.02, 0.2, slews)
    if ok:
        judge("x", 0.02, 0.2, found)
    else:
        with pytest.raises(ToolError, match="still at 0.2 pF"):
            judge("x", 0.02, 0.2, found)


def rc(c):
    return RISE_PER_PF * c, FALL_PER_PF * c


def test_judge_refuses_a_wrong_middle():
    found = walk(0.02, 0.2, rc)
    found[5] = Step(found[5].load_pf * 1.01, found[5].rise_ns, found[5].fall_ns)
    with pytest.raises(ToolError, match="step 4 simulated"):
        judge("x", 0.02, 0.2, found)


def test_judge_refuses_a_decision_python_does_not_share():
    # a step judged within by the printed slews, but the session moved the upper end
    found = walk(0.02, 0.2, rc)
    k = next(i for i, s in enumerate(found[2:-1], 2) if s.ok)
    found[k] = Step(found[k].load_pf, LIMIT + 0.01, 0.0)
    with pytest.raises(ToolError, match="not the middle"):
        judge("x", 0.02, 0.2, found)


@pytest.mark.parametrize("n", [steps(0.02, 0.2) - 1, steps(0.02, 0.2) + 1])
def test_judge_refuses_a_wrong_count(n):
    with pytest.raises(ToolError, match="rating steps"):
        judge("x", 0.02, 0.2, walk(0.02, 0.2, rc, n))


def test_judge_refuses_a_moved_end():
    found = walk(0.02, 0.2, rc)
    found[0] = Step(0.021, *rc(0.021))
    with pytest.raises(ToolError, match="bracket end"):
        judge("x", 0.02, 0.2, found)


# --- the session's deck and figures -------------------------------------------------------------
def test_rating_deck_is_fit(tmp_path):
    deck, names = rating.write([INV], SLOW, Path("/kit"), {INV.name: Path("/x/inv.spice")}, tmp_path)
    text = deck.read_text()
    circuits = {f.name: f.read_text() for f in tmp_path.glob("*.cir")}
    assert lint(text, circuits) == []
    n = steps(*INV.rating_bracket_pf) + 2
    assert text.count("\n  tran ") == n and len(names) == len(set(names)) == 10 * n
    assert text.count("set hi = ") == 1 + (n - 2) and "mos_ss" in circuits["jc_inv_x2.arc0.cir"]
    assert f"if wsl > {LIMIT * 1e3:.6g}" in text


def session_values(found, vdd=SLOW.vdd):
    (arc,) = arcs(INV)
    v = {}
    for p, s in zip(rating._points(INV, arc, len(found) - 2), found):
        v |= {f"{p.key}.load_pf": s.load_pf, f"{p.key}.rise_transition_ps": s.rise_ns * 1e3,
              f"{p.key}.fall_transition_ps": s.fall_ns * 1e3, f"{p.key}.cell_rise_ps": 100.0,
              f"{p.key}.cell_fall_ps": 100.0, f"{p.key}.end_rise_v": vdd, f"{p.key}.end_fall_v": 0.0,
              f"{p.key}.step_ps": 1.0}
    return v


def test_bracket_from_the_figures():
    (arc,) = arcs(INV)
    lo, hi = rating.bracket(INV, SLOW, arc, session_values(walk(*INV.rating_bracket_pf, rc)))
    assert lo <= LIMIT / RISE_PER_PF <= hi


def test_bracket_refuses_an_unsettled_step():
    (arc,) = arcs(INV)
    v = session_values(walk(*INV.rating_bracket_pf, rc))
    k = next(k for k in v if k.endswith("rate3.end_rise_v"))
    v[k] = SLOW.vdd * 0.9
    with pytest.raises(ToolError, match="not settled"):
        rating.bracket(INV, SLOW, arc, v)


# --- the committed Liberty -----------------------------------------------------------------------
def committed(corner):
    return read((ROOT / "liberty" / f"jc_{corner}.lib").read_text())


def max_cap(lib, cell="jc_inv_x2"):
    return float(lib.find("cell", cell)[0].find("pin", "Y")[0].attrs["max_capacitance"])


def test_every_corner_states_the_same_rated_load():
    caps = {c: max_cap(committed(c)) for c in ("typ", "slow", "fast")}
    assert len(set(caps.values())) == 1, caps
    for c in caps:
        t = lookup.arc_tables(committed(c), "jc_inv_x2", "A", "Y")
        assert t["cell_rise"][1][-1] == caps[c]


def test_slow_table_meets_the_rule_at_the_rated_load():
    """At the greatest input slew and the rated load, the worse slew of the
    slow table is within the limit and less than 1 % short of it."""
    t = lookup.arc_tables(committed("slow"), "jc_inv_x2", "A", "Y")
    worse = max(t["rise_transition"][2][-1][-1], t["fall_transition"][2][-1][-1])
    assert LIMIT * 0.99 <= worse <= LIMIT


def test_rated_load_by_hand():
    """Hand calculation: an RC-like output's 20-80 % slew is ln(4) R C, with R
    from the slope of the slow slew table between its two greatest loads at
    the greatest input slew; the worse edge reaches the limit first at
    C = limit / (ln(4) R).  The intercept is left out, so the hand figure is a
    little high; a factor of 2 is far out of 15 %."""
    t = lookup.arc_tables(committed("slow"), "jc_inv_x2", "A", "Y")
    loads = t["rise_transition"][1]
    hand = []
    for k in ("rise_transition", "fall_transition"):
        row = t[k][2][-1]
        r_kohm = (row[-1] - row[-2]) / (loads[-1] - loads[-2]) / math.log(4)    # ns / pF = kohm
        hand.append(LIMIT / (math.log(4) * r_kohm))
    rated = max_cap(committed("slow"))
    assert min(hand) == pytest.approx(rated, rel=0.15)
