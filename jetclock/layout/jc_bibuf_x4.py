"""jc_bibuf_x4: X = A, an input inverter and the BCD-5 port (architecture,
sections 2 and 5): Q1 (npn13G2) pulls X up, Q2 (npn13G2) pulls it down.

The MOS sit on the left, sg13_hv_nmos in their band and sg13_hv_pmos high in
theirs, with a routing channel between; Q1 and Q2 stand to the right, 3.20 um
apart (NBL.c).  The NWell stops 2.20 um short of Q1's TRANS and comes back
0.64 um wide along the right edge, so that both side edges carry NWell as in
every row cell.  Pins A at (0.96, 4.20), X at (9.60, 7.98).
"""

from .. import template as T
from . import npn
from .npn import Npn
from .fingers import CONT, ENC, columns, gate_x
from .fingers import row as mos_row
from .wires import metal2, polycont, via1
from .tcl import Script

# name: kind, drain, gate, source, W (um, all fingers), L (um), fingers.
# netlists/jc_bibuf_x4.cdl lists the same devices.
DEVICES = {
    "MI0": ("nmos", "an", "A", "VSS", 1.0, 0.45, 1),
    "MI1": ("pmos", "an", "A", "VDD", 2.0, 0.40, 1),
    "MM1": ("pmos", "b1", "an", "VDD", 4.0, 0.40, 2),
    "MM2": ("nmos", "b1", "an", "VSS", 4.0, 0.45, 2),
    "MM3": ("nmos", "X", "an", "b2", 1.0, 0.45, 1),
    "MM4": ("nmos", "b2", "VDD", "VSS", 0.3, 2.0, 1),
    "MM5": ("pmos", "X", "VSS", "b1", 0.5, 0.40, 1),
    "MM6": ("pmos", "b2", "b1", "X", 8.0, 0.40, 4),
    "MM7": ("pmos", "X", "an", "VDD", 2.0, 0.40, 1),
    "MM8": ("nmos", "X", "an", "VSS", 0.5, 0.45, 1),
}
# npn13G2: collector, base, emitter (substrate VSS).
NPNS = {"XQ1": ("VDD", "b1", "X"), "XQ2": ("X", "b2", "VSS")}

# The two rows, left to right: the net of each diffusion column and the
# finger between neighbouring columns.  The first SHARED gates are one poly
# column through both rows.
NMOS_COLS = ["an", "VSS", "b1", "VSS", "X", "b2", "VSS"]
NMOS_GATES = ["MI0", "MM2", "MM2", "MM8", "MM3", "MM4"]
PMOS_COLS = ["an", "VDD", "b1", "VDD", "X", "b2", "X", "b2", "X", "b1"]
PMOS_GATES = ["MI1", "MM1", "MM1", "MM7", "MM6", "MM6", "MM6", "MM6", "MM5"]
SHARED = 4

WIDTH = 55 * T.SITE_W           # 26.40 um
ENDCAP = 0.18                   # Gat.c
PMOS_Y0 = 5.60                  # PMOS fingers from here up; the channel below
TRANS_TOP = 6.45                # the middle of template.npn_window()
Q1_X0 = 10.56                   # TRANS of Q1: NWell (8.36) + 2.20
Q2_X0 = round(Q1_X0 + npn.NPN_TRANS_W + T.NPN_TO_NPN_OTHER_NET, 3)
NWELL_X1 = round(Q1_X0 - T.NPN_TO_NWELL_OTHER_NET, 3)
NWELL_EDGE_X0 = round(Q2_X0 + npn.NPN_TRANS_W + T.NPN_TO_NWELL_OTHER_NET, 3)


def track(k: int) -> float:
    """x of the k-th vertical (Metal2) track."""
    return round(k * T.TRACK_X, 3)


A_PIN = (track(2), round(10 * T.TRACK_Y, 3))
X_PIN = (track(20), round(19 * T.TRACK_Y, 3))
X_TRACK = (7.83, 8.13)          # Metal1: PMOS drains of X to Q1's emitter


def r(v: float) -> float:
    return round(v, 3)


def finger(name: str) -> tuple[str, float, float]:
    kind, _, _, _, w, l, n = DEVICES[name]
    return kind, r(w / n), l


