"""The jetclock row template (architecture, section 4; doc/template.md).

Every generator, the LEF writer, the block's platform and the tests read their
numbers from here.  Lengths are in um on the kit's 5 nm grid.
"""

import math

# Routing grid, as the kit's technology LEF (sg13g2_tech.lef): horizontal
# layers Metal1, Metal3, Metal5 at 0.42 um, vertical Metal2, Metal4 at 0.48 um,
# both with offset 0.
TRACK_Y = 0.42
TRACK_X = 0.48

# Site and row.  26 horizontal tracks: the npn13G2 of a BiCMOS cell keeps the
# project's collector-well margins (NBL.c, NBL.d taken at the TRANS outline;
# the kit's deck asks only npnG2.d) from the NWell band along the VDD edge and
# from the npn13G2 of the row below, above the ThickGateOx strip along the VSS
# edge (doc/template.md, "Row height").
SITE_NAME = "jc_site"
SITE_W = TRACK_X
ROW_TRACKS = 26
ROW_H = round(ROW_TRACKS * TRACK_Y, 3)          # 10.92

# Metal1 rails, centred on the cell's bottom (VSS) and top (VDD) edges, full
# cell width, shared by flipped rows.
RAIL_W = 0.48

# NWell: from NWELL_Y0 up to the top edge, over the whole cell width, in every
# row cell (fill and tap too), so that any two cells abut in every flip.  It
# never reaches past the cell's outline.
NWELL_Y0 = 3.78

# Device bands.  N+Activ of a MOS lies within [NMOS_Y0, NMOS_Y1]; P+Activ of a
# MOS within [PMOS_Y0, PMOS_Y1].  NW.d1 and NW.c1 (0.62 um, inside ThickGateOx)
# set the gap around NWELL_Y0; NW.c1 sets PMOS_Y1 below the top edge.
NMOS_Y0 = 0.72
NMOS_Y1 = 3.16
PMOS_Y0 = 4.40
PMOS_Y1 = round(ROW_H - 0.62, 3)   # 10.30

# pSD band of every cell with a PMOS: from PSD_Y0 to the top edge, whole
# width.  PSD_Y0 is 0.40 um (pSD.i1, pSD.j1) from both device bands.
PSD_Y0 = 4.00
# Every cell also carries pSD strips this tall along both edges, so that the
# pSD of flipped rows never meets at a corner alone (pSD.a, pSD.b).  N+Activ
# of a MOS keeps pSD.d (0.18 um) from the VSS strip; a NWell tie keeps pSD.d1.
PSD_EDGE = 0.31

# Any Activ keeps this far from the cell's left and right edges.
ACTIV_SIDE = 0.22

# ThickGateOx: the cell's outline grown by this much on every side (TGO.a
# then holds for any Activ ACTIV_SIDE from an edge; overlaps of neighbours
# merge).  BiCMOS cells cut it away around each npn13G2 (TGO.b: 0.27 um).
TGO_GROW = 0.10

# Thick-oxide MOS only (architecture, section 4).
HV_NMOS_LMIN = 0.45
HV_PMOS_LMIN = 0.40

# npn13G2 keep-outs, measured from its TRANS (26/0) outline.  The kit's cell
# (sg13g2_pr.gds, Nx = 1) is 6.70 x 7.11 um in pSD, TRANS 4.90 x 5.31 um; its
# ring Activ lies 0.70 um outside TRANS and the ring's pSD 0.90 um.
NPN_TRANS_H = 5.31
NPN_RING_ACTIV = 0.70
NPN_RING_PSD = 0.90
NPN_TO_NWELL_OTHER_NET = 2.20   # NBL.d, collector well to NWell of another net
NPN_TO_NWELL = 1.21             # npnG2.d, to any unrelated NWell or nBuLay
NPN_TO_NACTIV = 1.21            # npnG2.d, to unrelated N+Activ
NPN_TO_NPN_OTHER_NET = 3.20     # NBL.c, collector wells of different nets
NPN_TGO_SPACE = 0.27            # TGO.b, ThickGateOx to the ring's Activ
# A cell with an npn13G2 keeps NWell this tall along its whole VDD edge: with
# the row above's it makes 3.00 um, wide enough for nBuLayGen to keep (NBL.b).
NPN_NWELL_BAND = 1.50
# and closes its ThickGateOx cut with a strip along the VSS edge that stands
# alone when no row lies below: TGO.f, from -TGO_GROW up to this.
TGO_STRIP_TOP = 0.76
PSD_SPACE = 0.31                # pSD.b

