"""jc_dlat_x1: Q follows D while GATE = 1 and holds while GATE = 0.  A latch
core of ten MOS stands left of a jc_bibuf_x4, an instance of that cell as
its own module draws it (Magic getcell), whose A is the latch node m and
whose X is Q.

The core is seven sites wide: four rows of fingers on one set of columns at
the sg13_hv_nmos pitch, each sg13_hv_pmos finger centred in its column, so
that GatPoly runs straight from row to row.  The transmission gate and the
clocked inverter face each other across the channel (n_up, p_lo); GATE's
inverter and m's inverter stand along the rails (n_lo, p_up).  GATE crosses
gb in the channel on a GatPoly jog; gb runs on Metal2 from n_lo to p_up.
"""

from .. import template as T
from . import jc_bibuf_x4 as bibuf
from .fingers import CONT, columns, gate_x
from .fingers import row as mos_row
from .tcl import Script
from .wires import polycont, via1

# name: kind, drain, gate, source, W (um), L (um), fingers.
# netlists/jc_dlat_x1.cdl lists the same devices.
DEVICES = {
    "MG0": ("nmos", "gb", "GATE", "VSS", 1.0, 0.45, 1),
    "MG1": ("pmos", "gb", "GATE", "VDD", 2.0, 0.40, 1),
    "MT0": ("nmos", "m", "GATE", "D", 1.0, 0.45, 1),
    "MT1": ("pmos", "m", "gb", "D", 2.0, 0.40, 1),
    "MF0": ("nmos", "mf", "m", "VSS", 0.5, 0.45, 1),
    "MF1": ("pmos", "mf", "m", "VDD", 1.0, 0.40, 1),
    "MK0": ("nmos", "k0", "mf", "VSS", 0.5, 0.45, 1),
    "MK1": ("nmos", "m", "gb", "k0", 0.5, 0.45, 1),
    "MK2": ("pmos", "k1", "mf", "VDD", 1.0, 0.40, 1),
    "MK3": ("pmos", "m", "GATE", "k1", 1.0, 0.40, 1),
}
# jc_bibuf_x4: A, X, VDD, VSS.
STAGES = {"XB": ("m", "Q", "VDD", "VSS")}
# Drawn first, from their Tcl beside this cell's (python -m jetclock build writes it).
SUBCELLS = ["jc_bibuf_x4"]
# The core: a cell of this Tcl alone, so that Magic keeps its mask hints
# (it drops a cell's own hints where the cell's paint meets a subcell's).
CORE = "jc_dlat_x1_core"

# Bottom to top: the net of each column from the left, the finger between
# neighbouring columns, and where the row stands (its bottom or top edge).
ROWS = {
    "n_lo": (["gb", "VSS", "mf"], ["MG0", "MF0"]),
    "n_up": (["D", "m", "k0", "VSS"], ["MT0", "MK1", "MK0"]),
    "p_lo": (["D", "m", "k1", "VDD"], ["MT1", "MK3", "MK2"]),
    "p_up": (["gb", "VDD", "mf"], ["MG1", "MF1"]),
}
P_LO_Y0 = 5.00                  # its VDD column M1.b above the m wire
EDGE = {"n_lo": (T.NMOS_Y0, False), "n_up": (T.NMOS_Y1, True),
        "p_lo": (P_LO_Y0, False), "p_up": (T.PMOS_Y1, True)}
SERIES = {"k0", "k1"}           # shared Activ, no contact

CORE_W = round(7 * T.SITE_W, 3)             # 3.36 um
WIDTH = round(CORE_W + bibuf.WIDTH, 3)      # 33.12 um, 69 sites
PITCH_L = T.HV_NMOS_LMIN                    # every column pitch holds an NMOS gate
XS = columns([PITCH_L] * 3, T.ACTIV_SIDE + 0.07)
ENDCAP = 0.18                   # Gat.c
CNT_GAP = 0.22                  # a gate contact's centre from Activ: Cnt.e 0.14, half a cut
PAD = 0.26                      # Metal1 of a gate contact, and strips as wide
M1_IN = 0.02                    # a contact column's Metal1 ends this far inside its Activ

