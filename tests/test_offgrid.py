"""The off-grid check: its limit, its worst, bilinear interpolation, its
failures, and one point against the characteriser's own grid value."""

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from jetclock.char import liberty, lookup, offgrid
from jetclock.char.cells import CELLS, arcs
from jetclock.char.corners import read_corners
from jetclock.char.offgrid import Check, draw, measured, summarise, worst
from jetclock.char.session import write_session
from jetclock.char.spice import point, state_name
from jetclock.cli import main
from jetclock.tools import ROOT, ToolError

from test_char import AOB, INV, TYP, blocks

LIB = ["jc_tap", "jc_inv_x2", "jc_fill1"]


def chk(table_ns, sim_ns, kind="cell_rise"):
    return Check("jc_inv_x2", "A", "Y", kind, 0.5, 0.01, table_ns, sim_ns)


# --- the limit: a miss is past both 5 % and 2 ps ---------------------------------------
@pytest.mark.parametrize("table, sim, within", [
    (1.0501, 1.0, False),       # +5.01 %, +50.1 ps
    (1.0499, 1.0, True),        # +4.99 %
    (0.9499, 1.0, False),       # -5.01 %
    (0.9501, 1.0, True),
    (0.03201, 0.030, False),    # +6.7 %, +2.01 ps
    (0.03199, 0.030, True),     # +6.6 %, but 1.99 ps
    (0.02799, 0.030, False),    # -2.01 ps
])
def test_limit(table, sim, within):
    assert chk(table, sim).within is within


def test_error_signs():
    c = chk(0.95, 1.0)
    assert c.error_ps == pytest.approx(-50.0) and c.error_pct == pytest.approx(-5.0)


# --- the worst: unequal errors in both orders ---------------------------------------------
@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two(order):
    small, big = chk(1.01, 1.0), chk(0.96, 1.0)
    pair = [small, big] if order == 0 else [big, small]
    assert worst(pair) is big


@pytest.mark.parametrize("order", [0, 1])
def test_worst_weighs_the_allowance(order):
    # 1.9 ps on 20 ps (9.5 %, allowed 2 ps) uses more of its allowance than 40 ps on 1 ns
    short, long_ = chk(0.0219, 0.020), chk(1.04, 1.0)
    pair = [short, long_] if order == 0 else [long_, short]
    assert worst(pair) is short


def test_worst_of_none():
    with pytest.raises(ToolError, match="no point"):
        worst([])


def test_summary_median_and_misses():
    cs = [chk(1.0, 1.0), chk(1.02, 1.0), chk(1.06, 1.0), chk(1.0, 1.0, "cell_fall")]
    s = {x.table: x for x in summarise(cs)}
    rise = s["jc_inv_x2.A.Y.cell_rise"]
    assert rise.points == 3 and rise.median_abs_pct == pytest.approx(2.0)
    assert rise.misses == [cs[2]] and rise.worst is cs[2]
    assert s["jc_inv_x2.A.Y.cell_fall"].misses == []


# --- bilinear interpolation ------------------------------------------------------------------
def test_bilinear_by_hand():
    # u = 0.5 along slew, w = 0.25 along load:
    # 0.5 * 0.75 * 1 + 0.5 * 0.75 * 3 + 0.5 * 0.25 * 2 + 0.5 * 0.25 * 8 = 2.75
    t = ([0.0, 1.0], [0.0, 2.0], [[1.0, 2.0], [3.0, 8.0]])
    assert lookup.bilinear(t, 0.5, 0.5) == pytest.approx(2.75)
    assert lookup.bilinear(t, 1.0, 2.0) == 8.0 and lookup.bilinear(t, 0.0, 0.0) == 1.0


def test_bilinear_in_a_written_table(tmp_path):
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, blocks(), LIB)
    t = lookup.arc_tables(lookup.load(f), "jc_inv_x2", "A", "Y")
    s = (INV.slew_ns[2] + INV.slew_ns[3]) / 2
    c = INV.load_pf[0] + (INV.load_pf[1] - INV.load_pf[0]) / 4
    # the fake tables are 100 + 10 i + j ps: 100 + 25 + 0.25 ps
    assert lookup.bilinear(t["cell_rise"], s, c) == pytest.approx(0.12525)


@pytest.mark.parametrize("slew, load", [(-0.1, 0.5), (1.1, 0.5), (0.5, 2.1)])
def test_bilinear_refuses_outside(slew, load):
    t = ([0.0, 1.0], [0.0, 2.0], [[1.0, 2.0], [3.0, 8.0]])
    with pytest.raises(ToolError, match="outside the table"):
        lookup.bilinear(t, slew, load)


