"""python -m jetclock setup: jc_dlat_x1's setup of D rising against a second
simulation (benches/study/dlat_setup.sp), and every way it fails."""

import pytest

from jetclock import setupstudy as ss
from jetclock.char.cells import CAPTURE_BAND, PUSH_OUT
from jetclock.study import figures
from jetclock.tools import ToolError

from conftest import ROOT

VDD = 1.08
REL = 3176.42
SLOW_LIB = ROOT / "liberty" / "jc_slow.lib"


def trial(x=2200.0, delay=3200.0, end=VDD, char_delay=3200.0, char_end=VDD):
    return ss.Trial(x, delay, end, char_delay, char_end, 0.85, 0.8, 1.07, 380.0, 1010.0, 0.62)


def printed(**over) -> dict[str, float]:
    v = {"setup_ps": 2200.0, "relaxed_ps": REL, "delay_ps": 3200.0, "q_end_v": VDD,
         "char_delay_ps": 3200.0, "char_q_end_v": VDD, "m_gate_low_v": 0.85,
         "m_char_end_v": 0.8, "m_end_v": 1.07, "gb_lag_ps": 380.0, "m_half_ps": 1010.0,
         "gate_at_m_half_v": 0.62}
    return {**v, **over}


def test_the_deck_prints_every_figure_the_driver_reads():
    text = (ROOT / "benches" / "study" / "dlat_setup.sp").read_text()
    assert sorted(figures(text)) == sorted(ss.FIGURES)
    assert "set num_threads=1" in text.splitlines()


@pytest.mark.parametrize("name, i, j", [("c0r1", 0, 1), ("c2r0", 2, 0)])
def test_a_point_is_named_as_the_characteriser_names_it(name, i, j):
    b = ss.point(name)
    assert (b.i, b.j, b.kind, b.edge) == (i, j, "setup", "rise")
    assert b.key == f"jc_dlat_x1.setup.rise.{name}"


@pytest.mark.parametrize("name", ["c0", "x0r1", "c0r3", "c-1r0", "cr"])
def test_a_garbled_point_fails(name):
    with pytest.raises(ToolError, match="point"):
        ss.point(name)


SLEWS = "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074"


def _table(kind: str, rows: list[str], i2: str) -> str:
    return (f'{kind} (t) {{ index_1 ("{SLEWS if len(rows) == 7 else "0.0186, 0.6408, 2.5074"}"); '
            f'index_2 ("{i2}"); values ({", ".join(f"{chr(34)}{r}{chr(34)}" for r in rows)}); }}')


def hand_lib(tmp_path, first_slew="0.0186"):
    """A Liberty of jc_dlat_x1 alone, each figure unlike its neighbours."""
    loads = "0.001, 0.08, 0.2, 0.4, 0.7, 1.2, 2.0"
    delay = [", ".join(f"{3.1 + 0.1 * i + 0.01 * j:g}" for j in range(7)) for i in range(7)]
    delay[0] = "3.17642, 3.29, 3.43, 3.64, 3.95, 4.43, 5.19"
    q = " ".join(_table(k, delay, loads) for k in ("cell_rise", "cell_fall", "rise_transition",
                                                   "fall_transition"))
    rise = ["2.588, 2.109, 2.115", "2.688, 2.211, 2.194", "3.706, 3.242, 3.019"]
    fall = ["1.639, 2.012, 3.299", "1.878, 2.245, 3.52", "2.94, 3.297, 4.557"]
    c3 = "0.0186, 0.6408, 2.5074"
    text = (f"library (t) {{ cell (jc_dlat_x1) {{ pin (D) {{ direction : input; "
            f"timing () {{ related_pin : \"GATE\"; timing_type : hold_falling; "
            f"{_table('rise_constraint', fall, c3)} }} "
            f"timing () {{ related_pin : \"GATE\"; timing_type : setup_falling; "
            f"{_table('rise_constraint', rise, c3)} {_table('fall_constraint', fall, c3)} }} }} "
            f"pin (Q) {{ direction : output; timing () {{ related_pin : \"D\"; {q} }} }} }} }}\n")
    lib = tmp_path / "hand.lib"
    lib.write_text(text.replace('"0.0186, 0.0966', f'"{first_slew}, 0.0966'))
    return lib


@pytest.mark.parametrize("name, setup", [("c0r0", 2588.0), ("c0r1", 2109.0), ("c0r2", 2115.0),
                                         ("c2r1", 3242.0), ("c1r2", 2194.0)])
def test_the_setup_and_the_relaxed_figure_read_from_a_liberty(tmp_path, name, setup):
    lib = hand_lib(tmp_path)
    b = ss.point(name)
    assert ss.liberty_setup_ps(lib, b) == pytest.approx(setup)
    want = {0.0186: 3176.42, 0.6408: 3500.0, 2.5074: 3700.0}[b.data_slew_ns]
    assert ss.relaxed_ps(lib, b.data_slew_ns) == pytest.approx(want)


