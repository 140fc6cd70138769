"""The characteriser's own code: corners, functions, deck, parser, tables,
Liberty and Verilog writers.  No ngspice runs here; CI's char stage runs the
sessions, and signoff's arcs check re-simulates every figure they write."""

import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from jetclock import template as T
from jetclock.char import characterise, liberty, verilog
from jetclock.char.cells import CELLS, CharCell, arcs, evaluate
from jetclock.char.corners import Corner, read_corners
from jetclock.char.parse import parse
from jetclock.char.session import cell_data, expected, write_session
from jetclock.char.spice import CAP_POINT, lint, points, state_name
from jetclock.char.tables import SETTLED
from jetclock.tools import ROOT, ToolError

TYP = Corner("typ", "tt", 1.2, 25.0, "typ", "typ", "typ")
KIT = Path("/kit")
# as if rated at 0.12 pF, with half periods of 5.478 ns high and 8.487 ns low
INV = replace(CELLS["jc_inv_x2"], max_cap_pf=0.12, pulse_ns={"A": (5.478, 8.487)})
# A three-input cell with three side states for A: Y = A & (B | C).
AOB = CharCell("jc_aob_x1", "comb", ("A", "B", "C", "Y", "VDD", "VSS"),
               outputs={"Y": "A&(B|C)"}, footprint="aob", max_cap_pf=0.1, r_kohm=10.0)


# --- corners ---------------------------------------------------------------------
def test_locked_corners():
    c = read_corners()
    assert list(c) == ["typ", "slow", "fast"]
    assert (c["slow"].process, c["slow"].vdd, c["slow"].temp, c["slow"].hbt) == ("ss", 1.08, -40, "wcs")
    assert (c["fast"].process, c["fast"].vdd, c["fast"].temp, c["fast"].res) == ("ff", 1.32, 125, "bcs")
    assert c["typ"].hbt == "typ"          # not given in the lock: the typical models


@pytest.mark.parametrize("body, says", [
    ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 25\n', "incomplete"),
    ('[[corner]]\nname = "a"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25\n', "process"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nhbt = "fast"\n', "hbt"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n' * 2, "twice"),
    ('kind = "cells"\n', r"no \[\[corner\]\]"),
    ('[[corner]\nname = "a"\n', "cannot read"),
])
def test_corner_file_faults(tmp_path, body, says):
    f = tmp_path / "limits.toml"
    f.write_text(body)
    with pytest.raises(ToolError, match=says):
        read_corners(f)


def test_corner_file_missing(tmp_path):
    with pytest.raises(ToolError, match="cannot read"):
        read_corners(tmp_path / "none.toml")


def test_model_sections():
    s = Corner("slow", "ss", 1.08, -40, "wcs", "wcs", "wcs").model_lines(KIT)
    assert "/kit/libs.tech/ngspice/models/cornerMOShv.lib mos_ss" in s[1]
    assert s[4].endswith("cornerHBT.lib hbt_wcs") and s[5].endswith("dio_ss")


# --- functions and arcs ------------------------------------------------------------
@pytest.mark.parametrize("fn, vals, want", [
    ("!A", {"A": 1}, 0), ("!A", {"A": 0}, 1),
    ("(A1*A2)+B1", {"A1": 1, "A2": 1, "B1": 0}, 1),
    ("(A1*A2)+B1", {"A1": 1, "A2": 0, "B1": 0}, 0),
    ("A'", {"A": 0}, 1), ("A^B", {"A": 1, "B": 1}, 0), ("A B", {"A": 1, "B": 0}, 0),
    ("S ? A1 : A0".replace("?", "&").replace(":", "|"), {"S": 0, "A1": 1, "A0": 0}, 0),
])
def test_evaluate(fn, vals, want):
    assert evaluate(fn, vals) == want


@pytest.mark.parametrize("fn", ["A &", "A $ B", "(A", "A)", "", "A ? B"])
def test_evaluate_garbled(fn):
    with pytest.raises(ValueError):
        evaluate(fn, {"A": 1, "B": 0})


def test_evaluate_unknown_pin():
    with pytest.raises(ValueError, match="no value for B"):
        evaluate("A&B", {"A": 1})


def test_arcs():
    (a,) = arcs(INV)
    assert (a.related, a.output, a.sense, a.side) == ("A", "Y", "negative_unate", ())
    a_arcs = [x for x in arcs(AOB) if x.related == "A"]
    assert sorted(x.side for x in a_arcs) == [(("B", 0), ("C", 1)), (("B", 1), ("C", 0)), (("B", 1), ("C", 1))]
    assert all(x.sense == "positive_unate" for x in arcs(AOB))


