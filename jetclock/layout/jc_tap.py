"""jc_tap: the NWell tie (to VDD) and the substrate tie (to VSS) of a row.

Row cells carry no ties; the block places a jc_tap every
template.TAP_PITCH_MAX um or less.  Both ties lie inside ThickGateOx, so the
"inside ThickGateOx" variants of the NWell rules hold (NW.e1: 0.62 um).
"""

from .. import template as T
from .row import contact_column
from .tcl import Script

WIDTH = T.TAP_W                 # 1.92 um: a 0.68 um tie with NW.e1 on both sides
NW_ENC = T.TAP_NTIE_INSET       # NW.e1


def draw() -> str:
    from .row import skeleton
    s = Script("jc_tap", __name__)
    skeleton(s, WIDTH, psd_band=False)
    h = T.ROW_H
    s.comment("NWell tie: N+ Activ, NW.e1 from every NWell edge of the cell")
    x0, x1 = NW_ENC, round(WIDTH - NW_ENC, 3)
    y0, y1 = round(T.NWELL_Y0 + NW_ENC, 3), round(h - NW_ENC, 3)
    s.paint("hvnsd", x0, y0, x1, y1)
    cx = round((x0 + x1) / 2 - 0.08, 3)
    contact_column(s, "hvnsc", cx, y0 + 0.07, y1 - 0.07)
    s.paint("metal1", cx, y0 + 0.07, cx + 0.16, h)
    s.comment("Substrate tie: P+ Activ along the VSS rail, pSD to both sides")
    ty0, ty1 = 0.20, T.TAP_PTIE_Y1  # TGO.a: 0.27 um inside the grown ThickGateOx
    s.paint("hvpsd", T.ACTIV_SIDE, ty0, round(WIDTH - T.ACTIV_SIDE, 3), ty1)
    s.paint("hvpsc", 0.29, 0.27, round(WIDTH - 0.29, 3), 0.43)
    s.paint("metal1", 0.29, 0, round(WIDTH - 0.29, 3), 0.48)
    s.hint("PSD", 0, 0, WIDTH, 0.60)
    return s.finish(WIDTH, h)
