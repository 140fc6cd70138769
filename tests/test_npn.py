"""jetclock.layout.npn, fingers, wires and jc_bibuf_x4: the npn13G2 window and
keep-outs, steps in Activ, Via1 pads, the cell's devices against its CDL."""

import re
from pathlib import Path

import pytest

from jetclock import template as T
from jetclock.layout import jc_bibuf_x4 as B
from jetclock.layout import npn
from jetclock.layout import fingers, wires
from jetclock.layout.npn import Npn
from jetclock.layout.tcl import Script

ROOT = Path(__file__).resolve().parent.parent
LOW, HIGH = T.npn_window()
WIDTH = 30.0
X0 = 4.0                        # a TRANS well inside a 30 um cell


def check(*qs, nwell=(), nactiv=()):
    npn.check(list(qs), WIDTH, list(nwell), list(nactiv))


@pytest.mark.parametrize("top", [LOW, HIGH, B.TRANS_TOP])
def test_window_edges_pass(top):
    check(Npn("Q", X0, top))


@pytest.mark.parametrize("top", [round(LOW - T.GRID, 3), round(HIGH + T.GRID, 3)])
def test_one_grid_step_outside_the_window_is_refused(top):
    with pytest.raises(ValueError, match="window"):
        check(Npn("Q", X0, top))


def test_off_grid_trans_is_refused():
    with pytest.raises(ValueError, match="grid"):
        check(Npn("Q", 4.0025, LOW))


@pytest.mark.parametrize("x0", [round(T.NPN_TO_NWELL_OTHER_NET - T.GRID, 3),
                                round(WIDTH - npn.NPN_TRANS_W - T.NPN_TO_NWELL_OTHER_NET + T.GRID, 3)])
def test_side_edge_keep_out(x0):
    with pytest.raises(ValueError, match="side edge"):
        check(Npn("Q", x0, LOW))


def test_nwell_keep_out():
    q = Npn("Q", X0, LOW)
    edge = round(q.trans[0] - T.NPN_TO_NWELL_OTHER_NET, 3)
    check(q, nwell=[(0, T.NWELL_Y0, edge, T.ROW_H)])
    with pytest.raises(ValueError, match="NWell"):
        check(q, nwell=[(0, T.NWELL_Y0, round(edge + T.GRID, 3), T.ROW_H)])


def test_nactiv_keep_out():
    q = Npn("Q", X0, LOW)
    edge = round(q.trans[0] - T.NPN_TO_NACTIV, 3)
    check(q, nactiv=[(0.22, T.NMOS_Y0, edge, T.NMOS_Y1)])
    with pytest.raises(ValueError, match="N\\+Activ"):
        check(q, nactiv=[(0.22, T.NMOS_Y0, round(edge + T.GRID, 3), T.NMOS_Y1)])


def test_two_npn_keep_nbl_c():
    a = Npn("Q1", X0, LOW)
    x = round(X0 + npn.NPN_TRANS_W + T.NPN_TO_NPN_OTHER_NET, 3)
    check(a, Npn("Q2", x, LOW))
    with pytest.raises(ValueError, match="closer"):
        check(a, Npn("Q2", round(x - T.GRID, 3), LOW))


def test_origin_puts_trans_where_asked():
    q = Npn("Q", 10.56, 6.45)
    assert q.at(npn.TRANS) == q.trans == (10.56, 1.14, 15.46, 6.45)


def test_oxide_cut_keeps_tgo_b_from_the_ring():
    q = Npn("Q", X0, LOW)
    x0, x1, top = npn.oxide_cut([q])
    grow = T.NPN_RING_ACTIV + T.NPN_TGO_SPACE
    assert (x0, x1, top) == pytest.approx((X0 - grow, q.trans[2] + grow, LOW + grow))


# --- jc_bibuf_x4 ------------------------------------------------------------------

def test_bibuf_places_its_npn_in_the_window():
    tcl = B.draw()
    lines = tcl.splitlines()
    assert lines.index("gds readonly true") < lines.index("load jc_bibuf_x4 -silent")
    assert tcl.count("getcell npn13G2 child 0 0") == len(B.NPNS) == 1
    assert LOW <= B.TRANS_TOP <= HIGH