# --- draws -----------------------------------------------------------------------------------
def test_draws_are_fixed_and_between_grid_points():
    a = draw(list(INV.slew_ns), list(INV.load_pf), 200, "1/jc_inv_x2")
    assert a == draw(list(INV.slew_ns), list(INV.load_pf), 200, "1/jc_inv_x2")
    assert a != draw(list(INV.slew_ns), list(INV.load_pf), 200, "2/jc_inv_x2")
    assert len(a) == 200
    for s, c in a:
        assert INV.slew_ns[0] < s < INV.slew_ns[-1] and INV.load_pf[0] < c < INV.load_pf[-1]
        assert s not in INV.slew_ns and c not in INV.load_pf


def test_draws_refuse_none():
    with pytest.raises(ToolError, match="at least one"):
        draw(list(INV.slew_ns), list(INV.load_pf), 0, "1")


# --- figures of a session --------------------------------------------------------------------
def fake(cell, pts, scale=None, corner=TYP):
    """Rise delay 200 ps, fall 100 ps, rise slew 60 ps, fall 30 ps, times a
    side state's factor."""
    v = {}
    for arc in arcs(cell):
        f = (scale or {}).get(state_name(dict(arc.side)), 1.0)
        for k, (s, c) in enumerate(pts):
            key = point(cell, arc, s, c, tag=offgrid.tag(k)).key
            v |= {f"{key}.cell_rise_ps": 200 * f, f"{key}.cell_fall_ps": 100 * f,
                  f"{key}.rise_transition_ps": 60 * f, f"{key}.fall_transition_ps": 30 * f,
                  f"{key}.end_rise_v": corner.vdd, f"{key}.end_fall_v": 0.0,
                  f"{key}.step_ps": 1.0}
    return v


def test_measured_keeps_the_edges_apart():
    pts = [(0.5, 0.01), (0.2, 0.02)]
    got = measured(INV, TYP, pts, fake(INV, pts))
    assert got[("A", "Y")][1] == {"cell_rise": 0.2, "cell_fall": 0.1,
                                  "rise_transition": 0.06, "fall_transition": 0.03}


@pytest.mark.parametrize("slow", ["Bl_Ch", "Bh_Cl"])
def test_measured_takes_the_slowest_side_state(slow):
    pts = [(0.5, 0.01)]
    got = measured(AOB, TYP, pts, fake(AOB, pts, {slow: 2.0, "Bh_Ch": 0.5}))
    assert got[("A", "Y")][0]["cell_rise"] == pytest.approx(0.4)


def test_measured_refuses_an_unsettled_edge():
    pts = [(0.5, 0.01)]
    v = fake(INV, pts)
    v["jc_inv_x2.A.Y.p0.end_rise_v"] = 1.0
    with pytest.raises(ToolError, match="not settled"):
        measured(INV, TYP, pts, v)


