"""jc_bibuf_x4: X = A, an input inverter and the BCD-5 port with Q2's base fed
from VDD through MM6, gated by g = NAND(an, X) (doc/supply.md, section 5):
Q1 (npn13G2) pulls X up, Q2 (npn13G2) pulls it down.  The shunts on X (MM3,
MM7, MM8) take their gate an2 from a second, small input inverter (section 6).

The MOS stand on the left, sg13_hv_nmos along the top of their band and
sg13_hv_pmos, 4 um fingers, along the top of theirs; the channel between them
carries a GatPoly comb for an, a GatPoly bar for an2 and a Metal1 lane for
each of b2, b1, X, an and g, and Metal2 joins the rows across the lanes.  The
second inverter stands off the rows: MI3 in the channel under MI1, on A's
GatPoly column, and MI2 under MM3 and MM4, on a GatPoly bar of A under the
NMOS row.  Q1 and Q2 stand to the right, 3.20 um apart (NBL.c), under the
NWell band along the VDD edge and above the ThickGateOx strip along the VSS
edge (doc/template.md, "The drawn cell refutes 21 tracks").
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
    "MI0": ("nmos", "an", "A", "VSS", 2.0, 0.45, 1),
    "MI1": ("pmos", "an", "A", "VDD", 4.0, 0.40, 1),
    "MI2": ("nmos", "an2", "A", "VSS", 0.3, 0.45, 1),
    "MI3": ("pmos", "an2", "A", "VDD", 0.5, 0.40, 1),
    "MM1": ("pmos", "b1", "an", "VDD", 8.0, 0.40, 2),
    "MM2": ("nmos", "b1", "an", "VSS", 4.0, 0.45, 2),
    "MM3": ("nmos", "X", "an2", "b2", 1.0, 0.45, 1),
    "MM4": ("nmos", "b2", "VDD", "VSS", 0.3, 2.0, 1),
    "MM5": ("pmos", "X", "VSS", "b1", 0.5, 0.40, 1),
    "MM6": ("pmos", "b2", "g", "VDD", 4.0, 0.40, 1),
    "MG1": ("pmos", "g", "an", "VDD", 1.0, 0.40, 1),
    "MG2": ("pmos", "g", "X", "VDD", 1.0, 0.40, 1),
    "MG3": ("nmos", "g", "an", "ng", 2.0, 0.45, 1),
    "MG4": ("nmos", "ng", "X", "VSS", 2.0, 0.45, 1),
    "MM7": ("pmos", "X", "an2", "VDD", 4.0, 0.40, 1),
    "MM8": ("nmos", "X", "an2", "VSS", 2.0, 0.45, 1),
}
# npn13G2: collector, base, emitter (substrate VSS).
NPNS = {"XQ1": ("VDD", "b1", "X"), "XQ2": ("X", "b2", "VSS")}

# Left to right: the net of each diffusion column and the finger between
# neighbouring columns.  The PMOS lie in two islands of Activ.  The first
# SHARED gates of the NMOS row and of the first island are one GatPoly
# column each through the channel: A, an, an and an2.  MI2 and MI3 are
# islands of one finger off the rows.
NMOS_COLS = ["an", "VSS", "b1", "VSS", "X", "b2", "VSS", "ng", "g"]
NMOS_GATES = ["MI0", "MM2", "MM2", "MM8", "MM3", "MM4", "MG4", "MG3"]
PMOS_ISLANDS = [
    (["an", "VDD", "b1", "VDD", "X", "b1"], ["MI1", "MM1", "MM1", "MM7", "MM5"]),
    (["b2", "VDD", "g", "VDD"], ["MM6", "MG2", "MG1"]),
]
PMOS_GATES = [g for _, gates in PMOS_ISLANDS for g in gates]
SHARED = 4
MI2_COLS = ["an2", "VSS"]
MI3_COLS = ["an2", "VDD"]

WIDTH = round(54 * T.SITE_W, 3)  # 25.92 um
ENDCAP = 0.18                   # Gat.c
ACT_SPACE = 0.21                # Act.b
NW_ENC = 0.62                   # NW.c1
TRANS_TOP = 7.10                # inside template.npn_window()
Q1_X0 = 10.09                   # TRANS of Q1: NWell (7.89) + 2.20
Q2_X0 = round(Q1_X0 + npn.NPN_TRANS_W + T.NPN_TO_NPN_OTHER_NET, 3)
NWELL_X1 = round(Q1_X0 - T.NPN_TO_NWELL_OTHER_NET, 3)
NWELL_EDGE_X0 = round(Q2_X0 + npn.NPN_TRANS_W + T.NPN_TO_NWELL_OTHER_NET, 3)

# Metal1 lanes through the channel: b2, b1 and X from the bottom, in the
# order in which they reach Q2's base, Q1's base and Q1's emitter; X holds
# pin X, on a horizontal track.  an2 runs at the an lane's height left of
# column 3, an over it at the g lane's height.
LANE = {"b2": (3.32, 3.62), "b1": (3.80, 4.10), "X": (4.47, 4.77),
        "an": (4.95, 5.25), "an2": (4.95, 5.25), "g": (5.43, 5.73)}
COMB = (3.34, 3.64)             # GatPoly bars of an and an2, above the NMOS end caps
BAR = (0.45, 0.75)              # GatPoly bar of A under the NMOS row, clear of their end caps
MI2_Y0 = round(BAR[1] + ENDCAP, 3)
MI3_Y0 = 5.50                   # in the channel; Gat.d to MM1's end cap at its corner
MM3_GATE_Y = 1.80               # MM3's gate contact, under its Activ
N_TOP = round(T.NMOS_Y1 - ENC, 3)  # top of the NMOS contact columns
N_VIA_Y = 2.60                  # Via1 on an NMOS column
P_VIA_Y = 6.55                  # Via1 on a PMOS column
VDD_GATE_Y = 2.30               # MM4's gate contact, under its Activ
VSS_GATE_Y = 7.25               # MM5's gate contact, over its Activ
LANDING = 0.285                 # Metal1 coming onto a bar of an npn13G2


def r(v: float) -> float:
    return round(v, 3)


def track(k: int) -> float:
    """x of the k-th vertical (Metal2) track."""
    return r(k * T.TRACK_X)


M2 = {"an": track(1), "MM1_D": track(4), "X": track(7), "VSS": track(8), "b1": track(9),
      "b2": track(10), "VDD": track(12), "g": track(18), "Q2_E": track(43)}
A_PIN = (track(2), r(11 * T.TRACK_Y))
X_PIN = (track(20), r(11 * T.TRACK_Y))


def mid(span: tuple[float, float]) -> float:
    return r(sum(span) / 2)


def finger(name: str) -> tuple[str, float, float]:
    kind, _, _, _, w, l, n = DEVICES[name]
    return kind, r(w / n), l


def rows() -> list[tuple[list[str], list[str]]]:
    return [(NMOS_COLS, NMOS_GATES)] + PMOS_ISLANDS + [(MI2_COLS, ["MI2"]), (MI3_COLS, ["MI3"])]


def check_rows() -> None:
    for cols, gates in rows():
        for i, g in enumerate(gates):
            _, d, _, src, *_ = DEVICES[g]
            if {cols[i], cols[i + 1]} != {d, src}:
                raise ValueError(f"{g} between {cols[i]} and {cols[i + 1]}")
    drawn = [g for _, gates in rows() for g in gates]
    for g in DEVICES:
        if drawn.count(g) != DEVICES[g][6]:
            raise ValueError(f"{g}: {drawn.count(g)} fingers drawn")


class Rows:
    """Columns, fingers and GatPoly spans of both device rows."""

    def __init__(self):
        self.nx = columns([finger(g)[2] for g in NMOS_GATES], T.ACTIV_SIDE + ENC)
        first = columns([finger(g)[2] for g in PMOS_ISLANDS[0][1]], T.ACTIV_SIDE + ENC)
        x0 = r(first[-1] + CONT + 2 * ENC + ACT_SPACE)
        self.px = [first, columns([finger(g)[2] for g in PMOS_ISLANDS[1][1]], x0)]
        self.py0 = r(T.PMOS_Y1 - max(finger(g)[1] for g in PMOS_GATES))
        # MI2 keeps Act.b from MM8, whose Activ ends at the X column's far side
        self.mi2x = columns([finger("MI2")[2]], r(self.ncol("X") + CONT + ACT_SPACE + ENC))
        self.mi3x = self.px[0][:2]

    def ngate(self, name: str, k: int = 0) -> tuple[float, float]:
        """x0, x1 of the k-th NMOS finger of `name`."""
        i = [j for j, g in enumerate(NMOS_GATES) if g == name][k]
        x = gate_x(self.nx, i)
        return x, r(x + finger(name)[2])

    def pgate(self, name: str, k: int = 0) -> tuple[float, float]:
        for xs, (_, gates) in zip(self.px, PMOS_ISLANDS):
            hits = [j for j, g in enumerate(gates) if g == name]
            if hits:
                x = gate_x(xs, hits[k])
                return x, r(x + finger(name)[2])
        raise KeyError(name)

    def ncol(self, net: str) -> float:
        return self.nx[NMOS_COLS.index(net)]

    def pcol(self, island: int, net: str) -> float:
        return self.px[island][PMOS_ISLANDS[island][0].index(net)]

    @property
    def mi2_gate(self) -> tuple[float, float]:
        x = gate_x(self.mi2x, 0)
        return x, r(x + finger("MI2")[2])

    @property
    def pmos_x1(self) -> float:
        return r(self.px[-1][-1] + CONT + ENC)

    @property
    def nmos_x1(self) -> float:
        return r(self.nx[-1] + CONT + ENC)

    def nbot(self, name: str) -> float:
        return r(T.NMOS_Y1 - finger(name)[1] - ENDCAP)

    def ptop(self, name: str) -> float:
        return r(self.py0 + finger(name)[1] + ENDCAP)


def draw() -> str:
    check_rows()
    rw = Rows()
    if rw.pmos_x1 + NW_ENC > NWELL_X1 + 1e-9:
        raise ValueError("the PMOS end within NW.c1 of the NWell's cut")
    if max(finger(g)[1] for g in NMOS_GATES) > T.NMOS_Y1 - T.NMOS_Y0:
        raise ValueError("an NMOS finger is taller than the NMOS band")
    if rw.py0 < T.PMOS_Y0 or rw.py0 - ENDCAP < LANE["g"][1] + 0.18:
        raise ValueError("the PMOS row reaches into the channel")
    if MI3_Y0 < T.PMOS_Y0 or MI3_Y0 + finger("MI3")[1] > rw.py0 - ACT_SPACE:
        raise ValueError("MI3 outside the PMOS band or within Act.b of MI1")
    mg4 = rw.nx[NMOS_GATES.index("MG4")]            # where MG4's Activ starts
    if MI2_Y0 < T.NMOS_Y0 or rw.mi2x[-1] + CONT + ENC > mg4 - ACT_SPACE:
        raise ValueError("MI2 outside the NMOS band or within Act.b of MG4")
    q1 = Npn("Q1", Q1_X0, TRANS_TOP)
    q2 = Npn("Q2", Q2_X0, TRANS_TOP)
    s = Script("jc_bibuf_x4", __name__)
    s.read_gds_readonly(npn.KIT_GDS)
    skeleton_bibuf(s, [q1, q2], rw.nmos_x1)

    s.comment("sg13_hv_nmos row, tops at the top of the NMOS band")
    ns = mos_row(s, "hvndiff", "hvndc", rw.nx, [finger(g)[1] for g in NMOS_GATES],
                 T.NMOS_Y1, True)
    s.comment("sg13_hv_pmos, two islands, bottoms 4 um under the top of the PMOS band")
    ps = [mos_row(s, "hvpdiff", "hvpdc", xs, [finger(g)[1] for g in gates], rw.py0, False)
          for xs, (_, gates) in zip(rw.px, PMOS_ISLANDS)]
    s.comment("MI2 under MM3 and MM4, MI3 in the channel under MI1")
    mi2 = mos_row(s, "hvndiff", "hvndc", rw.mi2x, [finger("MI2")[1]], MI2_Y0, False)
    mi3 = mos_row(s, "hvpdiff", "hvpdc", rw.mi3x, [finger("MI3")[1]], MI3_Y0, False)

    gates(s, rw)
    rails(s, [(rw.nx, ns, NMOS_COLS), (rw.mi2x, mi2, MI2_COLS)],
          [(xs, sp, cols) for xs, sp, (cols, _) in zip(rw.px, ps, PMOS_ISLANDS)]
          + [(rw.mi3x, mi3, MI3_COLS)])
    net_a(s, rw)
    net_an(s, rw)
    net_an2(s, rw, mi2, mi3)
    net_b1(s, rw, q1)
    net_x(s, rw, q1, q2)
    net_b2(s, rw, q2)
    net_g(s, rw)
    mm4_gate_to_vdd(s, rw)
    mm5_gate_to_vss(s, rw)
    npn_rails(s, q1, q2)
    for q in (q1, q2):
        npn.place(s, q)
    return s.finish(WIDTH, T.ROW_H)


def gates(s: Script, rw: Rows) -> None:
    ptop0 = r(rw.py0 - ENDCAP)
    s.comment("GatPoly: NMOS fingers and their end caps")
    for i, g in enumerate(NMOS_GATES):
        x = gate_x(rw.nx, i)
        s.paint("poly", x, rw.nbot(g), r(x + finger(g)[2]), COMB[0])
    s.comment("GatPoly: PMOS fingers and their end caps")
    for xs, (_, names) in zip(rw.px, PMOS_ISLANDS):
        for i, g in enumerate(names):
            x = gate_x(xs, i)
            s.paint("poly", x, ptop0, r(x + finger(g)[2]), rw.ptop(g))
    s.comment("GatPoly: MI2's finger, down into the A bar")
    x0, x1 = rw.mi2_gate
    s.paint("poly", x0, BAR[0], x1, r(MI2_Y0 + finger("MI2")[1] + ENDCAP))

    s.comment("GatPoly: A, an, an and an2, one column each through the channel,"
              " as wide as the NMOS finger up to the PMOS one")
    for i in range(SHARED):
        x = gate_x(rw.nx, i)
        top = r(MI3_Y0 - ENDCAP) if i == 0 else ptop0
        s.paint("poly", x, COMB[0], r(x + finger(NMOS_GATES[i])[2]), top)
    x0, x1 = rw.pgate("MI1")
    s.paint("poly", x0, r(MI3_Y0 - ENDCAP), x1, ptop0)
    s.comment("GatPoly: the an comb over the MM2 fingers, the an2 bar from MM8 to MM3")
    s.paint("poly", rw.ngate("MM2")[0], COMB[0], rw.ngate("MM2", 1)[1], COMB[1])
    s.paint("poly", rw.ngate("MM8")[0], COMB[0], rw.ngate("MM3")[1], COMB[1])

    s.comment("GatPoly: NMOS gates up to their lanes, PMOS gates down to theirs")
    for name, net in (("MG4", "X"), ("MG3", "an")):
        x0, x1 = rw.ngate(name)
        s.paint("poly", x0, COMB[0], x1, LANE[net][1])
    for name, net in (("MM6", "g"), ("MG2", "X"), ("MG1", "an")):
        x0, x1 = rw.pgate(name)
        s.paint("poly", x0, LANE[net][0], x1, ptop0)


# An island of Activ: x of its columns, their Metal1 spans, their nets.
Island = tuple[list[float], dict[int, tuple[float, float]], list[str]]


def rails(s: Script, nmos: list[Island], pmos: list[Island]) -> None:
    h = T.ROW_H
    s.comment("sources to the rails")
    for xs, spans, cols in nmos:
        for k, net in enumerate(cols):
            if net == "VSS":
                s.paint("metal1", xs[k], 0, r(xs[k] + CONT), spans[k][1])
    for xs, spans, cols in pmos:
        for k, net in enumerate(cols):
            if net == "VDD":
                s.paint("metal1", xs[k], spans[k][0], r(xs[k] + CONT), h)


def lane(s: Script, net: str, x0: float, x1: float) -> None:
    s.paint("metal1", x0, LANE[net][0], x1, LANE[net][1])


def net_a(s: Script, rw: Rows) -> None:
    s.comment("A: contact and pin A on its column; MI0's finger down to the A bar, the bar to MI2")
    polycont(s, *A_PIN)
    s.port("A", "metal1", r(A_PIN[0] - T.PIN_HALF), r(A_PIN[1] - T.PIN_HALF),
           r(A_PIN[0] + T.PIN_HALF), r(A_PIN[1] + T.PIN_HALF), 1, "input", "signal")
    x0, x1 = rw.ngate("MI0")
    s.paint("poly", x0, BAR[0], x1, rw.nbot("MI0"))
    s.paint("poly", x0, BAR[0], rw.mi2_gate[1], BAR[1])


def net_an(s: Script, rw: Rows) -> None:
    s.comment("an: MI0's drain to the comb, Metal2 up to MI1's drain;"
              " the comb over an2's contact down to the an lane")
    x = rw.ncol("an")
    c = (r(rw.ngate("MM2")[0] + 0.10), mid(COMB))
    polycont(s, *c)
    s.paint("metal1", x, N_TOP, r(x + CONT), r(c[1] + 0.13))
    s.paint("metal1", x, r(c[1] - 0.13), r(c[0] + 0.13), r(c[1] + 0.13))
    metal2(s, M2["an"], c[1], P_VIA_Y)
    up = mid(rw.ngate("MM2", 1))
    polycont(s, up, mid(LANE["g"]))
    drop = r(mid(rw.ngate("MM8")) + 0.31)           # M1.b past an2's contact
    s.paint("metal1", r(up - 0.13), LANE["g"][0], r(drop + 0.30), LANE["g"][1])
    s.paint("metal1", drop, LANE["an"][0], r(drop + 0.30), LANE["g"][1])
    ends = [polycont_on(s, rw.ngate("MG3"), "an"), polycont_on(s, rw.pgate("MG1"), "an")]
    lane(s, "an", drop, r(max(ends) + 0.13))


def net_an2(s: Script, rw: Rows, mi2: dict, mi3: dict) -> None:
    s.comment("an2: MI3's drain along the lane to MM8's column; MM3's gate down to MI2's drain")
    x = rw.mi3x[0]
    s.paint("metal1", x, LANE["an2"][0], r(x + CONT), mi3[0][1])
    c = polycont_on(s, rw.ngate("MM8"), "an2")
    lane(s, "an2", x, r(c + 0.13))
    x0, x1 = rw.ngate("MM3")
    s.paint("poly", x0, MM3_GATE_Y, x1, rw.nbot("MM3"))
    polycont(s, mid((x0, x1)), MM3_GATE_Y)
    x = rw.mi2x[0]
    s.paint("metal1", x, mi2[0][0], r(x + CONT), MM3_GATE_Y)


def polycont_on(s: Script, gate: tuple[float, float], net: str) -> float:
    """A contact on a gate's GatPoly in the lane of `net`; returns its x."""
    x = mid(gate)
    polycont(s, x, mid(LANE[net]))
    return x