def check_rows() -> None:
    for cols, gates in ((NMOS_COLS, NMOS_GATES), (PMOS_COLS, PMOS_GATES)):
        for i, g in enumerate(gates):
            _, d, _, src, *_ = DEVICES[g]
            if {cols[i], cols[i + 1]} != {d, src}:
                raise ValueError(f"{g} between {cols[i]} and {cols[i + 1]}")
        for g in set(gates):
            if gates.count(g) != DEVICES[g][6]:
                raise ValueError(f"{g}: {gates.count(g)} fingers drawn")


def draw() -> str:
    check_rows()
    h = T.ROW_H
    q1 = Npn("Q1", Q1_X0, TRANS_TOP)
    q2 = Npn("Q2", Q2_X0, TRANS_TOP)
    nx = columns([finger(g)[2] for g in NMOS_GATES], T.ACTIV_SIDE + ENC)
    px = columns([finger(g)[2] for g in PMOS_GATES], T.ACTIV_SIDE + ENC, shared=nx[:SHARED + 1])
    if px[-1] + CONT + ENC + 0.62 > NWELL_X1 + 1e-9:
        raise ValueError("the PMOS row ends within NW.c1 of the NWell's cut")
    s = Script("jc_bibuf_x4", __name__)
    s.read_gds_readonly(npn.KIT_GDS)
    skeleton_bibuf(s, [q1, q2], r(nx[-1] + CONT + ENC))
    ny1 = T.NMOS_Y1
    if max(finger(g)[1] for g in NMOS_GATES) > ny1 - T.NMOS_Y0:
        raise ValueError("an NMOS finger is taller than the NMOS band")
    if PMOS_Y0 + max(finger(g)[1] for g in PMOS_GATES) > X_TRACK[0] - 0.23:
        raise ValueError("a PMOS finger reaches the X track")

    s.comment("sg13_hv_nmos row, tops at the top of the NMOS band")
    ns = mos_row(s, "hvndiff", "hvndc", nx, [finger(g)[1] for g in NMOS_GATES], ny1, True)
    s.comment("sg13_hv_pmos row")
    ps = mos_row(s, "hvpdiff", "hvpdc", px, [finger(g)[1] for g in PMOS_GATES], PMOS_Y0, False)

    def nbot(i):
        return r(ny1 - finger(NMOS_GATES[i])[1] - ENDCAP)

    def ptop(i):
        return r(PMOS_Y0 + finger(PMOS_GATES[i])[1] + ENDCAP)

    s.comment("GatPoly: shared columns through the channel (NMOS L, then PMOS L)")
    split = A_PIN[1]
    for i in range(SHARED):
        g = gate_x(nx, i)
        ln, lp = finger(NMOS_GATES[i])[2], finger(PMOS_GATES[i])[2]
        s.paint("poly", g, nbot(i), r(g + ln), split)
        gp = r(g + (ln - lp) / 2)
        s.paint("poly", gp, split, r(gp + lp), ptop(i))
    an_bar = (3.34, 3.64)
    b1_bar = (4.55, 4.85)
    s.comment("GatPoly: NMOS-only gates up into the channel")
    for i in range(SHARED, len(NMOS_GATES)):
        g = gate_x(nx, i)
        s.paint("poly", g, nbot(i), r(g + finger(NMOS_GATES[i])[2]), an_bar[1])
    s.comment("GatPoly: PMOS-only gates down into the channel")
    for i in range(SHARED, len(PMOS_GATES)):
        g = gate_x(px, i)
        y0 = b1_bar[0] if DEVICES[PMOS_GATES[i]][2] == "b1" else an_bar[0]
        s.paint("poly", g, y0, r(g + finger(PMOS_GATES[i])[2]), ptop(i))

    mm3 = NMOS_GATES.index("MM3")
    mm6 = [i for i, g in enumerate(PMOS_GATES) if g == "MM6"]
    mm5 = PMOS_GATES.index("MM5")
    mm4 = NMOS_GATES.index("MM4")
    s.comment("an: gate bar over g1 to MM3, its contact, and the drains of MI0 and MI1")
    bar_x0 = r(gate_x(nx, 0) + finger(NMOS_GATES[0])[2] + 0.18)      # Gat.b from A's gate
    s.paint("poly", bar_x0, an_bar[0], r(gate_x(nx, mm3) + finger("MM3")[2]), an_bar[1])
    an_c = (r(bar_x0 + 0.15), r(sum(an_bar) / 2))
    polycont(s, *an_c)
    s.paint("metal1", nx[0], r(an_c[1] - 0.13), r(an_c[0] + 0.13), r(an_c[1] + 0.13))
    s.paint("metal1", nx[0], ns[0][0], r(nx[0] + CONT), ps[0][1])

    s.comment("A: contact on its gate column, and pin A")
    polycont(s, *A_PIN)
    s.port("A", "metal1", r(A_PIN[0] - T.PIN_HALF), r(A_PIN[1] - T.PIN_HALF),
           r(A_PIN[0] + T.PIN_HALF), r(A_PIN[1] + T.PIN_HALF), 1, "input", "signal")

    s.comment("sources to the rails")
    for k, net in enumerate(NMOS_COLS):
        if net == "VSS" and k < len(NMOS_COLS) - 1:
            s.paint("metal1", nx[k], 0, r(nx[k] + CONT), ns[k][1])
    for k, net in enumerate(PMOS_COLS):
        if net == "VDD":
            s.paint("metal1", px[k], ps[k][0], r(px[k] + CONT), h)

    s.comment("b1: MM1 and MM2 drains, MM6 gates, MM5 source, out to Q1's base")
    b1k = NMOS_COLS.index("b1")
    s.paint("metal1", nx[b1k], ns[b1k][0], r(nx[b1k] + CONT), ps[b1k][1])
    g6 = [gate_x(px, i) for i in mm6]
    s.paint("poly", g6[0], b1_bar[0], r(g6[-1] + finger("MM6")[2]), b1_bar[1])
    b1_c = (r(g6[0] + 0.20), r(sum(b1_bar) / 2))
    polycont(s, *b1_c)
    jog = (7.90, 8.14)
    b1_y = (r(b1_c[1] - 0.13), r(b1_c[1] + 0.13))
    s.paint("metal1", nx[b1k], b1_y[0], jog[1], b1_y[1])
    k9 = len(PMOS_COLS) - 1
    s.paint("metal1", px[k9], b1_y[0], r(px[k9] + CONT), ps[k9][1])
    base = q1.at(npn.BASE_M1)
    s.paint("metal1", jog[0], base[1], jog[1], b1_y[1])
    s.paint("metal1", jog[0], base[1], r(base[0] + 0.20), base[3])

    s.comment("X: NMOS drains up to the PMOS row on Metal2, PMOS drains to the X track")
    xk = NMOS_COLS.index("X")
    m2_x = track(8)
    metal2(s, m2_x, r(ns[xk][1] - 0.23), 5.80)
    for k, net in enumerate(PMOS_COLS):
        if net == "X":
            s.paint("metal1", px[k], ps[k][0], r(px[k] + CONT), X_TRACK[1])
    em2 = q1.at(npn.EMITTER_M2)
    x_via = track(27)                               # over Q1's emitter
    s.paint("metal1", px[xk], X_TRACK[0], r(x_via + 0.15), X_TRACK[1])
    via1(s, x_via, X_PIN[1])
    s.paint("metal2", r(x_via - 0.10), em2[1], r(x_via + 0.10), X_PIN[1])
    s.port("X", "metal1", r(X_PIN[0] - T.PIN_HALF), X_TRACK[0],
           r(X_PIN[0] + T.PIN_HALF), X_TRACK[1], 2, "output", "signal")
    s.comment("X: Q1's emitter to Q2's collector")
    e1 = q1.at(npn.EMITTER_M1)
    c2 = q2.at(npn.COLLECTOR_M1)
    xr = (r(base[3] + 0.85), r(base[3] + 1.15))         # between Q1's base and collector bars
    up = (r(c2[0] - 0.585), r(c2[0] - 0.285))
    s.paint("metal1", e1[2], xr[0], up[1], xr[1])
    s.paint("metal1", up[0], xr[0], up[1], c2[3])
    s.paint("metal1", up[0], c2[1], r(c2[0] + 0.20), c2[3])

    s.comment("b2: MM3 and MM4 up to the MM6 drains on Metal2, out to Q2's base")
    b2k = NMOS_COLS.index("b2")
    metal2(s, track(9), r(ns[b2k][1] - 0.13), 6.20)
    pb2 = [k for k, net in enumerate(PMOS_COLS) if net == "b2"]
    b2_y = (5.10, 5.34)
    for k in pb2:
        s.paint("metal1", px[k], b2_y[0], r(px[k] + CONT), ps[k][1])
    s.paint("metal1", px[pb2[0]], b2_y[0], r(px[pb2[-1]] + CONT), b2_y[1])
    base2 = q2.at(npn.BASE_M1)
    b2_low = (r(base2[1] - 0.81), r(base2[1] - 0.57))   # under Q1's base bar
    s.paint("metal1", nx[b2k], b2_low[0], r(nx[b2k] + CONT), ns[b2k][1])
    s.paint("metal1", nx[b2k], b2_low[0], r(base2[0] + 0.265), b2_low[1])
    s.paint("metal1", base2[0], b2_low[0], r(base2[0] + 0.265), base2[3])

    s.comment("MM4's gate to VDD on Metal2")
    g4 = gate_x(nx, mm4)
    vdd_c = (r(g4 + 0.57), r(sum(an_bar) / 2))
    polycont(s, *vdd_c)
    s.paint("metal1", r(vdd_c[0] - 0.13), r(vdd_c[1] - 0.145), 5.905, r(vdd_c[1] + 0.145))
    metal2(s, track(12), vdd_c[1], h)

    s.comment("MM5's gate and MM4's source to VSS on Metal2")
    g5 = gate_x(px, mm5)
    vss_c = (r(g5 + 0.15), r(sum(an_bar) / 2))
    polycont(s, *vss_c)
    k6 = len(NMOS_COLS) - 1
    s.paint("metal1", nx[k6], ns[k6][0], r(nx[k6] + CONT), r(vss_c[1] + 0.13))
    s.paint("metal1", 6.575, r(vss_c[1] - 0.145), r(vss_c[0] + 0.13), r(vss_c[1] + 0.145))
    metal2(s, track(14), 0, vss_c[1])

    s.comment("Q1's collector to VDD")
    c1 = q1.at(npn.COLLECTOR_M1)
    s.paint("metal1", 13.40, c1[1], c1[2], h)
    s.comment("Q2's emitter to VSS on Metal2")
    em2b = q2.at(npn.EMITTER_M2)
    e2 = track(44)                                  # over Q2's emitter
    via1(s, e2, 0)
    s.paint("metal2", r(e2 - 0.10), -0.145, r(e2 + 0.10), r(em2b[1] + 0.20))
    for q in (q1, q2):
        npn.place(s, q)
    return s.finish(WIDTH, h)