def test_arcs_refuse_non_unate():
    xor = CharCell("jc_xor", "comb", ("A", "B", "Y", "VDD", "VSS"), outputs={"Y": "A^B"})
    with pytest.raises(ValueError, match="not unate"):
        arcs(xor)


def test_an_unrated_cell_has_no_load_index():
    with pytest.raises(ToolError, match="not rated yet"):
        CELLS["jc_inv_x2"].load_pf


def test_area_and_loads():
    assert INV.area_um2 == pytest.approx(2.40 * T.ROW_H)
    assert INV.load_pf[0] == 0.001 and INV.load_pf[-1] == INV.max_cap_pf
    assert list(INV.load_pf) == sorted(INV.load_pf) and len(INV.slew_ns) == 7


# --- deck ------------------------------------------------------------------------------
def session(tmp_path, cells=(INV,)):
    nets = {c.name: Path(f"/x/{c.name}.spice") for c in cells}
    return write_session(list(cells), TYP, KIT, nets, tmp_path / "run")


def test_session_deck_is_fit(tmp_path):
    deck, names = session(tmp_path, (CELLS["jc_tap"], INV, CELLS["jc_fill1"]))
    text = deck.read_text()
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    assert lint(text, circuits) == []
    # each point's run, and its rerun's destroy when its output is faster than guessed
    assert text.count("\n  tran ") == 49 and text.count("\ndestroy all") == 49 + 2 + 1 + 1
    assert text.count("\n      destroy all") == 49
    assert len(names) == len(set(names)) == 49 * 9 + 2 + 1 + 1 + 2
    assert ".save v(a) v(y) i(vdd) i(va)" in circuits["jc_inv_x2.arc0.cir"]


def test_lint_finds_a_missing_destroy(tmp_path):
    deck, _ = session(tmp_path)
    text = deck.read_text().replace("\ndestroy all", "\n* kept", 1)
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    assert any("no destroy all" in p for p in lint(text, circuits))


def test_lint_finds_a_missing_destroy_at_the_end(tmp_path):
    deck, _ = session(tmp_path)
    text = deck.read_text()
    k = text.rfind("destroy all")
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    assert any("no destroy all" in p for p in lint(text[:k] + text[k + 11:], circuits))


def test_lint_finds_a_missing_save(tmp_path):
    deck, _ = session(tmp_path)
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    circuits["jc_inv_x2.arc0.cir"] = circuits["jc_inv_x2.arc0.cir"].replace(".save", "* save")
    assert lint(deck.read_text(), circuits) == ["jc_inv_x2.arc0.cir has no .save"]


def test_lint_finds_threads_and_strange_sources(tmp_path):
    deck, _ = session(tmp_path)
    circuits = {f.name: f.read_text() for f in deck.parent.glob("*.cir")}
    text = deck.read_text().replace("set num_threads=1", "set num_threads=2")
    text = text.replace("source jc_inv_x2.leak.cir", "source other.cir")
    p = lint(text, circuits)
    assert "the deck does not set num_threads=1" in p and any("not written here" in x for x in p)


def test_windows_grow_with_load():
    ps = points(INV, arcs(INV)[0])
    assert len(ps) == 49
    small = [p for p in ps if p.j == 0][0]
    big = [p for p in ps if p.j == 6][0]
    assert big.t2_ns - big.t1_ns > small.t2_ns - small.t1_ns
    assert all(p.t1_ns < p.t2_ns < p.tstop_ns for p in ps)


def test_inner_settling_lengthens_both_windows():
    slow = replace(INV, inner_ns=5.0)
    a = points(INV, arcs(INV)[0])[0]
    b = points(slow, arcs(slow)[0])[0]
    assert b.t2_ns - a.t2_ns == pytest.approx(5.0)
    assert b.tstop_ns - a.tstop_ns == pytest.approx(10.0)


# --- parser ---------------------------------------------------------------------------
NAMES = ["jc_x.a_ps", "jc_x.b_v"]


def test_parse_ok():
    text = "Circuit: * x\nda      =  4.5e-11 targ= 1\njc_x.a_ps = 44.8\n\njc_x.b_v = 1.8E-05\n"
    assert parse(text, NAMES) == {"jc_x.a_ps": 44.8, "jc_x.b_v": 1.8e-05}