def net_b1(s: Script, rw: Rows, q1: Npn) -> None:
    s.comment("b1: MM2's drain up to the lane, MM1's drain and MM5's source on Metal2,"
              " the lane into Q1's base")
    nx = rw.ncol("b1")
    s.paint("metal1", nx, N_TOP, r(nx + CONT), LANE["b1"][1])
    for x in (M2["MM1_D"], M2["b1"]):
        metal2(s, x, mid(LANE["b1"]), P_VIA_Y)
    base = q1.at(npn.BASE_M1)
    drop = r(base[0] + LANDING)
    lane(s, "b1", min(nx, r(M2["MM1_D"] - 0.145)), drop)
    s.paint("metal1", base[0], base[1], drop, LANE["b1"][1])


def net_x(s: Script, rw: Rows, q1: Npn, q2: Npn) -> None:
    s.comment("X: NMOS and PMOS drains on Metal2, the lane through Q1's emitter to Q2's collector")
    e1 = q1.at(npn.EMITTER_M1)
    if not (e1[1] <= LANE["X"][0] and LANE["X"][1] <= e1[3]):
        raise ValueError("the X lane misses Q1's emitter")
    x = M2["X"]
    metal2(s, x, N_VIA_Y, P_VIA_Y)
    via1(s, x, mid(LANE["X"]))
    k = NMOS_COLS.index("X")
    s.paint("metal1", r(x - 0.145), r(N_VIA_Y - 0.145), r(rw.nx[k] + CONT), r(N_VIA_Y + 0.145))
    polycont_on(s, rw.ngate("MG4"), "X")
    polycont_on(s, rw.pgate("MG2"), "X")
    c2 = q2.at(npn.COLLECTOR_M1)
    up = r(c2[0] + LANDING)
    lane(s, "X", r(x - 0.145), up)
    s.paint("metal1", c2[0], LANE["X"][0], up, c2[3])
    s.port("X", "metal1", r(X_PIN[0] - T.PIN_HALF), LANE["X"][0],
           r(X_PIN[0] + T.PIN_HALF), LANE["X"][1], 2, "output", "signal")