JOG_N = (3.63, 3.93)            # GATE from the G1 NMOS column to the G2 PMOS column
JOG_P = (7.62, 7.92)            # GATE from the G2 PMOS column to MG1; Gat.b over MT1's contact
GATE_CONT = (1.70, 3.78)        # on the channel jog, under pin GATE
GATE_PIN = (4 * T.TRACK_X, 9 * T.TRACK_Y)
D_PIN = (1 * T.TRACK_X, 9 * T.TRACK_Y)
MF_N_Y = 1.80                   # mf's contact on G3, under MK0
GB_TRACK = 5 * T.TRACK_X        # gb's Metal2 from n_lo to p_up
M_WIRE_Y = round(11 * T.TRACK_Y, 3)  # m's Metal1 through the channel, 4.62
M_VIA_X = 3.00                  # where m steps onto Metal2 to reach jc_bibuf_x4's A
M1_SPACE = 0.18                 # M1.b
# MT1's contact: gb's Metal1 along it keeps M1.b from the top of D's column.
MT1_CONT_Y = round(P_LO_Y0 + DEVICES["MT1"][4] - M1_IN + M1_SPACE + PAD / 2, 3)


def r(v: float) -> float:
    return round(v, 3)


def mid(span: tuple[float, float]) -> float:
    return r(sum(span) / 2)


def place(name: str) -> tuple[str, int]:
    """Row and finger index of a device."""
    for row, (_, gates) in ROWS.items():
        if name in gates:
            return row, gates.index(name)
    raise KeyError(name)


def gate_span(name: str) -> tuple[float, float]:
    """x0, x1 of a device's GatPoly, centred in its column pitch."""
    _, i = place(name)
    l = DEVICES[name][5]
    x0 = r(gate_x(XS, i) + (PITCH_L - l) / 2)
    return x0, r(x0 + l)


def activ(name: str) -> tuple[float, float]:
    """y0, y1 of a device's Activ."""
    edge, top = EDGE[place(name)[0]]
    w = DEVICES[name][4]
    return (r(edge - w), edge) if top else (edge, r(edge + w))


def check_rows() -> None:
    for cols, gates in ROWS.values():
        for i, g in enumerate(gates):
            _, d, _, src, *_ = DEVICES[g]
            if {cols[i], cols[i + 1]} != {d, src}:
                raise ValueError(f"{g} between {cols[i]} and {cols[i + 1]}")
    drawn = [g for _, gates in ROWS.values() for g in gates]
    if sorted(drawn) != sorted(DEVICES) or any(DEVICES[g][6] != 1 for g in drawn):
        raise ValueError(f"rows draw {sorted(drawn)}")


def draw() -> str:
    check_rows()
    a_top = r(M_WIRE_Y + T.PIN_HALF)
    if P_LO_Y0 + M1_IN - a_top < M1_SPACE:
        raise ValueError("p_lo's contacts within M1.b of the m wire")
    core = Script(CORE, __name__)
    skeleton_core(core)
    spans = {name: draw_row(core, name) for name in ROWS}
    gates(core)
    rails(core, spans)
    net_d(core, spans)
    net_gate(core)
    net_m(core, spans)
    net_gb(core, spans)
    net_mf(core, spans)
    s = Script("jc_dlat_x1", __name__)
    s.source_sibling("jc_bibuf_x4")
    s.draw_first(core)
    cell_rails(s)
    s.comment("the core, and jc_bibuf_x4 right of it")
    s.getcell(CORE, 0, 0)
    s.getcell("jc_bibuf_x4", CORE_W, 0)
    a_wire(s)
    pins(s)
    return s.finish(WIDTH, T.ROW_H)


def skeleton_core(s: Script) -> None:
    """NWell, rails, and the ThickGateOx and pSD hints of the core."""
    h = T.ROW_H
    g = T.TGO_GROW
    half = T.RAIL_W / 2
    s.comment("NWell over the top part, ThickGateOx and pSD as every row cell's; rails")
    s.paint("nwell", 0, T.NWELL_Y0, CORE_W, h)
    s.hint("THKOX", -g, -g, CORE_W, h + g)
    s.hint("PSD", 0, 0, CORE_W, T.PSD_EDGE)
    s.hint("PSD", 0, T.PSD_Y0, CORE_W, h)
    s.paint("metal1", 0, h - half, CORE_W, h + half)
    s.paint("metal1", 0, -half, CORE_W, half)


def cell_rails(s: Script) -> None:
    h = T.ROW_H
    half = T.RAIL_W / 2
    s.comment("Metal1 rails, centred on the bottom (VSS) and top (VDD) edges, over the whole cell")
    s.port("VDD", "metal1", 0, h - half, WIDTH, h + half, 4, "inout", "power")
    s.port("VSS", "metal1", 0, -half, WIDTH, half, 5, "inout", "ground")


