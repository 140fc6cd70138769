"""jc_bibuf_x4: X = A.  MP (sg13_hv_pmos) pulls X up, gated by gp = !A from
MD0 and MD1; Q2 (npn13G2) pulls it down, its base b2 fed from VDD through MM6
while g = NAND(an, X) is low; MM8 finishes the fall, gated with MM3 by an2,
the slow second inverter (doc/pullup.md, binmos_md1).

The sg13_hv_nmos stand top-aligned in two islands: the input's (A's GatPoly
comb over their tops) and the NAND's with MM3, MM4 and MM8.  The
sg13_hv_pmos stand bottom-aligned: MI1 alone, then MI3, MD1, MP's sixteen
fingers and the NAND's.  In the channel run MP's gp bar (GatPoly), a Metal1
lane for gp under the input's island and for g and b2 under the NAND's, and
the X lane that joins MP's drains to Q2's collector.  an and an2 cross on
Metal2.  Q2 stands to the right (NBL.d from both NWell).
"""

from .. import template as T
from . import npn
from .npn import Npn
from .fingers import CONT, ENC, columns, gate_x
from .fingers import row as mos_row
from .wires import polycont, via1
from .tcl import Script

# name: kind, drain, gate, source, W (um, all fingers), L (um), fingers.
# netlists/jc_bibuf_x4.cdl lists the same devices.
DEVICES = {
    "MI0": ("nmos", "an", "A", "VSS", 2.0, 0.45, 1),
    "MI1": ("pmos", "an", "A", "VDD", 5.5, 0.40, 1),
    "MI2": ("nmos", "an2", "A", "VSS", 0.3, 0.45, 1),
    "MI3": ("pmos", "an2", "A", "VDD", 0.5, 0.40, 1),
    "MD0": ("nmos", "gp", "A", "VSS", 16.0, 0.45, 8),
    "MD1": ("pmos", "gp", "A", "VDD", 11.0, 0.40, 2),
    "MP": ("pmos", "X", "gp", "VDD", 93.44, 0.40, 16),
    "MM3": ("nmos", "X", "an2", "b2", 1.0, 0.45, 1),
    "MM4": ("nmos", "b2", "VDD", "VSS", 0.3, 2.0, 1),
    "MM6": ("pmos", "b2", "g", "VDD", 5.5, 0.40, 1),
    "MG1": ("pmos", "g", "an", "VDD", 2.0, 0.40, 1),
    "MG2": ("pmos", "g", "X", "VDD", 1.0, 0.40, 1),
    "MG3A": ("nmos", "g", "an", "ng1", 1.5, 0.45, 1),
    "MG3B": ("nmos", "g", "an", "ng2", 1.5, 0.45, 1),
    "MG4A": ("nmos", "ng1", "X", "VSS", 1.5, 0.45, 1),
    "MG4B": ("nmos", "ng2", "X", "VSS", 1.5, 0.45, 1),
    "MM8": ("nmos", "X", "an2", "VSS", 4.0, 0.45, 2),
}
# npn13G2: collector, base, emitter (substrate VSS).
NPNS = {"XQ2": ("X", "b2", "VSS")}

# Islands of Activ, left to right: the net of each diffusion column, the
# finger between neighbouring columns, and the x of the first column.
# ng1 and ng2 join two fingers in series and have no contact.
NMOS_ISLANDS = [
    (["an", "VSS"] + ["gp", "VSS"] * 4 + ["an2"], ["MI0"] + ["MD0"] * 8 + ["MI2"], 0.29),
    (["X", "VSS", "ng1", "g", "ng2", "VSS", "b2", "X", "VSS"],
     ["MM8", "MG4A", "MG3A", "MG3B", "MG4B", "MM4", "MM3", "MM8"], 12.18),
]
PMOS_ISLANDS = [
    (["an", "VDD"], ["MI1"], 0.29),
    (["an2", "VDD", "gp", "VDD"] + ["X", "VDD"] * 8 + ["g", "VDD", "b2"],
     ["MI3", "MD1", "MD1"] + ["MP"] * 16 + ["MG2", "MG1", "MM6"], 1.58),
]
NMOS_GATES = [g for _, gates, _ in NMOS_ISLANDS for g in gates]
PMOS_GATES = [g for _, gates, _ in PMOS_ISLANDS for g in gates]
BARE = {"ng1", "ng2"}

