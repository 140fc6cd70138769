"""jc_dlat_x1's characterisation: the constraint rule's limits (capture band,
push-out), its bisection judged again, the greater of two picked in both
orders, the held states, the session's deck, the Liberty and Verilog forms;
and one figure of each new kind against a second simulation."""

from dataclasses import replace
from pathlib import Path

import pytest

from jetclock.char import bisect, latch, liberty, pulse, verilog
from jetclock.char import cells as cells_module
from jetclock.char.cells import (CAPTURE_BAND, CELLS, CONSTRAINT_SLEWS_NS, PUSH_OUT, SLEW_NS, arcs,
                                 rated_pins)
from jetclock.char.corners import Corner
from jetclock.char.latch import leak_states
from jetclock.char.parse import parse
from jetclock.char.session import cell_data, expected, write_session
from jetclock.char.spice import CAP_POINT, lint, points, state_name, windows
from jetclock.tools import ToolError

TYP = Corner("typ", "tt", 1.2, 25.0, "typ", "typ", "typ")
VDD = TYP.vdd
KIT = Path("/kit")
# as if rated at 0.0678 pF, D's half periods 9.21 ns high and 7.809 ns low
DLAT = replace(CELLS["jc_dlat_x1"], max_cap_pf=0.0678, pulse_ns={"D": (9.21, 7.809)})


class _Drawn:
    WIDTH = 30.72       # a stand-in until the drawn cell lands


@pytest.fixture
def drawn(monkeypatch):
    monkeypatch.setattr(cells_module, "module", lambda name: _Drawn)


# --- figures as a session prints them ----------------------------------------------------
def walk(b: latch.Bisection, ok_at) -> list[int]:
    """The x of each step, as the session walks it, with ok_at(x) its outcome."""
    fail, good = b.ends_ps
    xs, lo, hi = [fail, good], fail, good
    for _ in range(b.count - 2):
        m = bisect.middle(lo, hi)
        xs.append(m)
        lo, hi = (lo, m) if ok_at(m) else (m, hi)
    return xs


def crossing_at(b: latch.Bisection) -> int:
    """Where each fake bisection flips: a figure of its own, ps."""
    base = {"setup": 400, "hold": -250, "pulse": b.ends_ps[0] + 40}[b.kind]
    return base + 10 * b.i + 3 * max(b.j, 0) + (7 if b.edge == "fall" else 0)


def fake_values(cell=DLAT, at=crossing_at, relaxed_ps=1000.0) -> dict[str, float]:
    """Every figure of the latch's session: delays 1000 + 10 i + j ps (the
    least load's figures relaxed_ps), settled ends, fixed charges, and each
    bisection flipping at at(b)."""
    v = {}
    for arc in arcs(cell):
        for p in points(cell, arc):
            for w in windows(p):
                e = w.out_edge
                v[f"{p.key}.cell_{e}_ps"] = relaxed_ps if p.j == 0 else 1000 + 10 * p.i + p.j
                v[f"{p.key}.{e}_transition_ps"] = 50.0
                v[f"{p.key}.end_{e}_v"] = VDD if e == "rise" else 0.0
                v[f"{p.key}.q_{e}_fc"] = 10.0
            v[f"{p.key}.step_ps"] = 1.0
            if (p.i, p.j) == CAP_POINT:
                for e in dict.fromkeys(w.in_edge for w in windows(p)):
                    v[f"{p.key}.qin_{e}_fc"] = 12.0
    for st in leak_states(cell):
        v[f"{cell.name}.leak.{state_name(st)}.power_pw"] = 6.0
        v[f"{cell.name}.leak.{state_name(st)}.out_v"] = VDD * st["Q"]
    for i in range(len(SLEW_NS)):
        v[f"{cell.name}.quiet.s{i}.excursion_v"] = 0.001
        for q in latch.quiet_edges(cell):
            v[f"{cell.name}.quiet.s{i}.{q.pin}_{q.edge}.q_fc"] = 1.0
            v[f"{cell.name}.quiet.s{i}.{q.pin}_{q.edge}.qin_fc"] = 2.4
    for b in latch.bisections(cell):
        v[f"{b.key}.relaxed_ps"] = v[b.relaxed_key]
        flip = at(b)
        for k, x in enumerate(walk(b, lambda x: x >= flip)):
            ok = x >= flip
            v[f"{b.key}.s{k}.x_ps"] = x
            if b.kind == "hold":
                v[f"{b.key}.s{k}.excursion_v"] = 0.0 if ok else VDD
            else:
                v[f"{b.key}.s{k}.delay_ps"] = v[b.relaxed_key] * (1.0 if ok else 1.5)
                v[f"{b.key}.s{k}.end_v"] = VDD if b.edge == "rise" else 0.0
    assert set(v) == set(expected(cell))
    return v


def bisection(kind="setup", edge="rise", i=0, j=0) -> latch.Bisection:
    return latch.Bisection(DLAT, kind, edge, i, j if kind != "pulse" else -1)