def skeleton_bibuf(s: Script, npns: list[Npn], nactiv_x1: float) -> None:
    """The row skeleton with the NWell, ThickGateOx and pSD cut for the npn13G2."""
    h = T.ROW_H
    g = T.TGO_GROW
    nwell = [(0, T.NWELL_Y0, NWELL_X1, h), (NWELL_EDGE_X0, T.NWELL_Y0, WIDTH, h)]
    npn.check(npns, WIDTH, nwell, [(T.ACTIV_SIDE, T.NMOS_Y0, nactiv_x1, T.NMOS_Y1)])
    if WIDTH - NWELL_EDGE_X0 < 0.62 - 1e-9:
        raise ValueError("the NWell along the right edge is narrower than NW.a")
    s.comment("NWell: the MOS part, and along the right edge; none within 2.20 of a TRANS")
    for b in nwell:
        s.paint("nwell", *b)
    x0, x1, top = npn.oxide_cut(npns)
    s.hint("THKOX", -g, -g, x0, h + g)
    s.hint("THKOX", x1, -g, WIDTH + g, h + g)
    s.hint("THKOX", x0, top, x1, h + g)
    s.hint("PSD", 0, 0, WIDTH, T.PSD_EDGE)
    edges = [0.0] + [v for q in npns for v in (q.trans[0], q.trans[2])] + [WIDTH]
    for a, b in zip(edges[::2], edges[1::2]):
        s.hint("PSD", a, T.PSD_Y0, b, h)
    for q in npns:
        s.hint("PSD", q.trans[0], q.top, q.trans[2], h)
    r_ = T.RAIL_W / 2
    s.comment("Metal1 rails, centred on the bottom (VSS) and top (VDD) edges")
    s.port("VDD", "metal1", 0, h - r_, WIDTH, h + r_, 3, "inout", "power")
    s.port("VSS", "metal1", 0, -r_, WIDTH, r_, 4, "inout", "ground")