@pytest.mark.parametrize("text, says", [
    ("jc_x.a_ps = 1\n", "missing"),
    ("jc_x.a_ps = 1\njc_x.b_v = 2\njc_x.a_ps = 1\n", "twice"),
    ("jc_x.a_ps = \njc_x.b_v = 2\n", "garbled"),
    ("jc_x.a_ps = 1\njc_x.b_v = $&eb\n", "not a number"),
    ("jc_x.a_ps = nan\njc_x.b_v = 2\n", "not finite"),
    ("jc_x.a_ps=1\njc_x.b_v = 2\n", "garbled"),
    ("jc_x.a_ps = 1 ps\njc_x.b_v = 2\n", "garbled"),
    ("jc_x.a_ps = 1\njc_x.b_v = 2\njc_x.c_ps = 3\n", "unexpected"),
    ("", "missing"),
])
def test_parse_faults(text, says):
    with pytest.raises(ToolError, match=says):
        parse(text, NAMES)


# --- tables -----------------------------------------------------------------------------
def fake_values(cell, corner=TYP, side_scale=None):
    """Figures as a session would print them: delays 100 + 10 i + j ps,
    settled ends, fixed charges; side_scale maps a side-state name to a factor."""
    v = {}
    for arc in arcs(cell) if cell.kind == "comb" else []:
        f = (side_scale or {}).get(state_name(dict(arc.side)), 1.0)
        for p in points(cell, arc):
            for e in ("rise", "fall"):
                v[f"{p.key}.cell_{e}_ps"] = (100 + 10 * p.i + p.j) * f
                v[f"{p.key}.{e}_transition_ps"] = 50.0 * f
                v[f"{p.key}.end_{e}_v"] = corner.vdd if e == "rise" else 0.0
            v[f"{p.key}.q_rise_fc"] = 10.0 * f
            v[f"{p.key}.q_fall_fc"] = 2.0
            v[f"{p.key}.step_ps"] = 1.0
            if (p.i, p.j) == CAP_POINT:
                v[f"{p.key}.qin_rise_fc"] = 9.6 * f
                v[f"{p.key}.qin_fall_fc"] = 8.4
    for n in expected(cell):
        if ".leak." in n:
            v[n] = 0.0
    assert set(v) == set(expected(cell))
    return v


def test_tables_by_hand():
    d = cell_data(INV, TYP, fake_values(INV))
    (a,) = d.arcs
    assert a.tables["cell_rise"][2][5] == pytest.approx(0.125)
    # Output rise: 1.2 V x 10 fC less the load's C V^2 (1 fF x 1.44 V^2) = 10.56 fJ.
    assert a.tables["rise_power"][0][0] == pytest.approx(0.01056)
    # Output fall: the load is not charged from the supply: 1.2 V x 2 fC = 2.4 fJ.
    assert a.tables["fall_power"][0][0] == pytest.approx(0.0024)
    assert a.tables["rise_power"][0][6] == pytest.approx(0.012 - 0.12 * 1.44)
    assert d.cap_pf["A"] == (pytest.approx(0.008), pytest.approx(0.007))


def test_tables_leakage_taken_from_energy():
    v = fake_values(INV)
    v["jc_inv_x2.leak.Al.power_pw"] = v["jc_inv_x2.leak.Ah.power_pw"] = 1e6   # 1 uW
    d = cell_data(INV, TYP, v)
    p = points(INV, arcs(INV)[0])[0]
    # the fall half (the first window) holds 1 uW x its length
    want = 0.0024 - 1e-6 * (p.t2_ns - p.t1_ns) * 1e-9 * 1e12
    assert d.arcs[0].tables["fall_power"][0][0] == pytest.approx(want)
    assert d.cell_leakage == 1e6 and d.when == {"Al": "!A", "Ah": "A"}


@pytest.mark.parametrize("edge, off, ok", [("fall", SETTLED * 1.2 * 0.99, True),
                                          ("fall", SETTLED * 1.2 * 1.01, False),
                                          ("rise", -SETTLED * 1.2 * 0.99, True),
                                          ("rise", -SETTLED * 1.2 * 1.01, False)])
def test_tables_settle_limit(edge, off, ok):
    v = fake_values(INV)
    k = "jc_inv_x2.A.Y.s6l6.end_" + edge + "_v"
    v[k] += off
    if ok:
        cell_data(INV, TYP, v)
    else:
        with pytest.raises(ToolError, match="not settled"):
            cell_data(INV, TYP, v)