# --- the rule's limits ---------------------------------------------------------------------
@pytest.mark.parametrize("delay, pushed", [
    (1000 * (1 + PUSH_OUT), False),              # exactly 5 %: within
    (1000 * (1 + PUSH_OUT) + 0.01, True),        # just over
    (999.0, False), (0.0, True), (-1e12, True),  # never crossed
])
def test_push_out_limit(delay, pushed):
    assert latch.pushed_out(delay, 1000.0) is pushed


@pytest.mark.parametrize("end, rail, ok", [
    (VDD * (1 - CAPTURE_BAND) + 1e-9, VDD, True), (VDD * (1 - CAPTURE_BAND) - 1e-6, VDD, False),
    (VDD * CAPTURE_BAND - 1e-9, 0.0, True), (VDD * CAPTURE_BAND + 1e-6, 0.0, False),
    (VDD * 1.05, VDD, True), (-0.05, 0.0, True),
])
def test_capture_band(end, rail, ok):
    assert latch.captured(end, rail, VDD) is ok


def steps_of(b, delay, end):
    return {f"{b.key}.s0.delay_ps": delay, f"{b.key}.s0.end_v": end}


@pytest.mark.parametrize("delay, end, ok", [
    (1050.0, VDD, True),                         # at the push-out limit, captured
    (1050.01, VDD, False),                       # just pushed out
    (1000.0, VDD * 0.85, False),                 # in time, but not captured
    (1000.0, VDD * 0.95, True),
])
def test_setup_step_needs_both(delay, end, ok):
    b = bisection()
    assert latch.passes(b, steps_of(b, delay, end), 0, VDD, 1000.0) is ok


@pytest.mark.parametrize("x, ok", [(CAPTURE_BAND * VDD, True), (CAPTURE_BAND * VDD + 1e-6, False)])
def test_hold_step_is_the_excursion(x, ok):
    b = bisection("hold")
    assert latch.passes(b, {f"{b.key}.s0.excursion_v": x}, 0, VDD, 1000.0) is ok


# --- the bisection, judged again ----------------------------------------------------------------
def steps_for(b, flip):
    return [bisect.Step(x, x >= flip) for x in walk(b, lambda x: x >= flip)]


@pytest.mark.parametrize("flip", [-530, -17, 0, 1, 505, 2030])
def test_judge_finds_the_least_passing_ps(flip):
    b = bisection()
    fail, good = b.ends_ps
    assert bisect.judge(b.key, fail, good, steps_for(b, flip)) == flip


def test_judge_refuses_a_passing_fail_end():
    b = bisection()
    fail, good = b.ends_ps
    with pytest.raises(ToolError, match="failing end"):
        bisect.judge(b.key, fail, good, steps_for(b, fail))


def test_judge_takes_a_passing_fail_end_of_a_pulse():
    """A full-swing pulse of two ramps and 1 ps that already passes is the figure."""
    b = bisection("pulse", i=2)
    fail, good = b.ends_ps
    assert fail == 4180 and bisect.judge(b.key, fail, good, steps_for(b, fail), True) == fail


def test_judge_refuses_a_failing_pass_end():
    b = bisection()
    fail, good = b.ends_ps
    with pytest.raises(ToolError, match="passing end"):
        bisect.judge(b.key, fail, good, steps_for(b, good + 1))


def test_judge_refuses_a_wrong_middle():
    b = bisection()
    found = steps_for(b, 300)
    found[4] = bisect.Step(found[4].x_ps + 1, found[4].ok)
    with pytest.raises(ToolError, match="step 3 simulated"):
        bisect.judge(b.key, *b.ends_ps, found)


def test_judge_refuses_a_decision_python_does_not_share():
    b = bisection()
    found = steps_for(b, 300)
    found[2] = bisect.Step(found[2].x_ps, not found[2].ok)
    with pytest.raises(ToolError, match="not the middle"):
        bisect.judge(b.key, *b.ends_ps, found)


@pytest.mark.parametrize("cut", [1, -1])
def test_judge_refuses_a_step_count(cut):
    b = bisection()
    found = steps_for(b, 300)
    found = found[:-1] if cut < 0 else found + found[-1:]
    with pytest.raises(ToolError, match="steps, not"):
        bisect.judge(b.key, *b.ends_ps, found)


def test_brackets():
    """Ramps are 20-80 % slews / 0.6: 31 ps, 1068 ps and 4179 ps."""
    lt = DLAT.latch
    assert bisection().ends_ps == (-(31 + round(lt.closed_ns * 1e3)), 31 + round(lt.open_ns * 1e3))
    assert bisection("hold").ends_ps == (-(31 + round(lt.open_ns * 1e3)), 31 + round(lt.closed_ns * 1e3))
    assert bisection("setup", i=2, j=0).ends_ps[1] == 2105 + round(lt.open_ns * 1e3)
    assert bisection("pulse", i=1).ends_ps == (1069, 1068 + round(lt.open_ns * 1e3))
    for b in latch.bisections(DLAT):
        fail, good = b.ends_ps
        assert 2 ** (b.count - 3) < good - fail <= 2 ** (b.count - 2)