def test_the_middle_point_and_the_committed_liberty():
    b = ss.point("c0r1")
    assert b.ends_ps == (-1050, 4550)
    assert 2000 < ss.relaxed_ps(SLOW_LIB, b.data_slew_ns) < 5000
    assert 1000 < ss.liberty_setup_ps(SLOW_LIB, b) < 4000


def test_a_liberty_without_the_point_fails(tmp_path):
    with pytest.raises(ToolError, match="no point at 0.0186"):
        ss.relaxed_ps(hand_lib(tmp_path, first_slew="0.0187"), 0.0186)


def test_a_trial_reads_its_figures():
    t = ss.read_trial(printed(), 2200.0, REL)
    assert t == trial(char_delay=3200.0)


def test_a_setting_echoed_to_six_digits_is_taken():
    assert ss.read_trial(printed(setup_ps=2109.38), 2109.375, REL).x_ps == 2109.375


@pytest.mark.parametrize("name, value", [("setup_ps", 2109.4), ("relaxed_ps", 3176.5)])
def test_a_deck_that_did_not_take_its_setting_fails(name, value):
    with pytest.raises(ToolError, match=f"printed {name}"):
        ss.read_trial(printed(**{name: value}), 2109.375 if name == "setup_ps" else 2200.0, REL)


def test_a_missing_figure_fails():
    v = printed()
    del v["m_end_v"]
    with pytest.raises(ToolError, match="no m_end_v"):
        ss.read_trial(v, 2200.0, REL)


@pytest.fixture
def project(bench_project):
    root = bench_project("study", "dlat_setup")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "jc_dlat_x1.spice").write_text(
        ".subckt jc_dlat_x1 D GATE Q VDD VSS\n.ends\n")
    return root