WIDTH = round(62 * T.SITE_W, 3)  # 29.76 um
ENDCAP = 0.18                   # Gat.c
ACT_SPACE = 0.21                # Act.b
NW_ENC = 0.62                   # NW.c1
GAT_SPACE = 0.18                # Gat.b
CNT_GAP = 0.22                  # a gate contact's centre from Activ: Cnt.e 0.14, half a cut
M1_SPACE = 0.18                 # M1.b
TRANS_TOP = 7.10                # inside template.npn_window()
Q2_X0 = 21.99                   # TRANS of Q2
NWELL_X1 = round(Q2_X0 - T.NPN_TO_NWELL_OTHER_NET, 3)
NWELL_EDGE_X0 = round(Q2_X0 + npn.NPN_TRANS_W + T.NPN_TO_NWELL_OTHER_NET, 3)

PY0 = round(T.PMOS_Y1 - DEVICES["MP"][4] / DEVICES["MP"][6], 3)   # PMOS bottoms, 4.46
NTOP = T.NMOS_Y1                                                  # NMOS tops, 3.16

# GatPoly bars: A's comb over the NMOS tops, MP's gp bar under the PMOS
# bottoms, an2's under the NAND's island, and the NAND's an pair over it.
COMB = (round(NTOP + ENDCAP, 3), round(NTOP + ENDCAP + 0.30, 3))
GP_BAR = (round(PY0 - ENDCAP - 0.30, 3), round(PY0 - ENDCAP, 3))
AN2_BAR = (0.68, 0.98)
MG3_BAR = (1.18, 1.48)
# Metal1 lanes of the channel: gp and then g and b2 along the first, X over it.
LANE = (3.32, 3.62)
X_LANE = (3.80, 4.10)
TOP_CONT_Y = 3.47               # gate contacts over the NMOS tops, in the first lane
JUMP_Y = 4.70                   # Via1 on a PMOS column, where a jumper lands
AN_Y = 1.33                     # an's Metal2 under the NMOS
AN2_Y = 4.71                    # an2's Metal2 over the PMOS bottoms
AN_TOP_Y = 8.00                 # an's Metal2 over MP, to MG1
G_Y = 5.40                      # g's Metal2 from its PMOS column to MM6's gate
LANDING = 0.285                 # Metal1 coming onto a bar of an npn13G2

A_PIN = (2 * T.TRACK_X, round(9 * T.TRACK_Y, 3))       # 0.96, 3.78
X_PIN = (23 * T.TRACK_X, round(10 * T.TRACK_Y, 3))     # 11.04, 4.20
Q2_E_TRACK = 51 * T.TRACK_X                            # Q2's emitter to VSS on Metal2


def r(v: float) -> float:
    return round(v, 3)


def mid(span: tuple[float, float]) -> float:
    return r(sum(span) / 2)


def finger(name: str) -> tuple[str, float, float]:
    kind, _, _, _, w, l, n = DEVICES[name]
    return kind, r(w / n), l


def check_rows() -> None:
    islands = NMOS_ISLANDS + PMOS_ISLANDS
    for cols, gates, _ in islands:
        for i, g in enumerate(gates):
            _, d, _, src, *_ = DEVICES[g]
            if {cols[i], cols[i + 1]} != {d, src}:
                raise ValueError(f"{g} between {cols[i]} and {cols[i + 1]}")
    drawn = [g for _, gates, _ in islands for g in gates]
    for g in DEVICES:
        if drawn.count(g) != DEVICES[g][6]:
            raise ValueError(f"{g}: {drawn.count(g)} fingers drawn")