def net_b2(s: Script, rw: Rows, q2: Npn) -> None:
    s.comment("b2: MM3 and MM4 into the lane, MM6's drain on Metal2, under Q1's base to Q2's")
    x = rw.ncol("b2")
    s.paint("metal1", x, N_TOP, r(x + CONT), LANE["b2"][1])
    metal2(s, M2["b2"], mid(LANE["b2"]), P_VIA_Y)
    base = q2.at(npn.BASE_M1)
    under = (2.40, 2.64)                             # 0.32 under Q1's base bar
    drop = (9.00, 9.30)                              # between the NMOS row and Q1's ring
    lane(s, "b2", x, drop[1])
    s.paint("metal1", drop[0], under[0], drop[1], LANE["b2"][1])
    s.paint("metal1", drop[0], under[0], r(base[0] + LANDING), under[1])
    s.paint("metal1", base[0], under[0], r(base[0] + LANDING), base[3])


def net_g(s: Script, rw: Rows) -> None:
    s.comment("g: MG3's drain on Metal2 to the g lane, MG1 and MG2 drains down to it, MM6's gate")
    x = M2["g"]
    metal2(s, x, N_VIA_Y, mid(LANE["g"]))
    c = polycont_on(s, rw.pgate("MM6"), "g")
    px = rw.pcol(1, "g")
    s.paint("metal1", px, LANE["g"][0], r(px + CONT), r(rw.py0 + ENC))
    lane(s, "g", r(c - 0.13), r(x + 0.145))