# jc_tap: an N+ NWell tie NW.e1 (0.62 um) from the tap's side edges, over the
# PMOS band's whole height, and a P+ substrate tie ACTIV_SIDE from them, from
# the VSS edge up to TAP_PTIE_Y1.
TAP_SITES = 4
TAP_W = round(TAP_SITES * SITE_W, 3)            # 1.92
TAP_NTIE_INSET = 0.62
TAP_PTIE_Y1 = 0.50

# LU.a, LU.b: from any P+Activ in NWell, or N+Activ in PWell, to its tie.
LU_MAX = 20.0

# Room between two taps: the widest row cell drawn (jetclock.layout.CELLS; a
# test holds this to it), and the room kept for jc_icg_x4 and jc_clkmux2_x4
# (units 7, 8): jc_bibuf_x4's output stage of 62 sites and 11 of latch and
# gating (doc/pullup.md, "Width and the tap pitch").
WIDEST_CELL_SITES = 69          # jc_dlat_x1
ROOM_SITES = 73

# Pins: Metal1, covering a crossing of a vertical track (x = k * TRACK_X) and a
# horizontal one (y = j * TRACK_Y), large enough for a Via1 from Metal2.
PIN_LAYER = "Metal1"
PIN_HALF = 0.15

GRID = 0.005


def tie_reach(pitch: float) -> float:
    """Farthest a MOS diffusion between two jc_tap `pitch` um apart (left edge
    to left edge) lies from the nearer tie of its kind, in um.

    LU.a: P+Activ of the PMOS band to an NWell tie, which spans the band's
    height, so only the gap between the ties counts.  LU.b: N+Activ of the
    NMOS band, whose top corner lies NMOS_Y1 - TAP_PTIE_Y1 above the
    substrate tie.  The farthest point lies midway between the ties.
    """
    ntie_gap = pitch - (TAP_W - 2 * TAP_NTIE_INSET)
    ptie_gap = pitch - (TAP_W - 2 * ACTIV_SIDE)
    lu_a = ntie_gap / 2
    lu_b = math.hypot(ptie_gap / 2, NMOS_Y1 - TAP_PTIE_Y1)
    return round(max(lu_a, lu_b), 3)


def tap_pitch_sites(widest_sites: int, room_sites: int = 0) -> int:
    """Sites from one jc_tap's left edge to the next's, with the widest row
    cell or the room kept for cells to come free between them.

    ValueError when a diffusion there lies past LU_MAX from its tie.
    """
    sites = TAP_SITES + max(widest_sites, room_sites)
    reach = tie_reach(round(sites * SITE_W, 3))
    if reach > LU_MAX:
        raise ValueError(f"taps {sites} sites apart leave a diffusion {reach} um from "
                         f"its tie, past LU.a and LU.b's {LU_MAX} um")
    return sites


# One jc_tap every TAP_PITCH_MAX um of row or less, left edge to left edge.
TAP_PITCH_SITES = tap_pitch_sites(WIDEST_CELL_SITES, ROOM_SITES)      # 77
TAP_PITCH_MAX = round(TAP_PITCH_SITES * SITE_W, 3)                    # 36.96


def on_grid(v: float) -> bool:
    """True when v (um) lies on the kit's 5 nm manufacturing grid."""
    return abs(round(v / GRID) * GRID - v) < 1e-9


def npn_window(row_h: float = ROW_H) -> tuple[float, float]:
    """Least and greatest height of an npn13G2's TRANS top edge in a cell.

    Lowest: the ring's Activ keeps TGO.b from the cell's ThickGateOx strip
    along the VSS edge; TRANS keeps NBL.c from the npn13G2 of a row flipped
    below; the ring's pSD keeps pSD.b from the VSS edge strip of pSD.
    Highest: TRANS keeps NBL.d from the NWell band along the VDD edge.
    """
    above_strip = TGO_STRIP_TOP + NPN_TGO_SPACE + NPN_RING_ACTIV + NPN_TRANS_H
    flipped_row = NPN_TO_NPN_OTHER_NET / 2 + NPN_TRANS_H
    psd_clear = PSD_EDGE + PSD_SPACE + NPN_RING_PSD + NPN_TRANS_H
    low = max(above_strip, flipped_row, psd_clear)
    high = row_h - NPN_NWELL_BAND - NPN_TO_NWELL_OTHER_NET
    return round(low, 3), round(high, 3)