class Island:
    """One island of Activ: its columns' x, nets and fingers."""

    def __init__(self, cols: list[str], gates: list[str], x0: float, kind: str):
        self.cols, self.gates, self.kind = cols, gates, kind
        self.xs = columns([finger(g)[2] for g in gates], x0)

    def col(self, net: str, k: int = 0) -> float:
        return self.xs[[i for i, n in enumerate(self.cols) if n == net][k]]

    def gate(self, name: str, k: int = 0) -> tuple[float, float]:
        i = [j for j, g in enumerate(self.gates) if g == name][k]
        x = gate_x(self.xs, i)
        return x, r(x + finger(name)[2])

    @property
    def x1(self) -> float:
        return r(self.xs[-1] + CONT + ENC)

    def widths(self) -> list[float]:
        return [finger(g)[1] for g in self.gates]

    def activ(self, name: str) -> tuple[float, float]:
        """y0, y1 of a finger's Activ."""
        w = finger(name)[1]
        return (r(NTOP - w), NTOP) if self.kind == "nmos" else (PY0, r(PY0 + w))


def islands() -> tuple[list[Island], list[Island]]:
    ns = [Island(c, g, x, "nmos") for c, g, x in NMOS_ISLANDS]
    ps = [Island(c, g, x, "pmos") for c, g, x in PMOS_ISLANDS]
    return ns, ps


def check_fit(ns: list[Island], ps: list[Island]) -> None:
    if ns[0].x1 + ACT_SPACE > ns[1].xs[0] - ENC + 1e-9:
        raise ValueError("the NMOS islands within Act.b")
    if ps[0].x1 + ACT_SPACE > ps[1].xs[0] - ENC + 1e-9:
        raise ValueError("the PMOS islands within Act.b")
    if ps[-1].x1 + NW_ENC > NWELL_X1 + 1e-9:
        raise ValueError("the PMOS end within NW.c1 of the NWell's cut")
    if ns[-1].x1 > Q2_X0 - T.NPN_TO_NACTIV + 1e-9:
        raise ValueError("the NMOS end within npnG2.d of Q2's TRANS")
    if max(finger(g)[1] for g in NMOS_GATES) > T.NMOS_Y1 - T.NMOS_Y0:
        raise ValueError("an NMOS finger is taller than the NMOS band")
    if PY0 < T.PMOS_Y0:
        raise ValueError("MP's fingers are taller than the PMOS band")
    if GP_BAR[0] - COMB[1] < GAT_SPACE - 1e-9 or X_LANE[0] - LANE[1] < M1_SPACE - 1e-9:
        raise ValueError("the channel is too low for its bars and lanes")


def draw() -> str:
    check_rows()
    ns, ps = islands()
    check_fit(ns, ps)
    inp, nand = ns
    mi1, main = ps
    q2 = Npn("Q2", Q2_X0, TRANS_TOP)
    s = Script("jc_bibuf_x4", __name__)
    s.read_gds_readonly(npn.KIT_GDS)
    skeleton_bibuf(s, [q2], ns[-1].x1)

    s.comment("sg13_hv_nmos, two islands, tops at the top of the NMOS band")
    nsp = [mos_row(s, "hvndiff", "hvndc", i.xs, i.widths(), NTOP, True, bare(i)) for i in ns]
    s.comment("sg13_hv_pmos, two islands, bottoms 5.84 um under the top of the PMOS band")
    psp = [mos_row(s, "hvpdiff", "hvpdc", i.xs, i.widths(), PY0, False, bare(i)) for i in ps]

    rails(s, zip(ns, nsp), zip(ps, psp))
    gates_a(s, inp, mi1, main)
    gates_gp(s, main)
    gates_nand(s, nand, main)
    net_a(s)
    net_gp(s, inp, main, nsp[0])
    net_an(s, inp, nand, mi1, main)
    net_an2(s, inp, nand, main)
    net_x(s, nand, main, q2)
    net_b2(s, nand, main, q2)
    net_g(s, nand, main)
    mm4_gate_to_vdd(s, nand, main)
    q2_emitter_to_vss(s, q2)
    npn.place(s, q2)
    return s.finish(WIDTH, T.ROW_H)