def test_tables_refuse_a_negative_delay():
    v = fake_values(INV)
    v["jc_inv_x2.A.Y.s0l0.cell_rise_ps"] = -1.0
    with pytest.raises(ToolError, match="not positive"):
        cell_data(INV, TYP, v)


@pytest.mark.parametrize("slow", ["Bl_Ch", "Bh_Cl"])
def test_tables_take_the_slowest_side_state(slow):
    v = fake_values(AOB, side_scale={slow: 2.0, "Bh_Ch": 0.5})
    d = cell_data(AOB, TYP, v)
    a = [x for x in d.arcs if x.related == "A"][0]
    assert a.tables["cell_rise"][1][2] == pytest.approx(0.224)       # 2 x 112 ps
    assert a.tables["fall_transition"][0][0] == pytest.approx(0.1)
    assert d.cap_pf["A"][0] == pytest.approx(2 * 9.6 / 1.2e3)
    # energy: the mean over the three side states (2 + 1/2 + 1 rise charges: x 3.5/3)
    e = (1.2 * 10 * 3.5 / 3 - 1.44) * 1e-3
    assert a.tables["rise_power"][0][0] == pytest.approx(e)


def test_tables_missing_figure():
    v = fake_values(INV)
    del v["jc_inv_x2.A.Y.s3l3.qin_fall_fc"]
    with pytest.raises(KeyError):
        cell_data(INV, TYP, v)


# --- Liberty and Verilog -----------------------------------------------------------------
def blocks(corner=TYP):
    rated = {"jc_tap": CELLS["jc_tap"], "jc_inv_x2": INV, "jc_fill1": CELLS["jc_fill1"]}
    return {c: liberty.cell_block(cell_data(rated[c], corner, fake_values(rated[c], corner)))
            for c in ("jc_tap", "jc_inv_x2", "jc_fill1")}


def test_liberty_round_trip(tmp_path):
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, blocks(), ["jc_tap", "jc_inv_x2", "jc_fill1"])
    lib = liberty.read(f.read_text())
    assert lib.args == ["jc_typ"] and lib.attrs["nom_voltage"] == "1.2"
    (inv,) = lib.find("cell", "jc_inv_x2")
    assert inv.attrs["area"] == "26.208"
    (t,) = inv.find("pin", "Y")[0].find("timing")
    i1, i2, rows = liberty.table(t.find("cell_fall")[0])
    assert i2 == list(INV.load_pf) and rows[6][0] == pytest.approx(0.16)
    (a,) = inv.find("pin", "A")
    assert (a.attrs["min_pulse_width_high"], a.attrs["min_pulse_width_low"]) == ("5.478", "8.487")
    (fill,) = lib.find("cell", "jc_fill1")
    assert fill.attrs["is_filler_cell"] == "true" and not fill.find("pin")


@pytest.mark.parametrize("cut, says", [
    (lambda s: s[:-3], "not closed"),
    (lambda s: s.replace("area : 26.208;", "area 26.208;"), "unexpected"),
    (lambda s: s.replace("library (jc_typ)", "librar (jc_typ)"), "no library"),
    (lambda s: s + "extra", "after the library"),
])
def test_liberty_read_garbled(tmp_path, cut, says):
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, blocks(), ["jc_inv_x2"])
    with pytest.raises(ToolError, match=says):
        liberty.read(cut(f.read_text()))


def test_liberty_table_wrong_shape(tmp_path):
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, blocks(), ["jc_inv_x2"])
    text = f.read_text().replace('"0.11, 0.111, 0.112, 0.113, 0.114, 0.115, 0.116"',
                                 '"0.11, 0.111, 0.112, 0.113, 0.114, 0.115"', 1)
    assert text != f.read_text()
    t = liberty.read(text).find("cell")[0].find("pin", "Y")[0].find("timing")[0]
    with pytest.raises(ToolError, match="not 7 x 7"):
        liberty.table(t.find("cell_rise")[0])


def test_liberty_merge(tmp_path):
    f = tmp_path / "jc_typ.lib"
    order = ["jc_tap", "jc_inv_x2", "jc_fill1"]
    liberty.write(f, TYP, {k: v for k, v in blocks().items() if k != "jc_fill1"}, order)
    new = blocks()["jc_fill1"]
    liberty.merge(f, TYP, {"jc_fill1": new}, order)
    head, got = liberty.split_blocks(f.read_text())
    assert list(got) == order and got["jc_fill1"] == new
    slow = Corner("slow", "ss", 1.08, -40, "wcs", "wcs", "wcs")
    with pytest.raises(ToolError, match="header"):
        liberty.merge(f, slow, {"jc_fill1": new}, order)
    with pytest.raises(ToolError, match="cannot read"):
        liberty.merge(tmp_path / "none.lib", TYP, {"jc_fill1": new}, order)