# --- figures from the session ----------------------------------------------------------------------
def test_figures_by_hand():
    v = fake_values()
    got = {k.kind: k for k in latch.constraints(DLAT, v, VDD)}
    b = bisection("setup", "fall", 2, 1)
    assert got["setup"].fall[2][1] == pytest.approx(crossing_at(b) * 1e-3)
    assert got["hold"].rise[1][2] == pytest.approx(crossing_at(bisection("hold", "rise", 1, 2)) * 1e-3)
    assert len(got["pulse"].rise) == len(CONSTRAINT_SLEWS_NS)


def rewalk(v, b, delay_of):
    """b's steps walked again by the session's rule, Q's delay at x being
    delay_of(x) (ps) and its end captured."""
    rel = v[b.relaxed_key]
    for k, x in enumerate(walk(b, lambda x: delay_of(x) <= (1 + PUSH_OUT) * rel)):
        v[f"{b.key}.s{k}.x_ps"] = x
        v[f"{b.key}.s{k}.delay_ps"] = delay_of(x)
        v[f"{b.key}.s{k}.end_v"] = VDD if b.edge == "rise" else 0.0
    return v


@pytest.mark.parametrize("over, setup", [(0.0, 700), (0.01, 701)])
def test_exactly_five_percent_is_a_pass_and_just_over_a_fail(over, setup):
    """Q's delay falls by 0.1 ps a ps of setup and is pushed out by exactly
    5 % at 700 ps: the setup is 700 ps; 0.01 ps later, it is 701 ps."""
    b = bisection()
    v = rewalk(fake_values(), b, lambda x: 1000 * (1 + PUSH_OUT) + over + (700 - x) * 0.1)
    assert latch.figure_ps(b, v, VDD) == setup


def test_a_decision_python_does_not_share_fails():
    """The session took the exact 5 % step as failing: Python, which takes
    it as passing, finds the next step off its middle."""
    b = bisection()
    v = rewalk(fake_values(), b, lambda x: 1000 * (1 + PUSH_OUT) + 0.01 + (700 - x) * 0.1)
    k = next(k for k in range(b.count) if v[f"{b.key}.s{k}.x_ps"] == 700)
    v[f"{b.key}.s{k}.delay_ps"] = 1000 * (1 + PUSH_OUT)
    with pytest.raises(ToolError, match="not the middle"):
        latch.figure_ps(b, v, VDD)


def test_a_value_not_captured_fails_the_step():
    b = bisection("setup", "fall")
    v = fake_values(at=lambda x: 700 if x.key == b.key else crossing_at(x))
    k = next(k for k in range(b.count) if v[f"{b.key}.s{k}.x_ps"] == 700)
    v[f"{b.key}.s{k}.end_v"] = VDD * (CAPTURE_BAND + 0.01)           # D fell, Q stayed high
    with pytest.raises(ToolError, match="not the middle"):
        latch.figure_ps(b, v, VDD)


def test_the_relaxed_figure_must_be_the_table_s():
    v = fake_values()
    b = bisection("hold", "fall", 1, 1)
    v[f"{b.key}.relaxed_ps"] += 1
    with pytest.raises(ToolError, match="not the table's"):
        latch.figure_ps(b, v, VDD)


@pytest.mark.parametrize("rise, fall", [(611, 605), (605, 611)])
def test_pulse_takes_the_greater_data_level(rise, fall):
    def at(b):
        return {"rise": rise, "fall": fall}[b.edge] if b.kind == "pulse" and b.i == 0 else crossing_at(b)
    (pulse_width,) = [k for k in latch.constraints(DLAT, fake_values(at=at), VDD) if k.kind == "pulse"]
    assert pulse_width.rise[0] == pytest.approx(0.611)


@pytest.mark.parametrize("transparent, closed", [(23.0, 2.4), (2.4, 23.0)])
def test_data_capacitance_is_the_greater_mode(drawn, transparent, closed):
    v = fake_values()
    for k in v:
        if k.endswith(".s3l3.qin_rise_fc") and ".D.Q." in k:
            v[k] = transparent
        if ".quiet.s3.D_rise.qin_fc" in k:
            v[k] = closed
    d = cell_data(DLAT, TYP, v)
    assert d.cap_pf["D"][0] == pytest.approx(23.0 / VDD * 1e-3)


@pytest.mark.parametrize("switching, quiet", [(12.0, 9.5), (9.5, 12.0)])
def test_enable_capacitance_is_the_greater_mode(drawn, switching, quiet):
    v = fake_values()
    for k in v:
        if k.endswith(".s3l3.qin_rise_fc") and ".GATE.Q." in k:
            v[k] = switching
        if ".quiet.s3.GATE_rise.qin_fc" in k:
            v[k] = quiet
    assert cell_data(DLAT, TYP, v).cap_pf["GATE"][0] == pytest.approx(12.0 / VDD * 1e-3)