def bare(i: Island) -> frozenset[int]:
    return frozenset(k for k, n in enumerate(i.cols) if n in BARE)


def rails(s: Script, nmos, pmos) -> None:
    s.comment("sources to the rails")
    for i, spans in nmos:
        for k, net in enumerate(i.cols):
            if net == "VSS":
                s.paint("metal1", i.xs[k], 0, r(i.xs[k] + CONT), spans[k][1])
    for i, spans in pmos:
        for k, net in enumerate(i.cols):
            if net == "VDD":
                s.paint("metal1", i.xs[k], spans[k][0], r(i.xs[k] + CONT), T.ROW_H)


def gates_a(s: Script, inp: Island, mi1: Island, main: Island) -> None:
    s.comment("GatPoly A: the input island's fingers, their comb over the tops, and"
              " MI1, MI3 and MD1 down into it")
    for k, g in enumerate(inp.gates):
        x0, x1 = inp.gate(g, inp.gates[:k].count(g))
        s.paint("poly", x0, r(inp.activ(g)[0] - ENDCAP), x1, COMB[1])
    s.paint("poly", inp.gate("MI0")[0], COMB[0], inp.gate("MI2")[1], COMB[1])
    stubs = [mi1.gate("MI1"), main.gate("MI3"), main.gate("MD1"), main.gate("MD1", 1)]
    for (x0, x1), isl, g in zip(stubs, (mi1, main, main, main), ("MI1", "MI3", "MD1", "MD1")):
        s.paint("poly", x0, COMB[0], x1, r(isl.activ(g)[1] + ENDCAP))


def gates_gp(s: Script, main: Island) -> None:
    s.comment("GatPoly gp: MP's fingers and the bar under them")
    for k in range(16):
        x0, x1 = main.gate("MP", k)
        s.paint("poly", x0, GP_BAR[0], x1, r(PY0 + finger("MP")[1] + ENDCAP))
    s.paint("poly", main.gate("MP")[0], GP_BAR[0], main.gate("MP", 15)[1], GP_BAR[1])


def gates_nand(s: Script, nand: Island, main: Island) -> None:
    s.comment("GatPoly of the NAND's island: MM8, MM3 down to the an2 bar; MG3 down to"
              " its pair's bar; MG4A and MM4 up to their contacts over the tops")
    for g, k in (("MM8", 0), ("MM3", 0), ("MM8", 1)):
        x0, x1 = nand.gate(g, k)
        s.paint("poly", x0, AN2_BAR[0], x1, r(NTOP + ENDCAP))
    for g in ("MG3A", "MG3B"):
        x0, x1 = nand.gate(g)
        s.paint("poly", x0, MG3_BAR[0], x1, r(NTOP + ENDCAP))
    s.paint("poly", nand.gate("MG3A")[0], MG3_BAR[0], nand.gate("MG3B")[1], MG3_BAR[1])
    for g in ("MG4A", "MM4"):
        x0, x1 = nand.gate(g)
        s.paint("poly", x0, r(nand.activ(g)[0] - ENDCAP), x1, r(TOP_CONT_Y + 0.15))
    x0, x1 = nand.gate("MG4B")
    s.paint("poly", x0, r(mg4b_contact(nand)[1] - 0.15), x1, r(NTOP + ENDCAP))
    s.comment("GatPoly of the PMOS of the NAND: MG2 and MG1 up to contacts over"
              " their Activ, MM6 up to one over its top")
    for g in ("MG2", "MG1", "MM6"):
        x0, x1 = main.gate(g)
        s.paint("poly", x0, r(PY0 - ENDCAP), x1, r(top_contact(main, g)[1] + 0.15))