def _stand_in(monkeypatch, tmp_path, lines):
    script = tmp_path / "ngspice.sh"
    script.write_text("#!/bin/sh\n" + "".join(f'echo "{ln}"\n' for ln in lines) + "exit 0\n")
    d = tmp_path / "fakebin"
    d.mkdir()
    (d / "ngspice").write_bytes(script.read_bytes())
    (d / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", str(d))


def _lines(**over):
    return [f"{k} = {v}" for k, v in printed(**over).items()]


def test_a_trial_runs_the_deck(project, monkeypatch, tmp_path):
    _stand_in(monkeypatch, tmp_path, _lines())
    t = ss.run_trial("slow", ss.point("c0r1"), 2200.0, REL, 1.0, project)
    assert t.delay_ps == 3200.0
    run = (project / "build" / "study" / "dlat_setup").glob("slow_*x2200p*/run.sp")
    text = next(run).read_text()
    assert ".param x = 2200p" in text and ".param gslew = 640.8p" in text
    assert ".param rel = 3176.42p" in text and ".param tmax = 1p" in text


@pytest.mark.parametrize("bad", ["m_end_v = ", "m_end_v = nan", "m_end_v 1.07"])
def test_a_garbled_printed_figure_fails(project, monkeypatch, tmp_path, bad):
    lines = [ln for ln in _lines() if not ln.startswith("m_end_v")] + [bad]
    _stand_in(monkeypatch, tmp_path, lines)
    with pytest.raises(ToolError, match="m_end_v"):
        ss.run_trial("slow", ss.point("c0r1"), 2200.0, REL, 1.0, project)


def test_a_missing_printed_figure_fails(project, monkeypatch, tmp_path):
    _stand_in(monkeypatch, tmp_path, [ln for ln in _lines() if not ln.startswith("q_end_v")])
    with pytest.raises(ToolError, match="missing.*q_end_v"):
        ss.run_trial("slow", ss.point("c0r1"), 2200.0, REL, 1.0, project)


LIMIT = (1 + PUSH_OUT) * REL
LOW = VDD * (1 - CAPTURE_BAND)


@pytest.mark.parametrize("delay, end, full, capture", [
    (LIMIT, VDD, True, True),
    (LIMIT + 0.01, VDD, False, True),
    (0.0, VDD, False, True),                    # Q never crossed
    (-1e12, VDD, False, True),
    (3000.0, LOW, True, True),
    (3000.0, LOW - 1e-6, False, False),
    (LIMIT + 0.01, LOW - 1e-6, False, False),
])
def test_verdicts_at_each_limit(delay, end, full, capture):
    v = ss.verdicts(trial(delay=delay, end=end, char_delay=delay, char_end=end), VDD, REL)
    assert (v["full"], v["capture"], v["window"]) == (full, capture, full)


@pytest.mark.parametrize("char_delay, char_end, window", [
    (LIMIT, LOW, True), (LIMIT + 0.01, VDD, False), (3000.0, LOW - 1e-6, False)])
def test_the_window_verdict_reads_the_window_figures_alone(char_delay, char_end, window):
    v = ss.verdicts(trial(delay=3000.0, end=VDD, char_delay=char_delay, char_end=char_end), VDD, REL)
    assert v == {"full": True, "capture": True, "window": window}


def test_changes_in_either_order():
    swept = [(0.0, False), (100.0, False), (200.0, True), (300.0, False), (400.0, True)]
    want = [(100.0, 200.0), (200.0, 300.0), (300.0, 400.0)]
    assert ss.changes(swept) == want
    assert ss.changes(list(reversed(swept))) == want
    assert ss.changes([(0.0, True), (100.0, True)]) == []


@pytest.mark.parametrize("lo, hi", [(0.0, 100.0), (100.0, 0.0)])
def test_bisect_in_either_order(lo, hi):
    seen = []

    def ok(x):
        seen.append(x)
        return x >= 37.3
    fail, good = ss.bisect(lo, hi, ok, 1.0)
    assert fail < 37.3 <= good and good - fail <= 1.0
    assert len(seen) == 2 + 7


@pytest.mark.parametrize("lo, hi", [(0.0, 100.0), (100.0, 0.0)])
def test_bisect_a_falling_change(lo, hi):
    fail, good = ss.bisect(lo, hi, lambda x: x < 60.1, 0.5)
    assert good < 60.1 <= fail and fail - good <= 0.5


def test_bisect_with_no_change_fails():
    with pytest.raises(ToolError, match="same verdict"):
        ss.bisect(0.0, 100.0, lambda x: True, 1.0)


@pytest.mark.parametrize("bounds", [
    [(100.0, 101.0), (300.0, 299.0), (500.0, 500.5)],
    [(500.0, 500.5), (300.0, 299.0), (100.0, 101.0)]])
def test_stated_is_the_greatest_rising_change(bounds):
    assert ss.stated(bounds, True) == 500.5
    assert ss.stated(bounds, False) is None


def test_stated_with_no_rising_change():
    assert ss.stated([(300.0, 299.0)], True) is None
    assert ss.stated([], True) is None


def _runner(passes):
    """A stand-in for one ngspice run: a trial that passes where passes(x)."""
    def run(corner, b, x, rel, tmax, root):
        return trial(x, 3000.0 if passes(x) else LIMIT + 1, VDD, 3000.0, VDD)
    return run


def test_a_pass_region_that_reopens_shows_every_change(tmp_path):
    s, xs, bounds = ss.search("slow", "c0r1", hand_lib(tmp_path), runner=_runner(
        lambda x: 1000 <= x < 1430.2 or x >= 2107.6))
    assert xs[0] == -1050 and xs[-1] == 4550 and len(xs) == 57
    full = bounds["full"]
    assert [round(p) for f, p in full] == [1000, 1430, 2108]
    assert full[1][1] < 1430.2 <= full[1][0]
    assert ss.stated(full, True) == full[2][1]
    assert bounds["capture"] == []
    out = ss.report(s, xs, bounds, 2109.0)
    assert any(ln.endswith("full_changes_n = 3") for ln in out)
    assert any(f"full_setup_rise_ps = {full[2][1]:.10g}" in ln for ln in out)
    assert not any("capture_setup_rise_ps" in ln for ln in out)
    assert out[-1].endswith("liberty_setup_rise_ps = 2109")


@pytest.mark.parametrize("name, last, n", [("c0r0", 4031, 47), ("c0r1", 4550, 57)])
def test_the_sweep_ends_at_the_bracket_end(tmp_path, name, last, n):
    _, xs, _ = ss.search("slow", name, hand_lib(tmp_path), runner=_runner(lambda x: x >= 2107.6))
    assert xs[-1] == last and xs[-2] < last and len(xs) == n


def test_a_bracket_alone_is_bisected_without_a_sweep(tmp_path):
    s, xs, bounds = ss.search("slow", "c0r1", hand_lib(tmp_path), bracket=(2100.0, 2120.0),
                              runner=_runner(lambda x: x >= 2107.6))
    assert xs == [2100.0, 2120.0]
    assert len(s.trials) == 2 + 5
    (f, p), = bounds["full"]
    assert f < 2107.6 <= p and p - f <= 1.0


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ToolError, match="unknown corner"):
        ss.search("nokit", "c0r1", hand_lib(tmp_path), runner=_runner(lambda x: True))


# --- the second simulation against the slow Liberty ----------------------------------------
MARGIN_PS = 5.0     # a few ps; the rise and fall figures here lie about 100 ps apart


def test_the_slow_middle_point_against_a_second_simulation():
    """At slow, D slew 0.0186 ns, GATE slew 0.6408 ns: the deck passes the
    Liberty's setup + MARGIN_PS and fails it - MARGIN_PS.  A factor 2, or
    the fall table's figure (about 2010 ps) in its place, lands outside."""
    b = ss.point("c0r1")
    stated = ss.liberty_setup_ps(SLOW_LIB, b)
    rel = ss.relaxed_ps(SLOW_LIB, b.data_slew_ns)
    got = {x: ss.verdicts(ss.run_trial("slow", b, x, rel, ss.TMAX_PS), VDD, rel)["full"]
           for x in (stated - MARGIN_PS, stated + MARGIN_PS)}
    assert got == {stated - MARGIN_PS: False, stated + MARGIN_PS: True}


def test_the_command_refuses_a_garbled_point(capsys):
    from conftest import cli
    rc, err = cli(["setup", "c0r9", "--corner", "slow"], capsys)
    assert rc != 0 and "point c0r9" in err
