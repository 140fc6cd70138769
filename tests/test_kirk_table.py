"""python -m jetclock kirk: its rows, misses and bench order on stand-in figures;
the rise bench on the BCD-5 port's schematic against a hand calculation."""

import pytest

from jetclock import kirk, kirktable
from jetclock.kirkcircuit import PullUp
from jetclock.tools import ToolError

FIGS = {"beta_f": 800.0, "ikf_ma": 2.0, "vbe_on_v": 0.8, "tau_f_ps": 0.5, "c_c_ff": 2.0,
        "c_cs_ff": 1.5, "r_c_ohm": 100.0, "i_ds_ma": 0.1, "i_mm1_ma": 0.1, "c_1_ff": 15.0}
LIBRARY = PullUp("jc_bibuf_x4", "build/extracted/jc_bibuf_x4.spice", None, None, (), (), 93.44, 16,
                 "no Q1: no npn13G2 has its collector on VDD and its emitter on X")
PORT = PullUp("pu_drawn", "benches/pullup/drawn.sp", "XQ1", "b1", ("XMM1",), ("VDD",), 4.0, 1, None)
RISE = {"tpd_rise_ps": 400.0, "v_s_v": 0.4, "ic_peak_ma": 3.0, "x0_v": 0.0, "t_off_ps": 900.0,
        "vb1_half_v": 1.19}
IDEAL = {"tpd_body_ps": 250.0, "t_on_ps": 30.0, "ic_peak_ma": 8.0, "vb_half_v": 1.35}


def stand_in(calls):
    def run(bench, corner, temp, params=None, folder="study"):
        calls.append((bench, corner, dict(params or {}), folder))
        if bench == "rise":
            return dict(RISE)
        if bench == "fig41":
            return dict(IDEAL)
        return {k: FIGS[k] for k in kirktable.PARAM_BENCHES[bench]}
    return run


def test_ids_is_biased_at_gummels_turn_on_voltage():
    calls = []
    figs = kirktable.parameters("typ", stand_in(calls))
    assert figs == FIGS
    assert [c[0] for c in calls] == ["gummel", "ft", "caps", "rc", "ids"]
    assert calls[-1][2] == {"vb1": "0.8000"}
    assert all(c[3] == "kirk" for c in calls)


def test_a_bench_without_its_figure_fails():
    def run(bench, corner, temp, params=None, folder="study"):
        out = {k: FIGS[k] for k in kirktable.PARAM_BENCHES[bench]}
        out.pop("tau_f_ps", None)
        return out
    with pytest.raises(ToolError, match="tau_f_ps"):
        kirktable.parameters("typ", run)


@pytest.mark.parametrize("i_ds, ok", [(0.10499, True), (0.10501, False), (0.09501, True),
                                       (0.09499, False), (0.0, False)])
def test_the_source_on_b1_must_carry_mm1s_current(i_ds, ok):
    """ids.sp's source on b1 against MM1's own drain current (0.1 mA), just
    either side of 5 % in both directions; 0 is a source on a node that is not MM1's."""
    def run(bench, corner, temp, params=None, folder="study"):
        out = {k: FIGS[k] for k in kirktable.PARAM_BENCHES[bench]}
        return {**out, "i_ds_ma": i_ds} if bench == "ids" else out
    if ok:
        assert kirktable.parameters("typ", run)["i_ds_ma"] == i_ds
    else:
        with pytest.raises(ToolError, match="not on MM1's drain"):
            kirktable.parameters("typ", run)


def test_ids_without_mm1s_current_fails():
    def run(bench, corner, temp, params=None, folder="study"):
        out = {k: FIGS[k] for k in kirktable.PARAM_BENCHES[bench]}
        out.pop("i_mm1_ma", None)
        return out
    with pytest.raises(ToolError, match="i_mm1_ma"):
        kirktable.parameters("typ", run)


def test_measure_refuses_a_circuit_without_q1_before_any_run(extracted):
    extracted("jc_bibuf_x4")
    calls = []
    with pytest.raises(ToolError, match="no Q1"):
        kirktable.measure(2, stand_in(calls), circuit="jc_bibuf_x4")
    assert calls == []