def top_contact(main: Island, name: str) -> tuple[float, float]:
    """A gate contact over a PMOS finger's Activ."""
    return mid(main.gate(name)), r(main.activ(name)[1] + CNT_GAP)


def mg4b_contact(nand: Island) -> tuple[float, float]:
    """MG4B's gate contact under its Activ, clear of the an2 bar by Gat.b."""
    return r(nand.gate("MG4B")[0] + 0.23), r(AN2_BAR[1] + GAT_SPACE + 0.15)


def net_a(s: Script) -> None:
    s.comment("A: a contact on MI1's GatPoly, pin A beside it")
    c = (0.76, r(A_PIN[1] + 0.18))
    polycont(s, *c)
    s.paint("metal1", r(c[0] - 0.13), r(A_PIN[1] - T.PIN_HALF), r(A_PIN[0] + T.PIN_HALF),
            r(c[1] + 0.13))
    s.port("A", "metal1", r(A_PIN[0] - T.PIN_HALF), r(A_PIN[1] - T.PIN_HALF),
           r(A_PIN[0] + T.PIN_HALF), r(A_PIN[1] + T.PIN_HALF), 1, "input", "signal")


def net_gp(s: Script, inp: Island, main: Island, spans: dict) -> None:
    s.comment("gp: the NMOS drains and MD1's up and down to the gp lane, a contact on"
              " MP's bar left of its first drain")
    xs = [inp.col("gp", k) for k in range(4)]
    for x in xs:
        s.paint("metal1", x, spans[inp.xs.index(x)][1], r(x + CONT), LANE[1])
    x = main.col("gp")
    s.paint("metal1", x, LANE[0], r(x + CONT), r(PY0 + ENC - 0.05))
    c = (r(main.gate("MP")[0] + 0.20), mid(GP_BAR))
    polycont(s, *c)
    s.paint("metal1", r(c[0] - 0.13), LANE[0], r(c[0] + 0.13), c[1])
    s.paint("metal1", xs[0], LANE[0], r(xs[-1] + CONT), LANE[1])


def net_an(s: Script, inp: Island, nand: Island, mi1: Island, main: Island) -> None:
    s.comment("an: MI0's and MI1's drains joined; Metal2 under the NMOS to the MG3"
              " pair's contact, up over MP and down to MG1's contact")
    x = inp.col("an")
    s.paint("metal1", x, r(AN_Y - 0.145), r(x + CONT), r(PY0 + ENC))
    v0 = (r(x + 0.19), AN_Y)
    via1(s, *v0)
    c = (r(nand.gate("MG3A")[0] + 0.11), mid(MG3_BAR))
    polycont(s, *c)
    via1(s, *c)
    min_area(s, c)
    m1 = top_contact(main, "MG1")
    polycont(s, *m1)
    v1 = (r(m1[0] - 0.05), r(m1[1] + 0.42))
    via1(s, *v1)
    s.paint("metal1", r(v1[0] - 0.145), m1[1], r(v1[0] + 0.145), v1[1])
    s.paint("metal2", v0[0], r(AN_Y - 0.10), c[0], r(AN_Y + 0.10))
    s.paint("metal2", r(c[0] - 0.10), AN_Y, r(c[0] + 0.10), r(AN_TOP_Y + 0.10))
    s.paint("metal2", r(c[0] - 0.10), r(AN_TOP_Y - 0.10), r(v1[0] + 0.10), r(AN_TOP_Y + 0.10))
    s.paint("metal2", r(v1[0] - 0.10), v1[1], r(v1[0] + 0.10), AN_TOP_Y)