def test_enable_arc_energy_leaves_out_the_enable_s_own(drawn):
    """Q's GATE arc: 1.2 V x 10 fC less the load's C V^2 (rise), less GATE's
    own quiet rise, 1.2 V x 1 fC; leakage 6 pW over the windows is 1e-8 pJ."""
    d = cell_data(DLAT, TYP, fake_values())
    (g,) = [a for a in d.arcs if a.related == "GATE"]
    assert g.timing == "rising_edge" and g.sense == "non_unate"
    assert g.tables["fall_power"][0][0] == pytest.approx((12.0 - 1.2) * 1e-3, abs=1e-6)
    assert g.tables["rise_power"][0][0] == pytest.approx((12.0 - 1.44 - 1.2) * 1e-3, abs=1e-6)
    rise, fall, when = d.passive["D"]
    assert when == "!GATE" and d.passive["GATE"][2] == ""
    assert rise[0] == pytest.approx(1.2e-3, abs=1e-6)


def test_a_lost_held_state_fails(drawn):
    v = fake_values()
    v["jc_dlat_x1.leak.Dl_GATEl_Qh.out_v"] = 0.3
    with pytest.raises(ToolError, match="lost the stored level"):
        cell_data(DLAT, TYP, v)


def test_a_quiet_edge_that_moves_the_output_fails(drawn):
    v = fake_values()
    v["jc_dlat_x1.quiet.s5.excursion_v"] = CAPTURE_BAND * VDD + 0.001
    with pytest.raises(ToolError, match="moved the output"):
        cell_data(DLAT, TYP, v)


def test_leak_states_and_their_sweeps():
    states = leak_states(DLAT)
    assert [state_name(s) for s in states] == ["Dl_GATEl_Ql", "Dl_GATEl_Qh", "Dl_GATEh_Ql",
                                               "Dh_GATEl_Ql", "Dh_GATEl_Qh", "Dh_GATEh_Qh"]
    # (from, to, enable): a held level comes from a transparent state at that level
    assert [latch.sweep_levels(s, DLAT) for s in states] == [(0, 0, 0), (1, 0, 0), (0, 0, 1),
                                                             (0, 1, 0), (1, 1, 0), (1, 1, 1)]


def test_arcs_and_rated_pins():
    d, g = arcs(DLAT)
    assert (d.related, d.side, d.timing) == ("D", (("GATE", 1),), "combinational")
    assert (g.related, g.side, g.timing, g.sense) == ("GATE", (), "rising_edge", "non_unate")
    assert rated_pins(DLAT) == ("D",)


def test_rated_half_period_only_on_the_data(monkeypatch):
    """pulse.pin_widths takes the transparent arc only; GATE states none."""
    p = pulse.pulse_point(DLAT, arcs(DLAT)[0])
    monkeypatch.setattr(pulse, "settle_ns", lambda p, e, vdd, v: 5.0 if e == "rise" else 3.0)
    got = pulse.pin_widths(DLAT, TYP, {})
    assert list(got) == ["D"] and got["D"] == (pulse.width_ns(5.0, p.slew_ns), pulse.width_ns(3.0, p.slew_ns))


def test_missing_figure_fails(drawn):
    v = fake_values()
    del v["jc_dlat_x1.setup.rise.c1r2.s5.end_v"]
    with pytest.raises(KeyError):
        cell_data(DLAT, TYP, v)


# --- the session's deck -----------------------------------------------------------------------------
def latch_session(tmp_path):
    return write_session([DLAT], TYP, KIT, {DLAT.name: Path("/x/jc_dlat_x1.spice")}, tmp_path / "run")


def test_session_deck_is_fit(tmp_path):
    deck, names = latch_session(tmp_path)
    text = deck.read_text()
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    assert lint(text, circuits) == []
    trials = sum(b.count for b in latch.bisections(DLAT))
    assert text.count("\n  tran ") == 2 * 49 and text.count("\ntran ") == trials + len(SLEW_NS)
    assert text.count("\ndc ") == 6 and text.count("\ndestroy all") == 2 * 49 + trials + 7 + 6
    assert names == expected(DLAT) and len(set(names)) == len(names)
    assert ".save v(q)" in circuits["jc_dlat_x1.race.cir"]


def test_relaxed_figures_are_kept_where_the_constraints_read_them(tmp_path):
    deck, _ = latch_session(tmp_path)
    text = deck.read_text()
    for b in latch.bisections(DLAT):
        assert f"set rel = ${b.relaxed_var}" in text
        assert text.index(f'set {b.relaxed_var} = "$&vd') < text.index(f"set rel = ${b.relaxed_var}")
    assert text.count('set rel_jc_dlat_x1_') == 2 * 2 * len(CONSTRAINT_SLEWS_NS)      # two arcs, two edges


def test_lint_finds_a_missing_destroy_after_a_sweep(tmp_path):
    deck, _ = latch_session(tmp_path)
    text = deck.read_text()
    k = text.rfind("destroy all")
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    assert any("no destroy all" in p for p in lint(text[:k] + text[k + 11:], circuits))