def cdl_devices() -> dict[str, tuple]:
    text = (ROOT / "netlists" / "jc_bibuf_x4.cdl").read_text()
    out = {}
    for line in text.splitlines():
        f = line.split()
        if f and f[0].startswith("M"):
            p = dict(kv.split("=") for kv in f[6:])
            kind = "nmos" if f[5] == "sg13_hv_nmos" else "pmos"
            um = lambda v: round(float(v.rstrip("u")), 3)
            out[f[0]] = (kind, f[1], f[2], f[3], um(p["w"]), um(p["l"]), int(p["ng"]))
        elif f and f[0].startswith("XQ"):
            out[f[0]] = tuple(f[1:4]) + (f[5],)
    return out


def test_cdl_in_step_with_the_device_table():
    cdl = cdl_devices()
    want = dict(B.DEVICES) | {q: nets + ("npn13G2",) for q, nets in B.NPNS.items()}
    assert cdl == want


@pytest.mark.parametrize("name", sorted(B.DEVICES))
def test_bibuf_gate_lengths(name):
    kind, *_, l, _ = B.DEVICES[name]
    assert l >= (T.HV_NMOS_LMIN if kind == "nmos" else T.HV_PMOS_LMIN)


def test_bibuf_rows_match_the_table():
    B.check_rows()
    for g in set(B.NMOS_GATES):
        assert B.DEVICES[g][0] == "nmos"
    for g in set(B.PMOS_GATES):
        assert B.DEVICES[g][0] == "pmos"


def test_bibuf_nwell_at_both_side_edges():
    tcl = B.draw()
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\npaint nwell", tcl)
    xs = [(float(a), float(c)) for a, _, c, _ in boxes]
    assert any(x0 == 0 for x0, _ in xs)
    assert any(x1 == B.WIDTH and x1 - x0 >= 0.62 for x0, x1 in xs)


# --- fingers and wires --------------------------------------------------------------

def painted(tcl: str, layer: str) -> list[tuple[float, ...]]:
    boxes = re.findall(r"box (\S+)um (\S+)um (\S+)um (\S+)um\npaint " + layer + r"\n", tcl)
    return [tuple(float(v) for v in b) for b in boxes]


def test_columns_pitch():
    assert fingers.columns([0.45, 0.40], 0.29) == [0.29, 1.12, 1.90]
    assert fingers.columns([0.45, 0.40, 0.40], 0.29, shared=[0.29, 1.12]) == [0.29, 1.12, 1.90, 2.68]


def test_step_in_activ_keeps_act_c_and_gat_d():
    s = Script("t_cell", "tests.test_npn")
    xs = fingers.columns([0.45] * 3, 0.29)
    spans = fingers.row(s, "hvndiff", "hvndc", xs, [1.0, 2.0, 0.5], 3.16, True)
    tcl = s.finish(2.88, T.ROW_H)
    act = painted(tcl, "hvndiff")
    tall = act[1]
    assert tall[0] == xs[1] and tall[2] == round(xs[2] + fingers.CONT, 3)
    # Act.c: 0.23 past the tall finger's gate; Gat.d: 0.07 to the short ones' gates
    assert round(tall[0] - fingers.gate_x(xs, 0) - 0.45, 3) >= 0.07
    assert round(fingers.gate_x(xs, 1) - tall[0], 3) >= 0.23
    assert round(fingers.gate_x(xs, 2) - tall[2], 3) >= 0.07
    # each shared column's contacts span the shorter finger
    assert spans[1] == (2.18, 3.14) and spans[2] == (2.68, 3.14)


def test_via1_and_its_pads():
    s = Script("t_cell", "tests.test_npn")
    wires.metal2(s, 0.96, 1.0, 3.0)
    tcl = s.finish(2.4, T.ROW_H)
    vias = painted(tcl, "via1")
    assert vias == [(0.86, 0.9, 1.06, 1.1), (0.86, 2.9, 1.06, 3.1)]
    m1 = painted(tcl, "metal1")
    assert all(round(b[2] - b[0], 3) == 0.29 for b in m1)
