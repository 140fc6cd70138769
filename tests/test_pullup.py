"""python -m jetclock pullup: the candidates' schematics, the Vce generator on
a schematic, the rated-load bisection, the judge and the choice; the decks
against hand figures on an ideal RC stand-in (tests/cases/pullup/rc.sp)."""

import math
import shutil
from pathlib import Path

import pytest

from jetclock import pullup
from jetclock.benches import schematic_vce_deck, subckt, vce_points
from jetclock.char.corners import read_corners
from jetclock.pullup import Summary, bisect_load, choose, flip_flops_within, half_period_ns, worst
from jetclock.tools import ToolError

from conftest import CASES, ROOT

RC = CASES / "pullup" / "rc.sp"
LIMIT = 1.40


def summary(**kw) -> Summary:
    base = dict(name="a", vce_v=1.35, vce_at="", margin_v=0.03, vbe_rev_v=1.2, vbe_rev_at="",
                well_fwd_v=None, x_low_v=-0.05, rebound_frac=0.0, cin_ff=10.0, rated_pf=0.6, rise_typ_ns=0.9, fall_typ_ns=0.9, rise_slow_ns=2.0,
                fall_slow_ns=2.0, slew_half_pf_ns=2.0, idd_na=1.0, vol_frac=0.0, voh_frac=1.0,
                flip_flops=1, area_um2=300.0, added_sites=0)
    return Summary(**{**base, **kw})


# --- the Vce margin and the other bars ------------------------------------------------------
@pytest.mark.parametrize("new_nodes, allowance", [(False, 0.012), (True, 0.024)])
def test_a_vce_just_past_the_limit_fails_and_just_under_passes(new_nodes, allowance):
    under = LIMIT - allowance - 1e-4
    past = LIMIT - allowance + 1e-4
    assert pullup.vce_margin(under, new_nodes, LIMIT) == pytest.approx(1e-4)
    assert pullup.vce_margin(past, new_nodes, LIMIT) == pytest.approx(-1e-4)
    assert summary(margin_v=pullup.vce_margin(under, new_nodes, LIMIT)).faults() == []
    assert "not under the limit" in summary(margin_v=pullup.vce_margin(past, new_nodes, LIMIT)).faults()[0]


def test_the_limit_and_its_points_are_the_locked_row_s():
    assert pullup.vce_row() == pullup.VceRow(LIMIT, 1.32, (-40.0, 125.0))


@pytest.mark.parametrize("edit", [lambda t: t.replace('name = "vce_max"', 'name = "vce_top"'),
                                  lambda t: t.replace("at = {vdd = 1.32, temp = [-40, 125]}", ""),
                                  lambda t: t.replace("max = 1.40", 'max = "high"')])
def test_a_missing_or_garbled_vce_row_fails(tmp_path, edit):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "jetclock.limits.toml").write_text(
        edit((ROOT / "signoff" / "jetclock.limits.toml").read_text()))
    with pytest.raises(ToolError, match="no spec row vce_max"):
        pullup.vce_row(tmp_path)


@pytest.mark.parametrize("kw, says", [
    (dict(well_fwd_v=0.4001), "forward-biases"), (dict(idd_na=100.01), "static current"),
    (dict(vol_frac=0.0501), "swing"), (dict(voh_frac=0.9499), "swing"), (dict(rebound_frac=0.0011), "goes back")])
def test_each_bar_just_past_its_limit_fails(kw, says):
    assert says in summary(**kw).faults()[0]


@pytest.mark.parametrize("kw", [dict(well_fwd_v=0.3999), dict(idd_na=99.99), dict(vol_frac=0.0499),
                                dict(voh_frac=0.9501), dict(well_fwd_v=None), dict(rebound_frac=0.0009)])
def test_each_bar_just_within_its_limit_passes(kw):
    assert summary(**kw).faults() == []


# --- the worst point ------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(1.31, 1.37), (1.37, 1.31)])
def test_the_worst_vce_in_either_order(first, second):
    runs = {("typ", -40.0): {"p1_q1_vce_v": first, "p1_q1_vbe_rev_v": 9.0},
            ("fast", 125.0): {"p4_q2_vce_v": second}}
    v, where = worst(runs, "_vce_v")
    assert v == 1.37
    assert where == ("typ -40 °C p1_q1_vce_v" if first > second else "fast 125 °C p4_q2_vce_v")