def session_text(v, names):
    return "".join(f"{n} = {v[n]:.6g}\n" for n in names)


def test_parse_of_a_whole_session():
    v = fake_values()
    names = expected(DLAT)
    got = parse(session_text(v, names), names)
    assert latch.figure_ps(bisection("pulse", "fall", 1), got, VDD) == crossing_at(bisection("pulse", "fall", 1))


@pytest.mark.parametrize("edit, says", [
    (lambda t: t.replace("jc_dlat_x1.hold.fall.c2r2.s4.excursion_v = ", "jc_dlat_x1.hold.fall.c2r2.s4.excursion_v =  "),
     "garbled"),
    (lambda t: t.replace("jc_dlat_x1.setup.rise.c0r0.s3.delay_ps = ", "jc_dlat_x1.setup.rise.c0r0.s3.delay_ps = x"),
     "not a number"),
    (lambda t: "\n".join(ln for ln in t.splitlines() if not ln.startswith("jc_dlat_x1.pulse.rise.c2.s7.")),
     "missing"),
    (lambda t: t.replace("jc_dlat_x1.leak.Dh_GATEl_Qh.out_v = 1.2", "jc_dlat_x1.leak.Dh_GATEl_Qh.out_v = nan"),
     "not finite"),
])
def test_a_garbled_or_missing_line_fails(edit, says):
    names = expected(DLAT)
    text = edit(session_text(fake_values(), names))
    with pytest.raises(ToolError, match=says):
        parse(text, names)


# --- Liberty and Verilog ------------------------------------------------------------------------------
def written(tmp_path, v=None):
    d = cell_data(DLAT, TYP, v or fake_values())
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, {DLAT.name: liberty.cell_block(d)}, [DLAT.name])
    return f


def test_liberty_latch_form(tmp_path, drawn):
    lib = liberty.read(written(tmp_path).read_text())
    (c,) = lib.find("cell", "jc_dlat_x1")
    (lt,) = c.find("latch")
    assert lt.args == ["IQ", "IQN"] and lt.attrs == {"enable": "GATE", "data_in": "D"}
    (q,) = c.find("pin", "Q")
    assert q.attrs["function"] == "IQ"
    kinds = {t.attrs["related_pin"]: (t.attrs["timing_type"], t.attrs["timing_sense"]) for t in q.find("timing")}
    assert kinds == {"D": ("combinational", "positive_unate"), "GATE": ("rising_edge", "non_unate")}
    (d,) = c.find("pin", "D")
    (g,) = c.find("pin", "GATE")
    assert g.attrs["clock"] == "true" and "clock" not in d.attrs
    assert (d.attrs["min_pulse_width_high"], d.attrs["min_pulse_width_low"]) == ("9.21", "7.809")
    assert not any(k.startswith("min_pulse_width") for k in g.attrs)
    assert sorted(t.attrs["timing_type"] for t in d.find("timing")) == ["hold_falling", "setup_falling"]
    (w,) = g.find("timing")
    assert w.attrs["timing_type"] == "min_pulse_width" and not w.find("fall_constraint")
    setup = [t for t in d.find("timing") if t.attrs["timing_type"] == "setup_falling"][0]
    i1, i2, rows = liberty.table(setup.find("fall_constraint")[0])
    assert i1 == i2 == list(CONSTRAINT_SLEWS_NS)
    assert rows[2][0] == pytest.approx(crossing_at(bisection("setup", "fall", 2, 0)) * 1e-3)
    assert d.find("internal_power")[0].attrs["when"] == "!GATE"
    assert len(c.find("leakage_power")) == 6


def test_verilog_latch_model(tmp_path, drawn):
    lib = liberty.read(written(tmp_path).read_text())
    text = verilog.model(DLAT, lib, "liberty/jc_typ.lib")
    assert "  always @(D or GATE)\n    if (GATE) iq = D;\n  assign Q = iq;" in text
    # point (3, 3): 1000 + 30 + 3 ps; limits at index 1: the greater of D's rise and fall
    assert "(D => Q) = (1.033, 1.033);" in text
    assert "(posedge GATE => (Q +: D)) = (1.033, 1.033);" in text
    s = max(crossing_at(bisection("setup", e, 1, 1)) for e in ("rise", "fall")) * 1e-3
    h = max(crossing_at(bisection("hold", e, 1, 1)) for e in ("rise", "fall")) * 1e-3
    w = max(crossing_at(bisection("pulse", e, 1)) for e in ("rise", "fall")) * 1e-3
    assert f"$setuphold(negedge GATE, D, {s:.3f}, {h:.3f});" in text
    assert f"$width(posedge GATE, {w:.3f});" in text


@pytest.mark.parametrize("rise, fall", [(450, 420), (420, 450)])
def test_verilog_setup_is_the_greater_edge(tmp_path, drawn, rise, fall):
    def at(b):
        return {"rise": rise, "fall": fall}[b.edge] if (b.kind, b.i, b.j) == ("setup", 1, 1) else crossing_at(b)
    text = verilog.model(DLAT, liberty.read(written(tmp_path, fake_values(at=at)).read_text()), "x")
    assert "$setuphold(negedge GATE, D, 0.450, " in text