# --- missing or garbled inputs -------------------------------------------------------------
@pytest.fixture
def stub_root(tmp_path, stub_pdk, monkeypatch):
    """A project root with the locked corners, a fake typ Liberty and a netlist."""
    root = tmp_path / "root"
    (root / "signoff").mkdir(parents=True)
    shutil.copy(ROOT / "signoff" / "jetclock.limits.toml", root / "signoff")
    liberty.write(root / "liberty" / "jc_typ.lib", TYP, blocks(), LIB)
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / "jc_inv_x2.spice").write_text(".subckt jc_inv_x2 A Y VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    return root


def test_missing_liberty(stub_root):
    (stub_root / "liberty" / "jc_typ.lib").unlink()
    with pytest.raises(ToolError, match="cannot read the Liberty"):
        offgrid.check("typ", root=stub_root)


def test_missing_table(stub_root):
    f = stub_root / "liberty" / "jc_typ.lib"
    text = f.read_text()
    a = text.index("        rise_transition (delay_7x7)")
    b = text.index("        }\n", a) + len("        }\n")
    f.write_text(text[:a] + text[b:])
    with pytest.raises(ToolError, match="table rise_transition is missing"):
        offgrid.check("typ", root=stub_root)


def test_missing_cell(stub_root):
    liberty.write(stub_root / "liberty" / "jc_typ.lib", TYP, blocks(), ["jc_tap"])
    with pytest.raises(ToolError, match="jc_inv_x2: the cell is missing"):
        offgrid.check("typ", root=stub_root)


def test_cell_without_tables(stub_root):
    with pytest.raises(ToolError, match="jc_tap has no delay tables"):
        offgrid.check("typ", ["jc_tap"], root=stub_root)


@pytest.mark.parametrize("script, says", [("ngspice_garbled.sh", "garbled"),
                                          ("ngspice_silent.sh", "missing from the session")])
def test_bad_ngspice_output(stub_root, make_bin, monkeypatch, script, says):
    monkeypatch.setenv("PATH", str(make_bin(ngspice=script)))
    with pytest.raises(ToolError, match=says):
        offgrid.check("typ", ["jc_inv_x2"], n=2, root=stub_root)


def test_command_exits_non_zero_on_an_error(tmp_path, capsys):
    assert main(["offgrid", "--corner", "typ", "--lib", str(tmp_path / "none.lib")]) == 2
    assert "cannot read the Liberty" in capsys.readouterr().err


# --- one point against the characteriser's own grid value (ngspice) ----------------------------
def extracted_inverter(tmp_path) -> Path:
    net = ROOT / "build" / "extracted" / "jc_inv_x2.spice"
    if not net.is_file():
        from jetclock.build import build
        build(["jc_inv_x2"], tmp_path, 1)
    return net


def test_one_point_agrees_with_the_grid(tmp_path):
    """At index point (3, 3) of the committed typ Liberty, where cell_rise and
    cell_fall differ by some 40 %, the check's own simulation must give the
    table's figures within 0.5 % (a swapped edge or a factor 2 is far out)."""
    from jetclock.tools import pdk_root
    corner = read_corners()["typ"]
    tables = lookup.arc_tables(lookup.load(ROOT / "liberty" / "jc_typ.lib"), "jc_inv_x2", "A", "Y")
    i1, i2, _ = tables["cell_rise"]
    pts = [(i1[3], i2[3])]
    got = offgrid.simulate(CELLS["jc_inv_x2"], corner, pts, pdk_root(), extracted_inverter(tmp_path),
                           tmp_path / "run")[("A", "Y")][0]
    rise, fall = tables["cell_rise"][2][3][3], tables["cell_fall"][2][3][3]
    assert abs(rise / fall - 1) > 0.2
    for k in lookup.KINDS:
        want = tables[k][2][3][3]
        assert got[k] == pytest.approx(want, rel=0.005), k


@pytest.mark.parametrize("table, code", [(1.0501, 1), (1.0499, 0)])
def test_command_exits_1_on_a_miss(monkeypatch, capsys, table, code):
    monkeypatch.setattr(offgrid, "check", lambda *a, **k: [chk(1.0, 1.0), chk(table, 1.0)])
    assert main(["offgrid", "--corner", "typ"]) == code
    out = capsys.readouterr().out
    assert "jc_inv_x2.A.Y.cell_rise.worst_ps = " in out
    assert ("miss: jc_inv_x2.A.Y.cell_rise" in out) == (code == 1)


def test_each_run_has_a_folder_of_its_own(stub_root, monkeypatch):
    """Two runs of one corner side by side must not share a deck or a log."""
    seen = []

    def fake_simulate(cell, corner, pts, kit, netlist, rundir):
        seen.append(rundir)
        return {("A", "Y"): [{k: 0.1 for k in lookup.KINDS} for _ in pts]}
    monkeypatch.setattr(offgrid, "simulate", fake_simulate)
    for _ in range(2):
        offgrid.check("typ", ["jc_inv_x2"], n=2, root=stub_root)
    assert len(set(seen)) == 2 and all(d.is_dir() for d in seen)


# --- a latch's tables ---------------------------------------------------------------------------
DLAT = replace(CELLS["jc_dlat_x1"], max_cap_pf=2.0)


def test_measured_reads_both_tables_of_a_latch():
    pts = [(0.5, 0.01), (0.2, 0.02)]
    got = measured(DLAT, TYP, pts, fake(DLAT, pts))
    assert set(got) == {("D", "Q"), ("GATE", "Q")}
    assert got[("GATE", "Q")][1]["cell_fall"] == 0.1


def test_a_latch_s_offgrid_session_has_its_tables_only(tmp_path):
    pts = [(0.5, 0.01)]

    def at(c, arc):
        return [point(c, arc, s, load_pf, tag=offgrid.tag(k)) for k, (s, load_pf) in enumerate(pts)]
    deck, names = write_session([DLAT], TYP, Path("/kit"), {DLAT.name: Path("/x/d.spice")}, tmp_path,
                                at, tables_only=True)
    text = deck.read_text()
    assert text.count("\n  tran ") == 2 and "setup" not in text and "\ndc " not in text
    assert sorted({n.split(".")[1] for n in names}) == ["D", "GATE"]