def test_split_blocks_refuses_repeats(tmp_path):
    f = tmp_path / "jc_typ.lib"
    b = blocks()
    liberty.write(f, TYP, b, ["jc_tap"])
    with pytest.raises(ToolError, match="twice"):
        liberty.split_blocks(f.read_text().replace(b["jc_tap"], b["jc_tap"] * 2))


def test_verilog_specify_is_the_named_point(tmp_path):
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, blocks(), ["jc_tap", "jc_inv_x2", "jc_fill1"])
    text = verilog.model(INV, liberty.read(f.read_text()), "liberty/jc_typ.lib")
    # point (3, 3): 100 + 30 + 3 ps, rise first
    assert "(A => Y) = (0.133, 0.133);" in text and "assign Y = !A;" in text
    assert text.startswith("// Generated by")
    v = fake_values(INV)
    for k in list(v):
        if k.endswith("s3l3.cell_fall_ps"):
            v[k] = 200.0
    liberty.write(f, TYP, {"jc_inv_x2": liberty.cell_block(cell_data(INV, TYP, v))}, ["jc_inv_x2"])
    assert "(A => Y) = (0.133, 0.200);" in verilog.model(INV, liberty.read(f.read_text()), "x")


def test_verilog_missing_cell(tmp_path):
    f = tmp_path / "jc_typ.lib"
    liberty.write(f, TYP, blocks(), ["jc_tap"])
    with pytest.raises(ToolError, match="missing"):
        verilog.model(INV, liberty.read(f.read_text()), "x")


# --- the command's failures ------------------------------------------------------------------
def test_char_unknown_corner(tmp_path):
    with pytest.raises(ToolError, match="unknown corner"):
        characterise("nokit", root=ROOT)


def test_char_unknown_cell():
    with pytest.raises(ToolError, match="unknown cell"):
        characterise("typ", ["nosuchcell"], root=ROOT)


def test_char_missing_netlist(tmp_path):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "jetclock.limits.toml", tmp_path / "signoff")
    with pytest.raises(ToolError, match="missing; run `python -m jetclock build jc_inv_x2`"):
        characterise("typ", ["jc_inv_x2"], root=tmp_path)


def test_char_missing_ngspice(tmp_path, stub_pdk, make_bin, monkeypatch):
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "jetclock.limits.toml", tmp_path / "signoff")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "jc_tap.spice").write_text(".subckt jc_tap VDD VSS\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    monkeypatch.setenv("PATH", str(make_bin()))
    with pytest.raises(ToolError, match="ngspice: not found"):
        characterise("typ", ["jc_tap"], root=tmp_path)


# --- progress lines ---------------------------------------------------------------------------
def test_progress_prints_each_mark_once(capsys):
    from jetclock.char.run import progress
    seen = progress({"jc_inv_x2.leak.Ah.power_pw": "typ: jc_inv_x2 characterised"})
    for line in ("jc_inv_x2.leak.Al.power_pw = 1.0\n", "jc_inv_x2.leak.Ah.power_pw = 2.0\n",
                 "Note: jc_inv_x2.leak.Ah.power_pw\n"):
        seen(line)
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith("jetclock: typ: jc_inv_x2 characterised (")


def test_run_hands_every_line_on(tmp_path):
    from jetclock.tools import run
    lines = []
    text = run(["sh", "-c", "echo one; echo two"], tmp_path, tmp_path / "x.log", "sh", lines.append)
    assert lines == ["one\n", "two\n"] and text == "one\ntwo\n"


def test_run_fails_on_a_non_zero_exit(tmp_path):
    from jetclock.tools import run
    with pytest.raises(ToolError, match="exited 3"):
        run(["sh", "-c", "echo last words; exit 3"], tmp_path, tmp_path / "x.log", "sh")


def test_run_folder_follows_out(tmp_path):
    from jetclock.char import run_folder
    assert run_folder(tmp_path, None, "typ") == tmp_path / "build" / "char" / "typ"
    assert run_folder(tmp_path, tmp_path / "a", "typ") == tmp_path / "a" / "char" / "typ"
    assert run_folder(tmp_path, tmp_path / "a", "typ") != run_folder(tmp_path, tmp_path / "b", "typ")