def test_verilog_without_a_hold_fails(tmp_path, drawn):
    text = written(tmp_path).read_text().replace("timing_type : hold_falling;", "timing_type : hold_rising;")
    with pytest.raises(ToolError, match="hold_falling is missing"):
        verilog.model(DLAT, liberty.read(text), "x")


# --- one figure of each new kind against a second simulation ----------------------------------------
SEP_STEP_PS = 2         # the second deck's longest step
SEP_MARGIN_PS = 10      # each figure is tried this far either side
SEP_STOP_NS = 10.0


@pytest.fixture
def standin_netlist(tmp_path) -> Path:
    """jc_dlat_x1 until its layout lands: the schematic's latch core with its
    MOS as the kit's subcircuits, before the extracted jc_bibuf_x4."""
    from conftest import ROOT
    bibuf = ROOT / "build" / "extracted" / "jc_bibuf_x4.spice"
    if not bibuf.is_file():
        from jetclock.build import build
        build(["jc_bibuf_x4"], tmp_path / "built", 1)
    lines = []
    for ln in (ROOT / "netlists" / "jc_dlat_x1.cdl").read_text().splitlines():
        words = ln.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].upper() == "M":
            words = ["X" + words[0][1:], *words[1:6], *(w for w in words[6:] if w[:3] not in ("ng=", "m=1"))]
        lines.append(" ".join(words))
    net = tmp_path / "jc_dlat_x1.spice"
    net.write_text("\n".join(lines) + "\n" + bibuf.read_text())
    return net


KEEP = ("setup.rise.c0r0", "setup.fall.c0r0", "hold.rise.c0r0", "hold.fall.c0r0",
        "pulse.rise.c0", "pulse.fall.c0")


def product_figures(tmp_path, netlist, monkeypatch):
    """The characteriser's own session at typ, cut to the points and
    bisections that the second deck repeats: (corner, kit, constraint
    figures in ps by KEEP, GATE->Q delays at the greatest slew in ps)."""
    from jetclock.char import spice
    from jetclock.char.corners import read_corners
    from jetclock.char.run import run_session
    from jetclock.tools import pdk_root
    typ = read_corners()["typ"]
    every = latch.bisections
    monkeypatch.setattr(latch, "bisections", lambda c: [b for b in every(c) if b.key.endswith(KEEP)])

    def few(cell, arc):
        return [p for p in spice.points(cell, arc) if (p.i, p.j) in ((0, 0), (6, 0), CAP_POINT)]
    kit = pdk_root()
    d, names = write_session([DLAT], typ, kit, {DLAT.name: netlist}, tmp_path / "product", pts=few)
    v = run_session(d, names, kit, "second-simulation test")
    fig = {b.key.split(".", 1)[1]: latch.figure_ps(b, v, typ.vdd) for b in latch.bisections(DLAT)}
    gq = {e: v[f"jc_dlat_x1.GATE.Q.s6l0.cell_{e}_ps"] for e in ("rise", "fall")}
    return typ, kit, fig, gq


def second_deck(typ, kit, netlist, trials) -> str:
    """One transient, an instance of the cell a trial, each with its own
    straight-ramp sources; trials: name -> (D's PWL, GATE's PWL) in (ns, V)."""
    lines = [f"* second simulation of jc_dlat_x1 at {typ.name}", *typ.model_lines(kit),
             ".option method=gear", f".temp {typ.temp}", f".include {netlist}",
             f".param vsup = {typ.vdd}", ".param cload = 1f", "Vdd vdd 0 {vsup}"]
    for name, (d, g) in trials.items():
        for pin, pts in (("d", d), ("g", g)):
            lines.append(f"V{pin}_{name} {pin}_{name} 0 pwl("
                         + " ".join(f"{t:.6f}n {u:.6g}" for t, u in pts) + ")")
        lines += [f"X_{name} d_{name} g_{name} q_{name} vdd 0 jc_dlat_x1", f"C_{name} q_{name} 0 {{cload}}"]
    lines += [".save " + " ".join(f"v(q_{n})" for n in trials), ".control", "set num_threads=1",
              f"tran {SEP_STEP_PS}p {SEP_STOP_NS}n 0 {SEP_STEP_PS}p"]
    v = typ.vdd
    for n in trials:
        lines += ["let up = -1", "let dn = -1",
                  f"meas tran up when v(q_{n})={v / 2} rise=LAST",
                  f"meas tran dn when v(q_{n})={v / 2} fall=LAST",
                  f"meas tran end find v(q_{n}) at={SEP_STOP_NS - 0.01}n",
                  f"meas tran hi max v(q_{n})", f"meas tran lo min v(q_{n})"]
        lines += [f'echo "{n} {k} = $&{k}"' for k in ("up", "dn", "end", "hi", "lo")]
    return "\n".join(lines + [".endc", ".end", ""])


