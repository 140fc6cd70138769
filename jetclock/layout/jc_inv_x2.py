"""jc_inv_x2: Y = !A, two fingers of sg13_hv_nmos and of sg13_hv_pmos.

    NMOS  2 x W 1.20 um, L 0.45 um     PMOS  2 x W 2.00 um, L 0.40 um

Source | gate | drain | gate | source, drains joined by one Metal1 strip;
sources strapped to the rails.  Pins A and Y on Metal1 at the track
crossings (0.48, 3.78) and (1.44, 3.78).
"""

from .. import template as T
from .row import contact_column, skeleton
from .tcl import Script

WIDTH = 5 * T.SITE_W            # 2.40 um
WN, LN = 1.20, T.HV_NMOS_LMIN
WP, LP = 2.00, T.HV_PMOS_LMIN
ENDCAP = 0.18                   # Gat.c
PIN_Y = 9 * T.TRACK_Y           # 3.78, in the gap between the device bands


def draw() -> str:
    s = Script("jc_inv_x2", __name__)
    skeleton(s, WIDTH, psd_band=True, pins=2)
    h = T.ROW_H
    ax0, ax1 = T.ACTIV_SIDE, round(WIDTH - T.ACTIV_SIDE, 3)
    # NMOS at the top of its band, PMOS at the bottom of its band.
    ny1 = T.NMOS_Y1
    ny0 = round(ny1 - WN, 3)
    py0 = T.PMOS_Y0
    py1 = round(py0 + WP, 3)
    # Columns from the left: source contact, gate, drain contact, gate, source.
    cs1, g1, cd, g2, cs2 = 0.29, 0.56, 1.12, 1.39, 1.95
    s.comment("sg13_hv_nmos, two fingers")
    s.paint("hvndiff", ax0, ny0, ax1, ny1)
    s.comment("sg13_hv_pmos, two fingers")
    s.paint("hvpdiff", ax0, py0, ax1, py1)
    s.comment("GatPoly: NMOS part L 0.45, PMOS part L 0.40, joined in the gap")
    for g in (g1, g2):
        s.paint("poly", g, ny0 - ENDCAP, g + LN, PIN_Y)
        gp = round(g + (LN - LP) / 2, 3)
        s.paint("poly", gp, PIN_Y, gp + LP, py1 + ENDCAP)
    s.paint("poly", 0.33, PIN_Y - 0.15, g2 + LN, PIN_Y + 0.15)
    s.comment("input contact and pin A")
    s.paint("polycont", 0.40, PIN_Y - 0.08, 0.56, PIN_Y + 0.08)
    s.port("A", "metal1", 0.31, PIN_Y - 0.15, 0.65, PIN_Y + 0.15, 1, "input", "signal")
    s.comment("source and drain contacts")
    for x in (cs1, cd, cs2):
        contact_column(s, "hvndc", x, ny0 + 0.07, ny1 - 0.07)
        contact_column(s, "hvpdc", x, py0 + 0.07, py1 - 0.07)
    s.comment("sources to the rails")
    for x in (cs1, cs2):
        s.paint("metal1", x, 0, x + 0.16, ny1 - 0.07)
        s.paint("metal1", x, py0 + 0.07, x + 0.16, h)
    s.comment("drains joined, and pin Y")
    s.paint("metal1", cd, ny0 + 0.07, cd + 0.16, py1 - 0.07)
    s.port("Y", "metal1", cd, PIN_Y - 0.15, 1.59, PIN_Y + 0.15, 2, "output", "signal")
    return s.finish(WIDTH, h)