def mm4_gate_to_vdd(s: Script, rw: Rows) -> None:
    s.comment("MM4's gate to VDD: GatPoly down under its Activ, Metal2 up to the rail")
    v = M2["VDD"]
    c = r(v - 0.42)                                 # beside the Via1, not under it
    x0, x1 = rw.ngate("MM4")
    if not x0 + 0.15 <= c <= x1 - 0.15:
        raise ValueError("MM4's gate contact is not under its gate")
    s.paint("poly", r(c - 0.15), r(VDD_GATE_Y - 0.15), r(c + 0.15), rw.nbot("MM4"))
    polycont(s, c, VDD_GATE_Y)
    s.paint("metal1", r(c - 0.13), r(VDD_GATE_Y - 0.13), v, r(VDD_GATE_Y + 0.13))
    metal2(s, v, VDD_GATE_Y, T.ROW_H)


def mm5_gate_to_vss(s: Script, rw: Rows) -> None:
    s.comment("MM5's gate to VSS: GatPoly up over its Activ, Metal2 down to the rail")
    x0, x1 = rw.pgate("MM5")
    c = mid((x0, x1))
    v = M2["VSS"]
    s.paint("poly", x0, rw.ptop("MM5"), x1, r(VSS_GATE_Y + 0.15))
    polycont(s, c, VSS_GATE_Y)
    top = r(VSS_GATE_Y + 0.45)                      # the Via1 above the contact
    s.paint("metal1", r(v - 0.145), r(VSS_GATE_Y - 0.13), r(c + 0.13), top)
    metal2(s, v, 0, top)


def npn_rails(s: Script, q1: Npn, q2: Npn) -> None:
    s.comment("Q1's collector to VDD")
    c1 = q1.at(npn.COLLECTOR_M1)
    cx = mid((c1[0], c1[2]))
    s.paint("metal1", r(cx - 0.25), c1[1], r(cx + 0.25), T.ROW_H)
    s.comment("Q2's emitter to VSS on Metal2")
    e2 = q2.at(npn.EMITTER_M2)
    x = M2["Q2_E"]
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
              " 2.20 from each TRANS")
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
