"""jetclock.layout.jc_dlat_x1 and what it asks of the writer and the build: its
devices against its CDL, the core's width, jc_bibuf_x4 as a subcell, the
ports; bare columns; a subcell's Tcl written beside the cell's; the GDS merge
of structures that several cells hold (drawn gate lengths: test_tcl.py)."""

import re
from pathlib import Path

import pytest

from jetclock import build as build_mod
from jetclock import template as T
from jetclock.layout import fingers
from jetclock.layout import jc_bibuf_x4 as B
from jetclock.layout import jc_dlat_x1 as D
from jetclock.layout.tcl import Script

from conftest import cli
from jetclock.tools import ToolError

ROOT = Path(__file__).resolve().parent.parent
TCL = D.draw()
LINES = TCL.splitlines()


def painted(tcl: str, layer: str) -> list[tuple[float, ...]]:
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\npaint " + layer + r"\n", tcl)
    return [tuple(float(v) for v in b) for b in boxes]


def cdl() -> tuple[dict[str, tuple], dict[str, tuple]]:
    """MOS and subcircuit instances of netlists/jc_dlat_x1.cdl."""
    mos, subs = {}, {}
    for line in (ROOT / "netlists" / "jc_dlat_x1.cdl").read_text().splitlines():
        f = line.split()
        if f and f[0].startswith("M"):
            p = dict(kv.split("=") for kv in f[6:])
            kind = "nmos" if f[5] == "sg13_hv_nmos" else "pmos"
            um = lambda v: round(float(v.rstrip("u")), 3)
            mos[f[0]] = (kind, f[1], f[2], f[3], um(p["w"]), um(p["l"]), int(p["ng"]))
        elif f and f[0].startswith("X"):
            subs[f[0]] = tuple(f[1:-1]) + (f[-1],)
    return mos, subs


def test_cdl_in_step_with_the_device_table():
    mos, subs = cdl()
    assert mos == D.DEVICES
    assert subs == {x: nets + ("jc_bibuf_x4",) for x, nets in D.STAGES.items()}


def test_stage_ports_in_the_order_of_jc_bibuf_x4():
    head = re.search(r"^\.SUBCKT jc_bibuf_x4 (.*)$",
                     (ROOT / "netlists" / "jc_bibuf_x4.cdl").read_text(), re.M)
    assert head[1].split() == ["A", "X", "VDD", "VSS"]
    assert D.STAGES["XB"][:2] == ("m", "Q")


@pytest.mark.parametrize("name", sorted(D.DEVICES))
def test_gate_lengths(name):
    kind, *_, l, _ = D.DEVICES[name]
    assert l >= (T.HV_NMOS_LMIN if kind == "nmos" else T.HV_PMOS_LMIN)


def test_rows_match_the_table():
    D.check_rows()
    for row, (_, gates) in D.ROWS.items():
        assert {D.DEVICES[g][0] for g in gates} == {"nmos" if row[0] == "n" else "pmos"}


def test_core_seven_sites_left_of_the_output_stage():
    assert D.CORE_W == 7 * T.SITE_W
    assert D.WIDTH == pytest.approx(D.CORE_W + B.WIDTH)
    assert max(b[2] for l in ("hvndiff", "hvpdiff") for b in painted(TCL, l)) \
        <= D.CORE_W - T.ACTIV_SIDE


def test_output_stage_is_an_instance_of_its_own_drawing():
    source = "source [file join [file dirname [info script]] jc_bibuf_x4.tcl]"
    assert LINES.index(source) < LINES.index(f"load {D.CORE} -silent")
    assert "load jc_bibuf_x4 -silent" not in LINES
    i = LINES.index("getcell jc_bibuf_x4 child 0 0")
    assert LINES[i - 1] == f"box {D.CORE_W:g}um 0um {D.CORE_W:g}um 0um"
    assert TCL.count("getcell jc_bibuf_x4") == 1
    assert D.SUBCELLS == ["jc_bibuf_x4"]


def test_mask_hints_only_in_the_core():
    """Magic drops a cell's own hints where its paint meets a subcell's."""
    top = LINES.index("load jc_dlat_x1 -silent")
    hints = [i for i, l in enumerate(LINES) if l.startswith("property MASKHINTS_")]
    assert len(hints) == 2 and all(i < top for i in hints)
    assert LINES.index(f"save {D.CORE}") < top
    assert LINES.count("property FIXED_BBOX [box values]") == 1


def top_ports() -> dict[str, tuple]:
    """name: (box, port number) of each label of the top cell."""
    lines = LINES[LINES.index("load jc_dlat_x1 -silent"):]
    out = {}
    for i, l in enumerate(lines):
        m = re.match(r"label (\S+) c metal1$", l)
        if m:
            box = tuple(float(v) for v in re.findall(r"(\S+)um", lines[i - 2]))
            out[m[1]] = (box, int(lines[i + 1].split()[-1]))
    return out


def test_every_port_labelled_on_metal1_in_the_top_cell():
    ports = top_ports()
    assert {n: p for n, (_, p) in ports.items()} == {"D": 1, "GATE": 2, "Q": 3, "VDD": 4,
                                                      "VSS": 5}