def ramp(t50, ns, v0, v1):
    """A straight ramp of full duration ns whose 50 % point is t50."""
    return [(t50 - ns / 2, v0), (t50 + ns / 2, v1)]


def ramp_of(i: int) -> float:
    from jetclock.char.spice import ramp_ns
    return ramp_ns(SLEW_NS[i])


def opening(v, level, width, slew_i):
    """GATE falls at 0.3 ns, D moves to level at 1 ns, GATE rises from 1.2 ns
    with slew index slew_i (and falls width later, 50 % to 50 %): (trial,
    GATE's rising 50 % point)."""
    r0, r = ramp_of(0), ramp_of(slew_i)
    t50 = 1.2 + r / 2
    d = [(0, v * (1 - level)), *ramp(1, r0, v * (1 - level), v * level)]
    g = [(0, v), *ramp(0.3, r0, v, 0), *ramp(t50, r, 0, v)]
    if width is not None:
        g += ramp(t50 + width, r, v, 0)
    return (d, g), t50


@pytest.mark.xfail(strict=True, reason="listed miss, design review U5b-1: since m drives the redrawn "
                   "jc_bibuf_x4's 52 fF, a hold trial 10 ps past the characteriser's figure leaves m "
                   "between the rails and Q falls 7 ns after GATE, past the 1.5 ns tail that judged it")