def test_no_such_figure_fails():
    with pytest.raises(ToolError, match="no figure ends in _well_fwd_v"):
        worst({("typ", 25.0): {"p1_q1_vce_v": 1.0}}, "_well_fwd_v")


@pytest.mark.parametrize("slews, most", [
    ({1: 100.0, 2: 149.9, 4: 150.1}, 2), ({1: 150.1, 2: 140.0}, 0), ({2: 149.0, 1: 120.0}, 2),
    ({1: 10.0, 2: 20.0, 4: 30.0}, 4)])
def test_flip_flops_within_the_clock_slew(slews, most):
    assert flip_flops_within(slews) == most


# --- the choice -----------------------------------------------------------------------------
def test_the_rated_load_decides_before_the_delay():
    a = summary(name="a", rated_pf=0.45, rise_typ_ns=0.8)
    b = summary(name="b", rated_pf=0.40, rise_typ_ns=0.6, fall_typ_ns=0.6)
    for order in ([a, b], [b, a]):
        chosen, why = choose(order)
        assert chosen.name == "a"
        assert any(w.startswith("b: eligible, behind a on rated load") for w in why)


def test_a_met_target_leaves_the_next_to_decide():
    a = summary(name="a", rated_pf=0.6, rise_typ_ns=1.3)
    b = summary(name="b", rated_pf=0.9, rise_typ_ns=1.1)
    for order in ([a, b], [b, a]):
        assert choose(order)[0].name == "b"


def test_the_margin_decides_when_every_target_is_met():
    a = summary(name="a", margin_v=0.020)
    b = summary(name="b", margin_v=0.021)
    for order in ([a, b], [b, a]):
        assert choose(order)[0].name == "b"


def test_a_barred_candidate_is_never_chosen():
    fast = summary(name="fast", margin_v=-0.001, rated_pf=2.0)
    slow = summary(name="slow", rated_pf=0.1, rise_typ_ns=3.0)
    chosen, why = choose([fast, slow])
    assert chosen.name == "slow"
    assert why[0].startswith("fast: not chosen: Vce")
    assert "misses the rated load, 1 pF delay targets" in why[-1]


def test_no_eligible_candidate_chooses_none():
    chosen, why = choose([summary(idd_na=123.0)])
    assert chosen is None and why[-1] == "no candidate may be chosen"


# --- the rated-load bisection and the half period -------------------------------------------
@pytest.mark.parametrize("limit", [0.0123, 0.5, 3.9])
def test_the_bisection_brackets_the_rule_s_edge(limit):
    lo, hi = bisect_load(lambda c: c <= limit, 0.001, 8.0)
    assert lo <= limit < hi and hi / lo <= pullup.RATING_RESOLUTION


def test_a_rule_failing_at_the_least_load_leaves_no_rated_load():
    with pytest.raises(pullup.NotRated, match="fails already at 0.001 pF"):
        bisect_load(lambda c: False, 0.001, 8.0)
    assert "not rated" in summary(rated_pf=0.0).faults()[0]
    assert summary(rated_pf=0.001).faults() == []


def test_a_rule_holding_at_the_greatest_load_fails():
    with pytest.raises(ToolError, match="still holds at 8 pF"):
        bisect_load(lambda c: True, 0.001, 8.0)


def test_the_half_period_adds_half_the_ramp_and_rounds_up():
    assert half_period_ns(5.0, 0.6) == 5.5
    assert half_period_ns(5.0001, 0.6) == 5.501
    with pytest.raises(ToolError, match="not after the input"):
        half_period_ns(0.0)


# --- the candidates' schematics --------------------------------------------------------------
def test_every_committed_candidate_reads():
    cands = pullup.candidates()
    assert "drawn" in [c.name for c in cands]
    drawn = [c for c in cands if c.name == "drawn"][0]
    assert (drawn.added_sites, drawn.area_um2, drawn.wells, drawn.new_nodes) == (0, 283.05, [], [])