def test_write_fails_when_the_library_cell_has_q1_again(monkeypatch, tmp_path):
    monkeypatch.setattr(kirktable, "survey", lambda: [
        PullUp("jc_bibuf_x4", "build/extracted/jc_bibuf_x4.spice", "XQ1", "b1", ("X7",), ("VDD",),
               0.0, 0, None), PORT])
    with pytest.raises(ToolError, match="has the model's Q1 again"):
        kirktable.write("t", tmp_path / "k.md", 1)
    assert not (tmp_path / "k.md").exists()


def test_ids_needs_vbe_on():
    def run(bench, corner, temp, params=None, folder="study"):
        return {"beta_f": 800.0} if bench == "gummel" else {}
    with pytest.raises(ToolError, match="vbe_on_v"):
        kirktable.parameters("typ", run)


def test_measure_rows_every_corner_and_load():
    calls = []
    figs, rows = kirktable.measure(2, stand_in(calls))
    assert set(figs) == set(kirktable.CORNERS)
    assert [(r.corner, r.load_pf) for r in rows] == [
        (c, l) for c in kirktable.CORNERS for l in kirktable.LOADS_PF]
    rise = [c for c in calls if c[0] == "rise"]
    assert {c[2]["cl"] for c in rise} == {f"{l:g}p" for l in kirktable.LOADS_PF}
    # the model's own circuit gets the corner's I_DS and V_BE(on) and the cell's V_S
    ideal = [c for c in calls if c[0] == "fig41"]
    assert len(ideal) == len(rows)
    assert all(c[2]["ids"] == "0.0001" and c[2]["vs"] == "0.4" and c[2]["vbe_on"] == "0.8"
               for c in ideal)


def test_row_carries_the_model_at_the_measured_swing():
    p = kirk.from_figures(FIGS)
    r = kirktable.row("typ", 10.0, p, RISE, IDEAL)
    assert r.model_ps == pytest.approx(kirk.tau_d(p, 10e-12, 0.4) * 1e12)
    assert r.empirical_ps == pytest.approx(kirk.tau_d_empirical(p, 10e-12, 0.4) * 1e12)
    assert r.ratio == pytest.approx(kirk.criterion(p, 10e-12, 0.4))
    assert r.sim_ps == 400.0 and r.v_s == 0.4
    # A that makes (4.1) give the simulated delay gives it back
    assert kirk.tau_d_empirical(p, 10e-12, 0.4, a=r.a_fit) * 1e12 == pytest.approx(400.0)
    assert r.body_ps == pytest.approx(r.model_ps - kirk.turn_on(p) * 1e12)
    assert r.fig41_ps == 250.0 and r.fig41_peak_ma == 8.0
    assert r.base_half_v == 1.19 and r.fig41_base_half_v == 1.35
    assert r.exact_ps == pytest.approx(kirk.tau_d_exact(p, 10e-12, 0.4) * 1e12)

def test_row_without_a_rise_figure_fails():
    p = kirk.from_figures(FIGS)
    with pytest.raises(ToolError, match="v_s_v"):
        kirktable.row("typ", 1.0, p, {"tpd_rise_ps": 400.0, "ic_peak_ma": 3.0}, IDEAL)
    with pytest.raises(ToolError, match="fig41 bench printed no tpd_body_ps"):
        kirktable.row("typ", 1.0, p, RISE, {"ic_peak_ma": 8.0, "vb_half_v": 1.35})


def test_error_sign_in_both_orders():
    assert kirktable.error_pct(110.0, 100.0) == pytest.approx(10.0)
    assert kirktable.error_pct(100.0, 110.0) == pytest.approx(-9.0909, rel=1e-4)


@pytest.mark.parametrize("sim", [0.0, -5.0, float("nan")])
def test_error_of_a_garbled_simulation_fails(sim):
    with pytest.raises(ToolError):
        kirktable.error_pct(100.0, sim)


def _row(model, empirical, body=50.0, sim=100.0):
    return kirktable.Row("typ", 1.0, 0.4, 3.0, 10.0, 2.0, model, sim, empirical, 0.5, body, 50.0, 8.0,
                         1.19, 1.35, 50.0)