def a_wire(s: Script) -> None:
    s.comment("m: the core's m column along the channel, on Metal2 down and over"
              " the cell's left columns to jc_bibuf_x4's A")
    y0, y1 = r(M_WIRE_Y - T.PIN_HALF), r(M_WIRE_Y + T.PIN_HALF)
    s.paint("metal1", XS[1], y0, r(M_VIA_X + 0.145), y1)
    a = (r(CORE_W + bibuf.A_PIN[0]), bibuf.A_PIN[1])
    via1(s, M_VIA_X, M_WIRE_Y)
    via1(s, *a)
    s.paint("metal2", r(M_VIA_X - 0.10), r(a[1] - 0.10), r(M_VIA_X + 0.10), M_WIRE_Y)
    s.paint("metal2", r(M_VIA_X - 0.10), r(a[1] - 0.10), r(a[0] + 0.10), r(a[1] + 0.10))


def pins(s: Script) -> None:
    s.comment("pins D and GATE over the core, pin Q over jc_bibuf_x4's X")
    pin(s, "D", D_PIN, 1, "input")
    pin(s, "GATE", GATE_PIN, 2, "input")
    pin(s, "Q", (r(CORE_W + bibuf.X_PIN[0]), bibuf.X_PIN[1]), 3, "output")


def draw_row(s: Script, name: str) -> dict[int, tuple[float, float]]:
    cols, gates = ROWS[name]
    kind = DEVICES[gates[0]][0]
    layer, cont = ("hvndiff", "hvndc") if kind == "nmos" else ("hvpdiff", "hvpdc")
    edge, top = EDGE[name]
    s.comment(f"{name}: " + " | ".join(cols))
    bare = frozenset(k for k, net in enumerate(cols) if net in SERIES)
    return mos_row(s, layer, cont, XS[:len(cols)], [DEVICES[g][4] for g in gates],
                   edge, top, bare)


def gates(s: Script) -> None:
    s.comment("GatPoly GATE: G1 through MG0 and MT0, the channel jog, G2 through MK3,"
              " the jog over MT1's contact, G1 through MG1")
    x0, x1 = gate_span("MG0")
    s.paint("poly", x0, r(activ("MG0")[0] - ENDCAP), x1, JOG_N[1])
    s.paint("poly", x0, JOG_N[0], r(GATE_CONT[0] + 0.15), JOG_N[1])
    x0, x1 = gate_span("MK3")
    s.paint("poly", x0, JOG_N[0], x1, JOG_P[1])
    g0, g1 = gate_span("MG1")
    s.paint("poly", g0, JOG_P[0], x1, JOG_P[1])
    s.paint("poly", g0, JOG_P[0], g1, r(activ("MG1")[1] + ENDCAP))

    s.comment("GatPoly mf: G3 through MK0 and MK2, NMOS part up to the NWell edge")
    x0, x1 = gate_span("MK0")
    s.paint("poly", x0, r(MF_N_Y - 0.15), x1, T.NWELL_Y0)
    x0, x1 = gate_span("MK2")
    s.paint("poly", x0, T.NWELL_Y0, x1, r(activ("MK2")[1] + CNT_GAP + 0.15))

    s.comment("GatPoly of MF0, MK1, MT1 and MF1, each out to its contact")
    for name, outward in (("MF0", True), ("MK1", False), ("MT1", True), ("MF1", False)):
        x0, x1 = gate_span(name)
        y0, y1 = activ(name)
        if outward:
            s.paint("poly", x0, r(y0 - ENDCAP), x1, r(contact_y(name) + 0.15))
        else:
            s.paint("poly", x0, r(contact_y(name) - 0.15), x1, r(y1 + ENDCAP))


def contact_y(name: str) -> float:
    """y of the contact on a gate of one finger: over it in n_lo and p_lo,
    under it in n_up and p_up."""
    if name == "MT1":
        return MT1_CONT_Y
    y0, y1 = activ(name)
    return r(y1 + CNT_GAP) if place(name)[0] in ("n_lo", "p_lo") else r(y0 - CNT_GAP)