def test_the_stand_in_reads():
    c = pullup.candidate(RC)
    assert (c.subckt, c.added_sites, c.wells, c.new_nodes) == ("pu_rc", 3, ["bt"], ["bt", "ct", "n"])


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("* added sites: 3\n", ""), "added sites"),
    (lambda t: t.replace("pu_rc", "pu_other"), "not pu_rc"),
    (lambda t: t.replace(".ends\n", ""), "not one .subckt"),
    (lambda t: t.replace("A X VDD VSS\n", "A Y VDD VSS\n", 1), "not A X VDD VSS"),
    (lambda t: t.replace("XQ1 ", "QQ1 "), "only X, C, R, V, E and B"),
    (lambda t: t.replace("XMW VDD VSS VDD bt", "XMW VDD VSS VDD"), "sg13_hv_pmos takes four nets")])
def test_a_garbled_schematic_fails(tmp_path, edit, says):
    p = tmp_path / "rc.sp"
    p.write_text(edit(RC.read_text()))
    with pytest.raises(ToolError, match=says):
        pullup.candidate(p)
        schematic_vce_deck(p, vce_points([0.0186], [None]))


def test_no_candidate_fails(tmp_path):
    (tmp_path / "benches" / "pullup").mkdir(parents=True)
    with pytest.raises(ToolError, match="no candidate schematic"):
        pullup.candidates(tmp_path)
    with pytest.raises(ToolError, match="no candidate nokit"):
        pullup.candidates(ROOT, ["nokit"])


def test_the_vce_deck_reads_each_npn13g2_at_its_own_nodes():
    text, names = schematic_vce_deck(RC, vce_points([0.0186, 2.5074], [None, 0.001]))
    assert "let p1_q3_vce_v = vecmax(v(xp1.ct) - 0)" in text
    assert "let p2_q1_vce_v = vecmax(v(vdd) - v(x_p2))" in text
    assert "let p4_q1_vbe_rev_v = vecmax(v(x_p4) - v(x_p4))" in text
    assert "vecmax(v(vdd) - v(xp3.bt))" in text
    assert len(names) == 4 * (3 * 2 + 3 + 1)
    assert sum(1 for ln in text.splitlines() if ln.startswith("C_p")) == 2


def test_the_vce_deck_without_an_npn13g2_fails(tmp_path):
    p = tmp_path / "rc.sp"
    p.write_text("* added sites: 0\n.subckt pu_rc A X VDD VSS\nR1 A X 1k\n.ends\n")
    with pytest.raises(ToolError, match="no npn13G2"):
        schematic_vce_deck(p, vce_points([0.0186], [None]))


# --- a deck's output that cannot be read ------------------------------------------------------
@pytest.mark.parametrize("script, says", [("ngspice_pullup_garbled.sh", "garbled"),
                                          ("ngspice_pullup_missing.sh", "missing from the session's output")])
def test_a_garbled_or_missing_line_fails(tmp_path, make_bin, stub_pdk, monkeypatch, script, says):
    monkeypatch.setenv("PATH", str(make_bin(ngspice=script)))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    c = pullup.candidate(RC)
    corner = read_corners()["slow"]
    with pytest.raises(ToolError, match=says):
        pullup.simulate(*pullup.rating_deck(c), corner, tmp_path / "run", "rating")


