"""python -m jetclock study: the deck it runs and every way it fails."""


import pytest

from jetclock.study import cells, deck, figures, study, with_params
from jetclock.tools import ToolError

from conftest import ROOT

INV_NET = ".subckt jc_inv_x2 A Y VDD VSS\n.ends\n"


@pytest.fixture
def project(bench_project):
    """A project root with the locked corners, the inv_temp bench and an extracted inverter."""
    root = bench_project("study", "inv_temp")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "jc_inv_x2.spice").write_text(INV_NET)
    return root


def test_figures_and_cells_of_the_bench():
    text = (ROOT / "benches" / "study" / "inv_temp.sp").read_text()
    assert figures(text) == ["inv_fall_ps", "inv_rise_ps"]
    assert cells(text) == ["jc_inv_x2"]


def test_a_deck_that_prints_nothing_fails():
    with pytest.raises(ToolError, match="prints no"):
        figures("* title\nV1 a 0 1\n.end\n")


def test_deck_takes_the_corner_and_the_temperature(project):
    text, names = deck(project / "benches" / "study" / "inv_temp.sp", "slow", 125.0, project)
    assert "mos_ss" in text and "hbt_wcs" in text
    assert ".temp 125.0" in text and ".temp -40" not in text
    assert ".param vdd=1.08" in text
    assert f".include {project / 'build' / 'extracted' / 'jc_inv_x2.spice'}" in text
    assert names == ["inv_fall_ps", "inv_rise_ps"]


def test_deck_keeps_the_corner_temperature_by_default(project):
    text, _ = deck(project / "benches" / "study" / "inv_temp.sp", "fast", None, project)
    assert ".temp 125.0" in text and "mos_ff" in text


def test_unknown_corner(project):
    with pytest.raises(ToolError, match="unknown corner nokit"):
        deck(project / "benches" / "study" / "inv_temp.sp", "nokit", None, project)


def test_missing_bench(project):
    with pytest.raises(ToolError, match="cannot read the bench"):
        study("nosuchbench", "typ", None, project)


def test_missing_netlist(project):
    (project / "build" / "extracted" / "jc_inv_x2.spice").unlink()
    with pytest.raises(ToolError, match="missing; run `python -m jetclock build jc_inv_x2`"):
        study("inv_temp", "typ", None, project)


def test_missing_ngspice(project, make_bin, monkeypatch):
    monkeypatch.setenv("PATH", str(make_bin()))
    with pytest.raises(ToolError, match="ngspice: not found"):
        study("inv_temp", "typ", None, project)


def test_garbled_figure_fails(project, make_bin, monkeypatch):
    monkeypatch.setenv("PATH", str(make_bin(ngspice="ngspice_study_garbled.sh")))
    with pytest.raises(ToolError, match="inv_fall_ps"):
        study("inv_temp", "typ", None, project)


def test_figures_read_back(project, make_bin, monkeypatch):
    monkeypatch.setenv("PATH", str(make_bin(ngspice="ngspice_study_ok.sh")))
    assert study("inv_temp", "slow", -40.0, project) == {"inv_fall_ps": 280.5, "inv_rise_ps": 310.5}
    assert (project / "build" / "study" / "inv_temp" / "slow_-40C" / "run.sp").is_file()


def test_deck_takes_a_supply(project):
    text, _ = deck(project / "benches" / "study" / "inv_temp.sp", "typ", None, project, vdd=1.4)
    assert ".param vdd=1.4" in text and ".param vdd=1.2" not in text and ".temp 25" in text


def test_a_param_set_anew(project):
    text, _ = deck(project / "benches" / "study" / "inv_temp.sp", "typ", None, project,
                   params={"cload": "200f"})
    assert ".param cload = 200f" in text and ".param cload = 50f" not in text


def test_a_param_the_deck_lacks_fails(project):
    with pytest.raises(ToolError, match="no line `.param cnone"):
        deck(project / "benches" / "study" / "inv_temp.sp", "typ", None, project,
             params={"cnone": "1p"})


def test_a_kit_cell_is_taken_extracted(project):
    bench = project / "benches" / "study" / "kit.sp"
    bench.write_text("* kit\nXb a x vdd 0 sg13g2_buf_16\n.control\necho \"x_v = 1\"\n.endc\n.end\n")
    assert cells(bench.read_text()) == ["sg13g2_buf_16"]
    with pytest.raises(ToolError, match="signoff extract signoff/jetclock.toml sg13g2_buf_16"):
        deck(bench, "typ", None, project)


def test_a_pullup_schematic_is_taken_from_benches_pullup(project):
    (project / "benches" / "pullup").mkdir(parents=True)
    (project / "benches" / "pullup" / "drawn.sp").write_text(".subckt pu_drawn A X VDD VSS\n.ends\n")
    bench = project / "benches" / "study" / "pu.sp"
    bench.write_text("* pu\nXdut a x vdd 0 pu_drawn\n.control\necho \"x_v = 1\"\n.endc\n.end\n")
    assert cells(bench.read_text()) == ["pu_drawn"]
    text, _ = deck(bench, "typ", None, project)
    assert f".include {project / 'benches' / 'pullup' / 'drawn.sp'}" in text
    assert "build/extracted" not in text


def test_a_missing_pullup_schematic_fails(project):
    bench = project / "benches" / "study" / "pu.sp"
    bench.write_text("* pu\nXdut a x vdd 0 pu_nosuch\n.control\necho \"x_v = 1\"\n.endc\n.end\n")
    with pytest.raises(ToolError, match="no schematic of pu_nosuch"):
        deck(bench, "typ", None, project)


def test_kick_and_cin_decks_take_the_extracted_cell_only():
    kick = (ROOT / "benches" / "study" / "bibuf_kick.sp").read_text()
    cin = (ROOT / "benches" / "study" / "bibuf_cin.sp").read_text()
    assert figures(kick) == ["x_highest_v", "x_lowest_v", "x_over_vdd_mv", "tpd_rise_ps", "tpd_fall_ps"]
    assert cells(kick) == ["jc_bibuf_x4"]
    assert cells(cin) == ["jc_bibuf_x4"]
    assert "Xsch a_sch x_sch vdd 0 sch_bibuf_x4" in cin


def test_side_by_side_sets_columns_not_widths():
    body = (ROOT / "benches" / "study" / "side_by_side.sp").read_text()
    assert ".param ncol1 = 4\n" in with_params(body, {"ncol1": "4"})
    with pytest.raises(ToolError, match="no line `.param wp1"):
        with_params(body, {"wp1": "22u"})