def net_an2(s: Script, inp: Island, nand: Island, main: Island) -> None:
    s.comment("an2: MI2's drain down and along to the an2 bar; Metal2 up from it"
              " and over to MI3's drain")
    x = inp.col("an2")
    c = (r(nand.gate("MM8")[0] - 1.25), mid(AN2_BAR))
    s.paint("poly", r(c[0] - 0.15), AN2_BAR[0], nand.gate("MM8", 1)[1], AN2_BAR[1])
    polycont(s, *c)
    s.paint("metal1", x, r(AN2_BAR[0] + 0.02), r(x + CONT), NTOP)
    s.paint("metal1", x, r(AN2_BAR[0] + 0.02), r(c[0] + 0.13), r(AN2_BAR[1] - 0.02))
    v0 = (r(x + 0.08), 2.20)
    v1 = (r(main.col("an2") + 0.08), AN2_Y)
    via1(s, *v0)
    via1(s, *v1)
    s.paint("metal2", r(v0[0] - 0.10), v0[1], r(v0[0] + 0.10), v1[1])
    s.paint("metal2", v1[0], r(AN2_Y - 0.10), r(v0[0] + 0.10), r(AN2_Y + 0.10))


def net_x(s: Script, nand: Island, main: Island, q2: Npn) -> None:
    s.comment("X: MP's drains down to the X lane, the lane to Q2's collector; the NAND"
              " island's drains and MG4's gates onto it; MG2's gate on Metal2")
    c2 = q2.at(npn.COLLECTOR_M1)
    end = r(c2[0] + LANDING)
    x0 = main.col("X")
    s.paint("metal1", x0, X_LANE[0], end, X_LANE[1])
    for k in range(8):
        x = main.col("X", k)
        s.paint("metal1", x, X_LANE[0], r(x + CONT), r(PY0 + ENC))
    s.paint("metal1", c2[0], X_LANE[0], end, c2[3])
    x = nand.col("X")
    s.paint("metal1", x, NTOP - 0.05, r(x + CONT), X_LANE[0])
    g = (mid(nand.gate("MG4A")), TOP_CONT_Y)
    polycont(s, *g)
    s.paint("metal1", r(g[0] - 0.13), g[1], r(g[0] + 0.13), X_LANE[0])
    jumper(s, r(nand.col("X", 1) + 0.08), 2.66, mid(X_LANE))
    b = mg4b_contact(nand)
    polycont(s, *b)
    jumper(s, b[0], b[1], mid(X_LANE))
    min_area(s, b)
    m2 = top_contact(main, "MG2")
    polycont(s, *m2)
    jumper(s, r(m2[0] + 0.03), r(m2[1] + 0.22), mid(X_LANE))
    s.port("X", "metal1", r(X_PIN[0] - T.PIN_HALF), r(X_PIN[1] - T.PIN_HALF),
           r(X_PIN[0] + T.PIN_HALF), r(X_PIN[1] + T.PIN_HALF), 2, "output", "signal")


def min_area(s: Script, at: tuple[float, float]) -> None:
    """Metal1 of a Via1 over a gate contact grown downwards to M1.d's 0.09 um2."""
    x, y = at
    s.paint("metal1", r(x - 0.145), r(y - 0.19), r(x + 0.145), r(y + 0.145))


def jumper(s: Script, x: float, y0: float, y1: float) -> None:
    """Metal2 on x from one Via1 to another."""
    via1(s, x, y0)
    via1(s, x, y1)
    s.paint("metal2", r(x - 0.10), min(y0, y1), r(x + 0.10), max(y0, y1))


def net_b2(s: Script, nand: Island, main: Island, q2: Npn) -> None:
    s.comment("b2: MM3's and MM4's drain up to the lane, MM6's drain onto it on Metal2,"
              " the lane to Q2's base")
    base = q2.at(npn.BASE_M1)
    x = nand.col("b2")
    p = r(main.col("b2") + 0.08)
    s.paint("metal1", x, r(NTOP - 0.05), r(x + CONT), LANE[1])
    s.paint("metal1", r(p - 0.145), LANE[0], r(base[0] + LANDING), LANE[1])
    s.paint("metal1", base[0], base[1], r(base[0] + LANDING), LANE[1])
    jumper(s, p, mid(LANE), JUMP_Y)