# --- the decks against hand figures on the ideal RC -------------------------------------------
@pytest.fixture(scope="module")
def rc_result(tmp_path_factory):
    """The whole study of the stand-in, one ngspice run at a time."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cand = pullup.candidate(RC)
    corners = read_corners()
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=4) as pool:
        return pullup.study_one(cand, tmp_path_factory.mktemp("pullup"), pool, [0.0186, 2.5074], corners,
                                pullup.flip_flop_pf(), pullup.vce_row())


TAU_NS = 1.0        # 1 kOhm x 1 pF; the stand-in's npn13G2 add a few fF


def test_delay_and_slew_of_both_edges_by_hand(rc_result):
    for corner in ("typ", "slow"):
        d = rc_result.drive[corner]
        for edge in ("r", "f"):
            assert d[f"{edge}1p_tpd_ps"] == pytest.approx(TAU_NS * math.log(2) * 1e3, rel=0.03)
            assert d[f"{edge}1p_slew_ps"] == pytest.approx(TAU_NS * math.log(4) * 1e3, rel=0.03)
            assert d[f"{edge}hp_slew_ps"] == pytest.approx(0.5 * TAU_NS * math.log(4) * 1e3, rel=0.03)
            assert d[f"{edge}1p_cin_ff"] == pytest.approx(10.0, rel=0.01)


def test_the_rated_load_by_hand(rc_result):
    # tau ln 4 = 2.5074 ns at C = 2.5074 ns / (1 kOhm ln 4) = 1.8087 pF
    assert rc_result.rated_pf == pytest.approx(2.5074 / math.log(4), rel=0.02)


def test_the_half_period_by_hand(rc_result):
    settle = rc_result.rated_pf * math.log(50)
    for k in ("settle_rise_ns", "settle_fall_ns"):
        assert rc_result.settle[k] == pytest.approx(settle, rel=0.03)
    assert rc_result.high_ns == pytest.approx(settle + 2.5074 / 1.2, rel=0.03)


def test_swing_at_the_rated_use_is_the_band(rc_result):
    for k, s in rc_result.swing.items():
        assert s["voh_frac"] == pytest.approx(0.98, abs=0.002), k
        assert s["vol_frac"] == pytest.approx(0.02, abs=0.002), k


def test_static_current_by_hand(rc_result):
    corners = read_corners()
    for k, s in rc_result.static.items():
        for state in ("idd_low_na", "idd_high_na"):
            assert s[state] == pytest.approx(corners[k].vdd / 1.2e6 * 1e9, rel=0.01), (k, state)


def test_vce_and_well_bias_by_hand(rc_result):
    for (corner, temp), v in rc_result.vce.items():
        for p in ("p1", "p4"):
            assert v[f"{p}_q1_vce_v"] == pytest.approx(1.32, abs=0.005)
            assert v[f"{p}_q3_vce_v"] == pytest.approx(1.5 * 1.32, abs=0.005)
            assert v[f"{p}_q1_vbe_rev_v"] == pytest.approx(0.0, abs=1e-6)
            assert v[f"{p}_well_fwd_v"] == pytest.approx(0.25 * 1.32, abs=0.002)
            assert v[f"{p}_x_min_v"] == pytest.approx(0.0, abs=0.002)
            assert v[f"{p}_x_max_v"] == pytest.approx(1.32, abs=0.002)
            assert v[f"{p}_x_rebound_frac"] == 0.0


def test_the_clock_slews_grow_by_each_flip_flop_s_load(rc_result):
    # the stand-in's own capacitance cancels in the difference from one flip-flop
    c = rc_result.clock
    cff = pullup.flip_flop_pf() + pullup.WIRE_PF
    for edge in ("r", "f"):
        for n in pullup.FLIP_FLOPS[1:]:
            grown = c[f"{edge}ff{n}_slew_ps"] - c[f"{edge}ff1_slew_ps"]
            assert grown == pytest.approx((n - 1) * cff * math.log(4) * 1e3, rel=0.05), (edge, n)


# --- the drawn cell's wiring on a candidate ----------------------------------------------------
EXTRACTION = """* stand-in extraction
.subckt jc_bibuf_x4 A X VDD VSS
Cw0 X an 1.5e-15
Cw1 b1 an 2e-15
Cw2 ng VSS 1e-16
.ends
"""


def test_wiring_goes_on_shared_nets_and_the_stand_in_net(tmp_path):
    ext = tmp_path / "jc_bibuf_x4.spice"
    ext.write_text(EXTRACTION)
    sch = tmp_path / "boot.sp"
    sch.write_text("* added sites: 2\n* wiring: bt as b1\n.subckt pu_boot A X VDD VSS\nXM1 b1 an bt bt sg13_hv_pmos w=1u l=0.4u\n"
                   "XMI an A VSS VSS sg13_hv_nmos w=1u l=0.45u\nXQ1 VDD b1 X VSS npn13G2\n.ends\n")
    w = pullup.wired(pullup.candidate(sch), pullup.wiring(ext), tmp_path / "wired")
    text = w.path.read_text()
    assert (w.name, w.wired_from) == ("boot+wiring", "boot")
    assert "Cwire0 X an 1.5e-15" in text and "Cwire1 b1 an 2e-15" in text and "Cwire2 bt an 2e-15" in text
    assert "nets the candidate lacks: ng-VSS" in text
    assert text.index("Cwire2") < text.lower().index(".ends")
    assert len(subckt(w.path).devices) == 3 + 3


@pytest.mark.parametrize("text, says", [(None, "cannot read the drawn cell's extraction"),
                                        ("Cw0 X an\n", "garbled capacitor line"),
                                        ("Cw0 X an 1.5f\n", "no number"),
                                        ("* no wiring\n", "no wiring capacitance")])
def test_a_missing_or_garbled_extraction_fails(tmp_path, text, says):
    ext = tmp_path / "jc_bibuf_x4.spice"
    if text is not None:
        ext.write_text(text)
    with pytest.raises(ToolError, match=says):
        pullup.wiring(ext)


@pytest.mark.parametrize("own, twin", [(0.020, 0.015), (0.015, 0.020)])
def test_a_candidate_takes_the_lesser_margin_of_its_wired_twin(own, twin, monkeypatch):
    a = pullup.Result(pullup.candidate(RC))
    b = pullup.Result(pullup.dataclasses.replace(a.cand, name="rc+wiring", wired_from="rc"))
    margins = {"rc": own, "rc+wiring": twin}
    monkeypatch.setattr(pullup, "summarise", lambda r, limit: summary(name=r.cand.name,
                                                                       margin_v=margins[r.cand.name]))
    mine, twins = pullup.judged([a, b], LIMIT)
    assert [s.name for s in mine] == ["rc"] and [s.name for s in twins] == ["rc+wiring"]
    assert mine[0].margin_v == min(own, twin)


@pytest.mark.parametrize("line", ["* wiring: bt as nokit", "* wiring: b1 as an", "* wiring: zz as b1"])
def test_a_stand_in_that_is_not_a_new_net_as_a_drawn_one_fails(tmp_path, line):
    sch = tmp_path / "rc.sp"
    sch.write_text(RC.read_text().replace("* added sites: 3", f"* added sites: 3\n{line}"))
    with pytest.raises(ToolError, match="not a new net as a net of the drawn cell"):
        pullup.candidate(sch)


@pytest.mark.parametrize("wired, stand_in, margin", [
    (False, False, 1.40 - 1.35 - 0.012 - 0.012), (True, False, 1.40 - 1.35 - 0.012),
    (True, True, 1.40 - 1.35)])
def test_the_allowances_of_a_new_net(wired, stand_in, margin):
    c = pullup.candidate(RC)
    c = pullup.dataclasses.replace(c, stand_ins={"bt": "b1"} if stand_in else {},
                                   new_nodes=["bt"], wired_from="rc" if wired else None)
    assert pullup.vce_margin(1.35, pullup.unwired(c), LIMIT, wired) == pytest.approx(margin)


# --- one figure of the study by hand: binmos_md1 (the chosen) rises into 1 pF ----------------
LONE_PMOS = """* binmos_md1's pull-up MP alone, its drain held at three levels of X
.param vsup = {vdd}
Vdd vdd 0 {vsup}
Vx x 0 0.24
XMP x 0 vdd vdd sg13_hv_pmos w=93.5u l=0.40u ng=17
.control
dc vx 0.24 0.961 0.36
let i = abs(i(vx))
let i24 = i[0]
let i60 = i[1]
let i96 = i[2]
echo "i24_a = $&i24"
echo "i60_a = $&i60"
echo "i96_a = $&i96"
.endc
.end
"""


def test_binmos_md1_rise_slew_into_1pf_by_hand(tmp_path):
    """MP, fully on, charges 1 pF from 20 to 80 % of VDD: C times the
    integral of dV / I(V), by Simpson's rule over MP's current at 0.24, 0.60
    and 0.96 V.  X's own capacitance (MP's drain, Q2's collector) is left
    out, so the hand figure is a little short."""
    typ = read_corners()["typ"]
    assert f"w=93.5u l=0.40u ng=17" in (ROOT / "benches" / "pullup" / "binmos_md1.sp").read_text()
    i = pullup.simulate(LONE_PMOS, ["i24_a", "i60_a", "i96_a"], typ, tmp_path / "lone", "lone MP")
    hand_s = 1e-12 * (0.72 / 6) * (1 / i["i24_a"] + 4 / i["i60_a"] + 1 / i["i96_a"])
    hand_ps = hand_s * 1e12
    c = pullup.candidate(ROOT / "benches" / "pullup" / "binmos_md1.sp")
    sim = pullup.simulate(*pullup.drive_deck(c), typ, tmp_path / "drive", "binmos drive")
    assert 0.85 < hand_ps / sim["r1p_slew_ps"] < 1.0
    assert sim["f1p_slew_ps"] < 0.6 * sim["r1p_slew_ps"]      # the fall is Q2's, not MP's


def test_a_rebound_past_the_band_by_hand(tmp_path):
    # the bump peaks at 0.3 VDD, 0.2 VDD past the band's edge at 0.1 VDD
    sch = CASES / "pullup" / "bounce.sp"
    corner = pullup.at(read_corners()["typ"], vdd=1.32, temp=-40.0)
    v = pullup.simulate(*schematic_vce_deck(sch, vce_points([0.0186], [None])), corner, tmp_path, "bounce")
    assert v["p1_x_rebound_frac"] == pytest.approx(0.2, abs=2e-3)
    assert v["p1_x_max_v"] == pytest.approx(1.32, abs=2e-3)


def test_an_edge_that_never_comes_fails_the_vce_deck(tmp_path):
    sch = CASES / "pullup" / "stuck.sp"
    corner = pullup.at(read_corners()["typ"], vdd=1.32, temp=-40.0)
    with pytest.raises(ToolError, match="x_rebound_frac"):
        pullup.simulate(*schematic_vce_deck(sch, vce_points([0.0186], [None])), corner, tmp_path, "stuck")


def test_a_swing_reading_ngspice_cannot_make_fails(tmp_path):
    c = pullup.candidate(RC)
    body, names = pullup.swing_deck(c, 0.5, 5.0, 5.0)
    late = body.replace("let tl2 = tlead + 3 * (thi + tlo)", "let tl2 = tlead + 30 * (thi + tlo)")
    assert late != body
    with pytest.raises(ToolError, match="vol_frac|voh_frac"):
        pullup.simulate(late, names, read_corners()["typ"], tmp_path, "swing")


def run_control(tmp_path, lines: list[str], names: list[str]) -> dict[str, float]:
    from jetclock.char.parse import parse
    import subprocess
    deck = tmp_path / "x.sp"
    deck.write_text("* extremes\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n" + "\n".join(lines)
                    + "\n" + "\n".join(f'echo "{n} = $&{n}"' for n in names) + "\n.endc\n.end\n")
    p = subprocess.run([shutil.which("ngspice"), "-b", deck.name], cwd=tmp_path, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    return parse(p.stdout, names)


@pytest.mark.parametrize("terms", [["1.5", "-3", "2.5"], ["2.5", "1.5", "-3"], ["-3", "2.5", "1.5"]])
def test_the_extremes_in_any_order(tmp_path, terms):
    from jetclock.benches import extreme_lines
    lines = extreme_lines(terms, "hi") + extreme_lines(terms, "lo", greatest=False)
    assert run_control(tmp_path, lines, ["hi", "lo"]) == {"hi": 2.5, "lo": -3.0}


def test_an_extreme_of_a_term_ngspice_cannot_make_is_unset(tmp_path):
    from jetclock.benches import extreme_lines
    with pytest.raises(ToolError, match="garbled|not a number"):
        run_control(tmp_path, ["let one = 1"] + extreme_lines(["one", "nosuch", "0.5"], "hi"), ["hi"])


def test_what_bars_the_wired_twin_bars_the_candidate(monkeypatch):
    a = pullup.Result(pullup.candidate(RC))
    b = pullup.Result(pullup.dataclasses.replace(a.cand, name="rc+wiring", wired_from="rc"))
    kw = {"rc": dict(), "rc+wiring": dict(idd_na=150.0, margin_v=-0.01)}
    monkeypatch.setattr(pullup, "summarise", lambda r, limit: summary(name=r.cand.name, **kw[r.cand.name]))
    mine, _ = pullup.judged([a, b], LIMIT)
    faults = mine[0].faults()
    assert faults[0] == "with the drawn wiring, static current 150 nA, past 100 nA"
    assert any(f.startswith("Vce") for f in faults)      # the lesser margin, once
    assert sum(f.startswith("with the drawn wiring, Vce") for f in faults) == 0


def test_a_flip_flop_s_clock_load_is_the_typ_liberty_s():
    assert pullup.flip_flop_pf() == pytest.approx(0.00732994 + 0.00891788, abs=2e-6)


@pytest.mark.parametrize("edit", [lambda t: t.replace("pin (GATE)", "pin (EN)"),
                                  lambda t: t.replace("cell (jc_inv_x2)", "cell (jc_inv_x9)")])
def test_a_liberty_without_the_flip_flop_s_pins_fails(tmp_path, edit):
    (tmp_path / "liberty").mkdir()
    (tmp_path / "liberty" / "jc_typ.lib").write_text(edit((ROOT / "liberty" / "jc_typ.lib").read_text()))
    with pytest.raises(ToolError, match="no readable capacitance"):
        pullup.flip_flop_pf(tmp_path)


def _devices(path: Path, prefix: str) -> dict[str, tuple]:
    out = {}
    for line in path.read_text().splitlines():
        w = line.split()
        if not w or w[0][0] in "*." or not w[0].upper().startswith(prefix):
            continue
        params = dict(x.lower().split("=") for x in w if "=" in x)
        plain = [x for x in w[1:] if "=" not in x]
        name = w[0].upper()[len(prefix) - 1:] if prefix == "XM" else w[0].upper()
        out[name] = (tuple(plain[:-1]), plain[-1].lower(), params.get("w"), params.get("l"),
                     params.get("ng", "1"), params.get("nx"))
    return out


def test_the_drawn_cell_is_the_chosen_candidate_but_for_mp_s_fingers_and_the_nand_s_stacks():
    cdl = _devices(ROOT / "netlists" / "jc_bibuf_x4.cdl", "M")
    chosen = _devices(ROOT / "benches" / "pullup" / "binmos_md1.sp", "XM")
    assert chosen.pop("MP")[2:5] == ("93.5u", "0.40u", "17")
    assert cdl.pop("MP")[2:5] == ("93.44u", "0.40u", "16")
    for g in ("MG3", "MG4"):
        nets, model, w, l, ng, _ = chosen.pop(g)
        assert (w, ng) == ("3.0u", "2")
        for half, inner in (("A", "ng1"), ("B", "ng2")):
            want = tuple(inner if n == "ng" else n for n in nets)
            assert cdl.pop(g + half) == (want, model, "1.5u", l, "1", None)
    assert cdl == chosen
    assert _devices(ROOT / "netlists" / "jc_bibuf_x4.cdl", "XQ") == \
        _devices(ROOT / "benches" / "pullup" / "binmos_md1.sp", "XQ")


def test_the_bars_are_the_rows_bounds():
    import tomllib
    locked = {r["name"]: r for r in tomllib.loads((ROOT / "signoff" / "jetclock.limits.toml").read_text())["spec"]}
    own = {r["name"]: r for r in tomllib.loads((ROOT / "signoff" / "jetclock.toml").read_text())["spec"]}
    assert (pullup.SWING_LOW, pullup.SWING_HIGH) == (locked["swing_low"]["max"], locked["swing_high"]["min"])
    assert pullup.IDD_LIMIT_NA == own["bibuf_idd_high"]["max"] == own["bibuf_idd_low"]["max"]
    assert pullup.DRAWN_SITES == 54