def rails(s: Script, spans: dict) -> None:
    s.comment("sources to the rails")
    for name, (cols, _) in ROWS.items():
        for k, net in enumerate(cols):
            x = XS[k]
            if net == "VSS":
                s.paint("metal1", x, 0, r(x + CONT), spans[name][k][1])
            elif net == "VDD":
                s.paint("metal1", x, spans[name][k][0], r(x + CONT), T.ROW_H)


def net_d(s: Script, spans: dict) -> None:
    s.comment("D: the first columns of n_up and p_lo joined across the channel")
    x = XS[0]
    s.paint("metal1", x, spans["n_up"][0][0], r(x + CONT), spans["p_lo"][0][1])


def pin(s: Script, name: str, at: tuple[float, float], index: int, cls: str) -> None:
    x, y = at
    s.port(name, "metal1", r(x - T.PIN_HALF), r(y - T.PIN_HALF), r(x + T.PIN_HALF),
           r(y + T.PIN_HALF), index, cls, "signal")


def net_gate(s: Script) -> None:
    s.comment("GATE: a contact on the channel jog, under pin GATE")
    polycont(s, *GATE_CONT)


def net_m(s: Script, spans: dict) -> None:
    s.comment("m: MF0's contact, M1.b over n_lo's VSS column, up the m column through"
              " the channel to p_lo, up to MF1's contact")
    x = XS[1]
    mf0 = (mid(gate_span("MF0")), contact_y("MF0"))
    polycont(s, *mf0)
    y0 = r(spans["n_lo"][1][1] + M1_SPACE)
    s.paint("metal1", x, y0, r(mf0[0] + 0.13), r(mf0[1] + 0.13))
    top = spans["p_lo"][1][1]
    s.paint("metal1", x, y0, r(x + CONT), top)
    mf1 = (mid(gate_span("MF1")), contact_y("MF1"))
    polycont(s, *mf1)
    s.paint("metal1", x, r(top - PAD), r(mf1[0] + 0.13), top)
    s.paint("metal1", r(mf1[0] - 0.13), r(top - PAD), r(mf1[0] + 0.13), mf1[1])


def net_gb(s: Script, spans: dict) -> None:
    s.comment("gb: MG0's drain and MK1's contact onto Metal2, which runs on track 5"
              " up to p_up; there MT1's contact and MG1's drain")
    x = XS[0]
    n_via = (1 * T.TRACK_X, mid(spans["n_lo"][0]))
    via1(s, *n_via)
    mk1 = (mid(gate_span("MK1")), contact_y("MK1"))
    polycont(s, *mk1)
    via1(s, GB_TRACK, mk1[1])
    s.paint("metal1", r(mk1[0] - 0.13), r(mk1[1] - 0.13), GB_TRACK, r(mk1[1] + 0.13))
    mt1 = (mid(gate_span("MT1")), MT1_CONT_Y)
    polycont(s, *mt1)
    s.paint("metal1", x, r(mt1[1] - 0.13), r(mt1[0] + 0.13), r(mt1[1] + 0.13))
    s.paint("metal1", x, r(mt1[1] - 0.13), r(x + CONT), spans["p_up"][0][0])
    p_via = (1 * T.TRACK_X, mid((r(mt1[1] + 0.13), spans["p_up"][0][0])))
    via1(s, *p_via)
    for y in (n_via[1], p_via[1]):
        s.paint("metal2", r(n_via[0] - 0.10), r(y - 0.145), r(GB_TRACK + 0.10), r(y + 0.145))
    s.paint("metal2", r(GB_TRACK - 0.10), r(n_via[1] - 0.145), r(GB_TRACK + 0.10),
            r(p_via[1] + 0.145))


def net_mf(s: Script, spans: dict) -> None:
    s.comment("mf: n_lo's drain to its contact on G3; p_up's drain down a lane right"
              " of it to G3's contact over MK2")
    x = XS[2]
    c = mid(gate_span("MK0"))
    polycont(s, c, MF_N_Y)
    s.paint("metal1", x, spans["n_lo"][2][0], r(x + CONT), r(MF_N_Y + 0.13))
    s.paint("metal1", x, r(MF_N_Y - 0.13), r(c + 0.13), r(MF_N_Y + 0.13))
    y = contact_y("MK2")
    polycont(s, c, y)
    lane = (r(c - 0.13), r(c + 0.03))
    top = r(spans["p_up"][2][0] + PAD)
    s.paint("metal1", lane[0], r(y - 0.13), lane[1], top)
    s.paint("metal1", x, spans["p_up"][2][0], lane[1], top)