def test_one_figure_of_each_kind_against_a_second_simulation(tmp_path, standin_netlist, monkeypatch):
    """At typ, fastest slews, 1 fF, on the stand-in netlist: D rising the
    setup + 10 ps before GATE falls is captured with Q no more than 5 % late,
    10 ps short of it not; D falling the hold + 10 ps after GATE falls leaves
    Q high, 10 ps short of it not; a GATE pulse of the width + 10 ps stores
    either level in time, 10 ps short it fails the level that set the
    width; GATE->Q at the greatest slew within 2 % on each edge.  The rise
    and fall setups (and holds) lie more than 20 ps apart and the two GATE->Q
    edges more than 4 %: a factor 2 or a swapped edge lands outside."""
    import re
    import shutil
    import subprocess
    from jetclock.char.spice import spiceinit
    typ, kit, fig, gq = product_figures(tmp_path, standin_netlist, monkeypatch)
    v, r0, m = typ.vdd, ramp_of(0), SEP_MARGIN_PS * 1e-3
    assert abs(fig["setup.rise.c0r0"] - fig["setup.fall.c0r0"]) > 2 * SEP_MARGIN_PS
    assert abs(fig["hold.rise.c0r0"] - fig["hold.fall.c0r0"]) > 2 * SEP_MARGIN_PS
    assert abs(gq["rise"] / gq["fall"] - 1) > 0.04
    s, h = fig["setup.rise.c0r0"] * 1e-3, fig["hold.fall.c0r0"] * 1e-3
    which = max(("rise", "fall"), key=lambda e: fig[f"pulse.{e}.c0"])
    w = fig[f"pulse.{which}.c0"] * 1e-3
    trials = {"rel_dq": ([(0, 0), *ramp(1, r0, 0, v)], [(0, v), (SEP_STOP_NS, v)])}
    for tag, x in (("s_ok", s + m), ("s_bad", s - m)):
        trials[tag] = ([(0, 0), *ramp(1, r0, 0, v)], [(0, v), *ramp(1 + x, r0, v, 0)])
    for tag, x in (("h_ok", h + m), ("h_bad", h - m)):
        trials[tag] = ([(0, v), *ramp(2 + x, r0, v, 0)], [(0, v), *ramp(2, r0, v, 0)])
    starts = {}
    for e, level in (("rise", 1), ("fall", 0)):
        trials[f"rel_gq_{e}"], starts[e] = opening(v, level, None, 0)
        trials[f"p_ok_{e}"], _ = opening(v, level, w + m, 0)
        trials[f"gq6_{e}"], starts[f"6{e}"] = opening(v, level, None, 6)
    trials["p_bad"], _ = opening(v, int(which == "rise"), w - m, 0)
    d = tmp_path / "second"
    d.mkdir()
    (d / "second.sp").write_text(second_deck(typ, kit, standin_netlist, trials))
    (d / ".spiceinit").write_text(spiceinit(kit))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    p = subprocess.run([ngspice, "-b", "second.sp"], cwd=d, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    got = {(n, k): float(x) for n, k, x in re.findall(r"^(\w+) (up|dn|end|hi|lo) = (\S+)$", p.stdout, re.M)}
    assert p.returncode == 0 and len(got) == 5 * len(trials), p.stdout[-3000:] + p.stderr[-2000:]

    def delay(n, edge, start):
        return got[n, "up" if edge == "rise" else "dn"] * 1e9 - start

    def in_time(n, edge, start, relaxed):
        return 0 < delay(n, edge, start) <= (1 + PUSH_OUT) * relaxed

    def stored(n, level):
        return abs(got[n, "end"] - v * level) <= CAPTURE_BAND * v
    rel_dq = delay("rel_dq", "rise", 1)
    assert stored("s_ok", 1) and in_time("s_ok", "rise", 1, rel_dq)
    assert not (stored("s_bad", 1) and in_time("s_bad", "rise", 1, rel_dq))
    assert got["h_ok", "lo"] >= v * (1 - CAPTURE_BAND)
    assert got["h_bad", "lo"] < v * (1 - CAPTURE_BAND)
    for e, level in (("rise", 1), ("fall", 0)):
        rel = delay(f"rel_gq_{e}", e, starts[e])
        assert stored(f"p_ok_{e}", level) and in_time(f"p_ok_{e}", e, starts[e], rel)
        if e == which:
            assert not (stored("p_bad", level) and in_time("p_bad", e, starts[e], rel))
        assert gq[e] == pytest.approx(delay(f"gq6_{e}", e, starts[f"6{e}"]) * 1e3, rel=0.02)


HELD = {"!D&!GATE&Q": (0, 1), "D&!GATE&Q": (1, 1)}      # when: (D, stored level)


@pytest.fixture
def extracted_dlat(tmp_path) -> Path:
    """The drawn jc_dlat_x1 as signoff extracts it into build/extracted; built
    first when build/ lacks it (the build's Tcl goes under tmp_path)."""
    from conftest import ROOT
    net = ROOT / "build" / "extracted" / "jc_dlat_x1.spice"
    if not net.is_file():
        from jetclock.build import build
        build(["jc_dlat_x1"], tmp_path / "built", 1)
    return net


HELD_WRITE_NS = (5, 10)     # GATE closes, then D takes its held value
HELD_STOP_US = 20           # the keeper's nodes settle within microseconds


def held_leakage_deck(fast, kit, netlist) -> str:
    """One transient: an instance a held state, each from its own supply;
    GATE is open while D writes the stored level, closes, then D moves to its
    held value; the supply current is averaged over the last microsecond."""
    v = fast.vdd
    close, move = HELD_WRITE_NS
    stop = HELD_STOP_US
    lines = [f"* held leakage of jc_dlat_x1 at {fast.name}", *fast.model_lines(kit),
             ".option method=gear", f".temp {fast.temp}", f".include {netlist}",
             f"Vg g 0 pwl(0 {v} {close}n {v} {close + 0.1}n 0)"]
    for k, (d, level) in enumerate(HELD.values()):
        lines += [f"Vdd{k} vdd{k} 0 {v}",
                  f"Vd{k} d{k} 0 pwl(0 {v * level} {move}n {v * level} {move + 0.1}n {v * d})",
                  f"X{k} d{k} g q{k} vdd{k} 0 jc_dlat_x1"]
    lines += [".control", "set num_threads=1", f"tran 0.1n {stop}u 0 200n"]
    for k in range(len(HELD)):
        lines += [f"meas tran i{k} avg i(vdd{k}) from={stop - 1}u to={stop}u",
                  f"meas tran q{k}e find v(q{k}) at={stop}u",
                  f"let p{k} = -i{k} * {v} * 1e12", f'echo "held{k}_pw = $&p{k}"',
                  f'echo "held{k}_q = $&q{k}e"']
    return "\n".join(lines + [".endc", ".end", ""])


def test_held_leakage_against_a_second_simulation(tmp_path, extracted_dlat):
    """signoff's arcs leave out the latch's held states (its DC operating point
    loses them): each is checked here at fast, where leakage is greatest,
    against a long transient that writes and holds each state instead of the
    characteriser's DC sweep, within 2 %; the two states differ by more than
    twice that (9.8 % at fast since unit 5b)."""
    import re
    import shutil
    import subprocess
    from conftest import ROOT
    from jetclock.char.corners import read_corners
    from jetclock.char.spice import spiceinit
    from jetclock.tools import pdk_root
    fast, kit = read_corners()["fast"], pdk_root()
    lib = liberty.read((ROOT / "liberty" / "jc_fast.lib").read_text())
    (cell,) = lib.find("cell", "jc_dlat_x1")
    table = {g.attrs["when"].strip('"'): float(g.attrs["value"]) for g in cell.find("leakage_power")}
    want = [table[w] for w in HELD]
    assert abs(want[0] / want[1] - 1) > 0.04
    (tmp_path / "held.sp").write_text(held_leakage_deck(fast, kit, extracted_dlat))
    (tmp_path / ".spiceinit").write_text(spiceinit(kit))
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    p = subprocess.run([ngspice, "-b", "held.sp"], cwd=tmp_path, capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    got = dict(re.findall(r"^(held\d_(?:pw|q)) = (\S+)$", p.stdout, re.M))
    assert p.returncode == 0 and len(got) == 2 * len(HELD), p.stdout[-2000:] + p.stderr[-1000:]
    for k, ((d, level), pw) in enumerate(zip(HELD.values(), want)):
        assert abs(float(got[f"held{k}_q"]) - fast.vdd * level) < 0.1 * fast.vdd
        assert float(got[f"held{k}_pw"]) == pytest.approx(pw, rel=0.02)