@pytest.mark.parametrize("name", ["D", "GATE", "Q"])
def test_pins_cover_a_track_crossing(name):
    x0, y0, x1, y1 = top_ports()[name][0]
    k, j = round((x0 + x1) / 2 / T.TRACK_X), round((y0 + y1) / 2 / T.TRACK_Y)
    assert x0 <= k * T.TRACK_X - T.PIN_HALF + 1e-9 and x1 >= k * T.TRACK_X + T.PIN_HALF - 1e-9
    assert y0 <= j * T.TRACK_Y - T.PIN_HALF + 1e-9 and y1 >= j * T.TRACK_Y + T.PIN_HALF - 1e-9


def test_q_over_the_output_stage_x():
    x0, y0, x1, y1 = top_ports()["Q"][0]
    assert ((x0 + x1) / 2, (y0 + y1) / 2) == pytest.approx((D.CORE_W + B.X_PIN[0], B.X_PIN[1]))


def test_p_lo_too_low_for_the_m_wire_is_refused(monkeypatch):
    monkeypatch.setattr(D, "P_LO_Y0", 4.80)
    with pytest.raises(ValueError, match="m wire"):
        D.draw()


# --- writer and build ---------------------------------------------------------------

def test_bare_column_has_no_contact():
    s = Script("t_cell", "tests.test_dlat")
    xs = fingers.columns([0.45] * 2, 0.29)
    spans = fingers.row(s, "hvndiff", "hvndc", xs, [0.5, 0.5], 3.16, True, frozenset({1}))
    cuts = painted(s.finish(1.92, T.ROW_H), "hvndc")
    assert sorted(spans) == [0, 2]
    assert [b[0] for b in cuts] == [xs[0], xs[2]]


def test_draw_first_puts_the_subcell_before_the_cell():
    sub = Script("t_sub", "tests.test_dlat")
    sub.paint("metal1", 0, 0, 0.48, 0.24)
    sub.hint("PSD", 0, 0, 0.48, 0.31)
    s = Script("t_cell", "tests.test_dlat")
    s.draw_first(sub)
    lines = s.finish(0.48, T.ROW_H).splitlines()
    assert lines.index("load t_sub -silent") < lines.index("save t_sub") \
        < lines.index("load t_cell -silent")
    assert lines.index("property MASKHINTS_PSD $hint") < lines.index("save t_sub")
    assert sum(l.startswith("# Generated by") for l in lines) == 1


@pytest.mark.parametrize("cells, tcls", [
    (["jc_dlat_x1"], ["jc_bibuf_x4", "jc_dlat_x1"]),
    (["jc_bibuf_x4", "jc_dlat_x1"], ["jc_bibuf_x4", "jc_dlat_x1"]),
    (["jc_inv_x2"], ["jc_inv_x2"]),
])
def test_tcl_of_subcells_written_first(cells, tcls):
    assert build_mod.with_subcells(cells) == tcls


def test_build_of_the_latch_alone_writes_the_stage_tcl(make_bin, stub_pdk, tmp_path,
                                                       monkeypatch, capsys):
    monkeypatch.setattr(build_mod, "BUILD", tmp_path / "build")
    runs = tmp_path / "magic-runs.txt"
    monkeypatch.setenv("PATH", str(make_bin(magic="magic_writes.sh", signoff="signoff_ok.sh")))
    monkeypatch.setenv("PDK_ROOT", str(stub_pdk))
    monkeypatch.setenv("JC_MAGIC_RUNS", str(runs))
    out = tmp_path / "out"
    rc, err = cli(["build", "jc_dlat_x1", "--out", str(out), "-j", "1"], capsys)
    assert (rc, err) == (0, "")
    assert (out / "cells" / "jc_bibuf_x4.tcl").read_text() == B.draw()
    assert (out / "cells" / "jc_dlat_x1.tcl").read_text() == TCL
    assert [Path(l).parent.name for l in runs.read_text().splitlines()] == ["jc_dlat_x1"]


def gds(path: Path, top: str, shared_box: tuple[int, int, int, int]) -> None:
    """A GDS of cell `top` instancing a cell `shared` that holds one box."""
    import klayout.db as db
    lay = db.Layout()
    shared = lay.create_cell("shared")
    shared.shapes(lay.layer(8, 0)).insert(db.Box(*shared_box))
    lay.create_cell(top).insert(db.CellInstArray(shared.cell_index(), db.Trans()))
    lay.write(str(path))


def test_merge_takes_a_shared_structure_once(tmp_path, monkeypatch):
    import klayout.db as db
    monkeypatch.setattr(build_mod, "BUILD", tmp_path)
    (tmp_path / "gds").mkdir()
    for c in ("a", "b"):
        gds(tmp_path / "gds" / f"{c}.gds", c, (0, 0, 100, 100))
    build_mod.merge_gds(["a", "b"])
    lib = db.Layout()
    lib.read(str(tmp_path / "gds" / "jetclock.gds"))
    assert sorted(c.name for c in lib.each_cell()) == ["a", "b", "shared"]
    assert lib.cell("shared").shapes(lib.layer(8, 0)).size() == 1


def test_merge_refuses_a_shared_structure_that_differs(tmp_path, monkeypatch):
    monkeypatch.setattr(build_mod, "BUILD", tmp_path)
    (tmp_path / "gds").mkdir()
    gds(tmp_path / "gds" / "a.gds", "a", (0, 0, 100, 100))
    gds(tmp_path / "gds" / "b.gds", "b", (0, 0, 100, 120))
    with pytest.raises(ToolError, match="b.gds: structure shared differs"):
        build_mod.merge_gds(["a", "b"])
