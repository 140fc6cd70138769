"""What every row cell draws alike: rails, NWell, ThickGateOx, pSD band."""

from .. import template as T
from .tcl import Script


def skeleton(s: Script, width: float, *, psd_band: bool, pins: int = 0) -> None:
    """Rails with their ports, the NWell and the implant and oxide bands.

    The cell's `pins` signal ports come first in port order, then VDD, VSS.
    """
    if abs(width / T.SITE_W - round(width / T.SITE_W)) > 1e-9:
        raise ValueError(f"{s.cell}: width {width} um is not a whole number of sites")
    h = T.ROW_H
    g = T.TGO_GROW
    s.comment("NWell over the top part, edge to edge")
    s.paint("nwell", 0, T.NWELL_Y0, width, h)
    s.hint("THKOX", -g, -g, width + g, h + g)
    s.hint("PSD", 0, 0, width, T.PSD_EDGE)
    s.hint("PSD", 0, (T.PSD_Y0 if psd_band else round(h - T.PSD_EDGE, 3)), width, h)
    r = T.RAIL_W / 2
    s.comment("Metal1 rails, centred on the bottom (VSS) and top (VDD) edges")
    s.port("VDD", "metal1", 0, h - r, width, h + r, pins + 1, "inout", "power")
    s.port("VSS", "metal1", 0, -r, width, r, pins + 2, "inout", "ground")


def contact_column(s: Script, layer: str, x0: float, y0: float, y1: float) -> None:
    """A column of Cont (one cut wide, 0.16 um) from y0 to y1 on diffusion or poly,
    with Metal1 0.05 um past both ends (M1.c1)."""
    x1 = round(x0 + 0.16, 3)
    s.paint(layer, x0, y0, x1, y1)
    s.paint("metal1", x0, round(y0 - 0.05, 3), x1, round(y1 + 0.05, 3))