def net_g(s: Script, nand: Island, main: Island) -> None:
    s.comment("g: MG3's drain along the lane, on Metal2 up to MG1's and MG2's drain"
              " and over to MM6's gate contact")
    x = nand.col("g")
    v = r(main.col("g") + 0.14)
    s.paint("metal1", x, r(NTOP - 0.05), r(x + CONT), LANE[1])
    s.paint("metal1", x, LANE[0], r(v + 0.145), LANE[1])
    via1(s, v, mid(LANE))
    via1(s, v, 5.00)
    m6 = top_contact(main, "MM6")
    polycont(s, *m6)
    top = (r(m6[0] + 0.07), r(m6[1] + 0.12))
    via1(s, *top)
    s.paint("metal2", r(v - 0.10), mid(LANE), r(v + 0.10), r(G_Y + 0.10))
    s.paint("metal2", r(v - 0.10), r(G_Y - 0.10), r(top[0] + 0.10), r(G_Y + 0.10))
    s.paint("metal2", r(top[0] - 0.10), G_Y, r(top[0] + 0.10), top[1])


def mm4_gate_to_vdd(s: Script, nand: Island, main: Island) -> None:
    s.comment("MM4's gate to VDD: a contact over its Activ, Metal2 up to a VDD column")
    c = (r(main.col("VDD", -1) + 0.08), TOP_CONT_Y)
    x0, x1 = nand.gate("MM4")
    if not x0 + 0.15 <= c[0] <= x1 - 0.15:
        raise ValueError("MM4's gate contact is not over its gate")
    polycont(s, *c)
    jumper(s, c[0], c[1], JUMP_Y)
    s.paint("metal1", r(c[0] - 0.17), r(c[1] - 0.145), r(c[0] + 0.17), r(c[1] + 0.145))


def q2_emitter_to_vss(s: Script, q2: Npn) -> None:
    s.comment("Q2's emitter to VSS on Metal2")
    e2 = q2.at(npn.EMITTER_M2)
    x = Q2_E_TRACK
    via1(s, x, 0)
    s.paint("metal2", r(x - 0.10), -0.145, r(x + 0.10), r(e2[1] + 0.20))


def skeleton_bibuf(s: Script, npns: list[Npn], nactiv_x1: float) -> None:
    """The row skeleton with the NWell, ThickGateOx and pSD cut for the npn13G2."""
    h = T.ROW_H
    g = T.TGO_GROW
    band = r(h - T.NPN_NWELL_BAND)
    nwell = [(0, T.NWELL_Y0, NWELL_X1, h), (NWELL_EDGE_X0, T.NWELL_Y0, WIDTH, h),
             (0, band, WIDTH, h)]
    npn.check(npns, WIDTH, nwell, [(T.ACTIV_SIDE, T.NMOS_Y0, nactiv_x1, T.NMOS_Y1)])
    if WIDTH - NWELL_EDGE_X0 < NW_ENC - 1e-9:
        raise ValueError("the NWell along the right edge is narrower than NW.a")
    s.comment("NWell: the MOS part, along the right edge, and along the VDD edge;"
              " 2.20 from TRANS")
    for b in nwell:
        s.paint("nwell", *b)
    x0, x1, top = npn.oxide_cut(npns)
    ring = r(min(q.trans[1] for q in npns) - T.NPN_RING_ACTIV - T.NPN_TGO_SPACE)
    if ring < T.TGO_STRIP_TOP - 1e-9:
        raise ValueError("the ThickGateOx strip along the VSS edge is within TGO.b of a ring")
    s.hint("THKOX", -g, -g, x0, h + g)
    s.hint("THKOX", x1, -g, WIDTH + g, h + g)
    s.hint("THKOX", x0, top, x1, h + g)
    s.hint("THKOX", x0, -g, x1, T.TGO_STRIP_TOP)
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