def test_misses_just_either_side_of_ten_percent():
    assert kirktable.misses([_row(110.0, 90.0, 55.0)]) == []
    assert kirktable.misses([_row(110.01, 100.0)]) == [
        "typ, 1 pF: model +10.0 %, (4.1) +0.0 %, model against figure 4.1 +0.0 %"]
    assert kirktable.misses([_row(100.0, 89.99)]) == [
        "typ, 1 pF: model +0.0 %, (4.1) -10.0 %, model against figure 4.1 +0.0 %"]
    assert kirktable.misses([_row(100.0, 100.0, 44.99)]) == [
        "typ, 1 pF: model +0.0 %, (4.1) +0.0 %, model against figure 4.1 -10.0 %"]


def test_circuit_misses_list_each_circuit_outside_the_model():
    assert kirktable.circuit_misses([PORT]) == []
    assert kirktable.circuit_misses([LIBRARY, PORT]) == [
        "jc_bibuf_x4 (the library cell): no Q1: no npn13G2 has its collector on VDD and its "
        "emitter on X; it is pulled up by sg13_hv_pmos from VDD to X, 16 fingers, 93.44 µm"]


def test_markdown_names_the_run_the_circuit_and_every_row():
    p = kirk.from_figures(FIGS)
    figs = {c: FIGS for c in kirktable.CORNERS}
    rows = [kirktable.row(c, l, p, RISE, IDEAL) for c in kirktable.CORNERS for l in (1.0, 10.0)]
    text = kirktable.markdown("u5-test", "abc1234", figs, rows, [LIBRARY, PORT])
    lines = text.splitlines()
    assert lines[0].startswith("<!-- Generated by `python -m jetclock kirk --run u5-test`")
    assert "Run u5-test (runs/u5-test.md), code of commit abc1234" in text
    assert sum(1 for line in lines if line.startswith("| typ |")) == 4
    assert "| jc_bibuf_x4 | build/extracted/jc_bibuf_x4.spice | sg13_hv_pmos from VDD to X, " \
        "16 fingers, 93.44 µm | no: no Q1 |" in lines
    assert "| pu_drawn | benches/pullup/drawn.sp | Q1 (XQ1), base b1 fed from VDD through XMM1; " \
        "sg13_hv_pmos from VDD to X, 1 finger, 4 µm | yes, tabulated below |" in lines
    misses = lines[lines.index("## Misses"):]
    assert misses[4].startswith("- jc_bibuf_x4 (the library cell): no Q1")
    assert "The simulation is benches/kirk/rise.sp on pu_drawn (benches/pullup/drawn.sp):" in lines


def test_rise_against_a_hand_calculation():
    """pu_drawn, typ, 100 pF.  V_S: Q1's base at VDD less its V_BE at 100 uA
    from the card (IS = 4.81e-17 * 0.25 A, NF = 1.018, 25 C): 1.20 - 0.778 V =
    0.422 V, within 10 %.  Delay: the load's half-swing charge over Q1's peak
    current is the least it can be; twice that is more than the turn-on and the
    current's slow rise add at this load.  A swapped edge or sense, or a factor
    of 2, is out."""
    r = kirktable.rise("typ", 100.0)
    assert r["v_s_v"] == pytest.approx(0.422, rel=0.10)
    least_ps = 100e-12 * 0.5 * r["v_s_v"] / (r["ic_peak_ma"] * 1e-3) * 1e12
    assert least_ps < r["tpd_rise_ps"] < 2 * least_ps


def test_figure_4_1_against_a_hand_calculation():
    """typ, 100 pF, the cell's I_DS, V_BE(on) and V_S: with the base unbounded
    Q1's current is near its peak for most of the rise, so the delay is the
    load's half-swing charge over the peak current, and at most a quarter more."""
    p = kirk.from_figures({**FIGS, "i_ds_ma": 0.1098, "vbe_on_v": 0.7931})
    r = kirktable.fig41("typ", 100.0, p, 0.397)
    least_ps = 100e-12 * 0.5 * 0.397 / (r["ic_peak_ma"] * 1e-3) * 1e12
    assert least_ps < r["tpd_body_ps"] < 1.25 * least_ps
