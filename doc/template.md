# The jetclock row template

All numbers live in `jetclock/template.py`; every layout module, the LEF
writer and (from unit 2) the block's platform read them from there.  Rules are
those of the kit's *SG13G2 Layout Rules* (Rev. 0.4); "section" below means a
section of that document.  Lengths in µm.

## Grid, site, rails

| item | value | source |
|---|---|---|
| horizontal tracks (Metal1, Metal3, Metal5) | pitch 0.42, offset 0 | kit technology LEF (sg13g2_tech.lef) |
| vertical tracks (Metal2, Metal4) | pitch 0.48, offset 0 | same |
| site `jc_site` | 0.48 × 10.92, SYMMETRY Y | lef/jc_site.lef, generated from template.py |
| row height | 26 tracks = 10.92 | "Row height" below |
| rails | Metal1, 0.48 wide, centred on the cell edges: VSS at y = 0, VDD at y = 10.92, full cell width; flipped rows share them | |
| pins | Metal1, covering a track crossing (x = 0.48 k, y = 0.42 j) with at least 0.15 on each side, so a Via1 from Metal2 lands on it (V1.c1) | |

## Wells, implants, oxide

| item | value | rule |
|---|---|---|
| NWell | y 3.78 to 10.92, edge to edge, in every row cell (tap and fill too); never past the cell's outline | NW.a, NW.b hold across any abutment |
| N+Activ of a MOS | y 0.72 to 3.16 | NW.d1 (0.62 to NWell, inside ThickGateOx) |
| P+Activ of a MOS | y 4.40 to 10.30 | NW.c1 (0.62 enclosure, inside ThickGateOx) |
| pSD band (cells with a PMOS) | y 4.00 to 10.92, whole width | pSD.i1, pSD.j1 (0.40 to PFET and NFET gates) |
| pSD edge strips (every cell) | 0.31 along both edges, whole width | pSD.a, pSD.b: flipped rows never meet at a pSD corner alone |
| Activ to a side edge | at least 0.22 | Act.b (0.21) across any abutment |
| ThickGateOx | the cell's outline grown by 0.10 on each side; overlaps of neighbours merge | TGO.a with Activ 0.22 from an edge; TGO.e, TGO.f across abutment |
| devices | sg13_hv_nmos L ≥ 0.45, sg13_hv_pmos L ≥ 0.40; no thin-oxide device | Gat.a3, Gat.a4 |

No cell carries DigiBnd: the rules outside it (0.62 for NW.c1, NW.d1, NW.e1)
hold everywhere.

## Row height: 26 tracks, set by the npn13G2

The kit's npn13G2 (Nx = 1, in `sg13g2_pr.gds`) measures, in its own cell:
TRANS 4.90 × 5.31; the substrate ring's Activ 0.70 outside TRANS on every
side, its pSD 0.90 outside (npnG2.c: 0.20 beyond the ring's Activ); 6.70 ×
7.11 in all.  Its collector nBuLay is not drawn (section 6.1: bipolar layers
are added at tape out).  The kit's own keep-out for it is npnG2.d, 1.21 from
TRANS to unrelated NWell, nBuLay and N+Activ.  The template takes the TRANS
outline as the collector well's and applies NBL.d (2.20 of PWell between
nBuLay and NWell of different nets) and NBL.c (3.20 between nBuLay of
different nets) from there: a margin of the project's own, stricter than the
kit asks, kept because the collector well's real extent is not published.
Of the kit's two decks, sg13g2_maximal.drc checks NBL.a only;
ihp-sg13g2.drc checks NBL.b to NBL.f, but npn13G2 draws no nBuLay, so
neither sees the collector well: only npnG2.d, and this margin, guard it.

In a BiCMOS cell the pull-down npn13G2 (Q2) has its collector on the output
net.  For any two cells to abut in every flip and offset, a cell with an
npn13G2 draws (run u3-bibuf-layout, trials E0 to E3):

1. NWell along its whole VDD edge, NPN_NWELL_BAND = 1.50 tall, over the
   npn13G2 too.  Two 0.62 strips (NW.a) of rows that share the edge make
   1.24 of NWell, which the deck's nBuLayGen (NWell sized by −1.495, then
   +0.495) drops: trial E0 fails NBL.b (0.76 < 1.50).  Two 1.50 bands make
   3.00 and keep their nBuLay.  Without the band, the NWell gaps over the
   npn13G2 of rows that share the edge meet at another x and fail NW.b1.
2. A ThickGateOx strip along its VSS edge under the npn13G2, from −0.10 to
   TGO_STRIP_TOP = 0.76 (TGO.f: 0.86 when no row lies below).  Without it
   the oxide cut of one row ends where the other row's oxide begins across
   the shared VSS edge, and TGO.e fails (0.02 and 0.58 against 0.86).

With T the height of a TRANS top edge above the VSS edge,
`template.npn_window()` gives:

- T ≥ 0.76 + 0.27 (TGO.b) + 0.70 + 5.31 = **7.04**, the ring's Activ above
  the strip; also T ≥ 1.60 + 5.31 = 6.91 (NBL.c to the npn13G2 of a row
  flipped below) and T ≥ 0.31 + 0.31 (pSD.b) + 0.90 + 5.31 = 6.83 (the ring's
  pSD clear of the VSS edge strip);
- T ≤ H − 1.50 − 2.20 (NBL.d to the band).

| tracks | H | window for T | |
|---|---|---|---|
| 25 | 10.50 | 7.04 to 6.80 | closed |
| 26 | 10.92 | **7.04 to 7.22** | chosen |

Under the kit's npnG2.d alone (T ≤ H − 2.71) and with every row cell's
ThickGateOx kept 0.43 above the VSS edge instead of the strip (T ≥ 6.21), 22
tracks would do (trial E2 passed all six drawn checks at 9.24).  That saves
15 % of every cell's area, but only by dropping the margin that the template
keeps on purpose for a collector well whose extent no deck checks; unit 1's
21 tracks rested on the same margin, and the drawn cell showed that it
costs 26.  The row is 26 tracks, 10.92 (2.89 times the kit's 3.78); trial E3
(26 tracks, TRANS top 7.10) passed drc, abutment, lvs, pex, lef and original.

Further rules for a cell that holds an npn13G2, as jc_bibuf_x4 draws them
(jetclock/layout/npn.py checks the placement):

- Side by side, Q1 and Q2 keep NBL.c (3.20) between their TRANS outlines;
  their rings may overlap (npnG2.f).
- A TRANS keeps 2.20 from the cell's left and right edges, 1.21 from N+Activ
  (npnG2.d) and 2.20 from NWell, the band included.
- The NWell of the cell's own MOS stops 2.20 short of TRANS and comes back
  along the far side edge, at least 0.62 wide (NW.a), so that both side
  edges carry NWell from 3.78 to the top as in every row cell: a
  neighbour's PMOS 0.22 from its edge keeps NW.c1 only through it.
- ThickGateOx is cut away with 0.27 to the ring's Activ (TGO.b), down to the
  strip.
- The pSD band (4.00 to the top edge) is cut around TRANS: section 6.1 allows
  nothing but metal inside TRANS, and the deck judges npnG2 rules only for a
  TRANS that lies in the ring's pSD hole.
- The ring is the cell's substrate tie: Cont along its bottom side, 0.37 to
  0.53 outside TRANS (npnG2.e: 0.27), with Metal1 down to the VSS rail.
- A Via1 on a rail is centred on the cell's edge and on a vertical track, so
  that the vias of flipped rows coincide or keep V1.b (0.22).
- Where fingers of different W share a contact column, the taller one's
  Activ ends at the far side of the column (Act.c: 0.23 past its gate; Gat.d:
  0.07 from the shorter one's end cap) and the contacts span the shorter one.

## Taps

Row cells carry no well or substrate tie.  jc_tap (4 sites, 1.92) carries
both inside ThickGateOx: an N+ NWell tie 0.68 × 5.90 (x 0.62 to 1.30, y
4.40 to 10.30) that keeps NW.e1 (0.62) from every NWell edge of its own
cell and spans the PMOS band's height, and a P+ substrate tie along the VSS
rail (x 0.22 to 1.70, y 0.20 to 0.50).

### Pitch

Section 7.2 (Latch-up): LU.a, at most 20 from any P+Activ in NWell to an
nSD-NWell tie; LU.b, at most 20 from any N+Activ in PWell to a pSD-PWell
tie.  Between two taps P apart (left edge to left edge) the farthest
diffusion lies midway between their ties, so `template.tie_reach(P)` is

- LU.a: (P − 0.68) / 2, the NWell ties' inner edges P − 0.68 apart and level
  with the whole PMOS band;
- LU.b: √(((P − 1.48) / 2)² + 2.66²), the NMOS band's top (3.16) above the
  substrate tie's (0.50).

LU.a binds: P ≤ 40.68, 84 sites (40.32, a diffusion 19.82 from a tie); 85
sites leave one 20.06 away (tests/test_template.py holds these figures).
Taking P / 2 instead of the ties' place gives 83 sites (doc/pullup.md,
"Width and the tap pitch"), one site short.

`template.tap_pitch_sites(widest, room)` returns 4 sites more than the
widest row cell or the room kept for cells still to come, whichever is
wider, and refuses (ValueError) a pitch past 20.  The widest cell drawn is
`WIDEST_CELL_SITES` (jc_dlat_x1, 69; a test holds it to the layout modules);
the room, `ROOM_SITES`, is 73: jc_icg_x4 and jc_clkmux2_x4 (units 7 and 8)
must fit the same span, as jc_bibuf_x4's output stage (62 sites with the
BiNMOS pull-up of doc/pullup.md) and 11 sites of latch and gating.  So the
pitch, `TAP_PITCH_MAX`, is 77 sites, 36.96: 73 free, a diffusion at most
18.14 from a tie (LU.b 17.94), 1.86 within LU.a.  A clock gate or clock mux
may grow to 80 sites before the template refuses the pitch; jc_dlat_x1, the
7-site latch core before the redrawn 62-site jc_bibuf_x4 (unit 5b), is 69.

The distances are straight lines.  The kit's maximal deck, with its
latch-up rules on, measures LU.a through NWell, and the NWell cut around an
npn13G2 (jc_bibuf_x4, jc_dlat_x1) sends the path from a diffusion beyond the
cut over the 1.50 band along the VDD edge; but such a cell is wider than
half the span, so a diffusion beyond its cut lies nearer the other tap,
whose tie it reaches straight.  The deck run on the routed block judges
LU.b.  The plan's 30 (architecture, section 4) is passed on purpose: the
widest cell sets the pitch within LU.a and LU.b, as the drawn buffer set
the row height.

The block places a jc_tap at both ends of every row and between them at
most 36.96 apart (flow/tapcell.tcl, JC_TAP_PITCH from the template); its core
is two spans and a tap wide (158 sites), so the taps stand exactly 77 sites
apart.  A row cell's PMOS keeps NW.c1 only from the NWell that its
neighbours continue, which is why signoff's drc judges each row cell between
taps.

The block's Metal4 supply stripes stand over the tap columns, one track
wide, VDD centred 0.48 and VSS 1.44 into the tap (flow/pdn.tcl), so
every Via1 of the supply lands on a rail inside a jc_tap.  Stripes at a
fixed pitch put one over a jc_bibuf_x4, whose own Via1 on a rail then
merged with the stripe's (V1.a, 3 markers, run u5b-pitch-a).  flow/pdn.tcl
refuses taps that are not evenly spaced: a block's core is a whole number
of tap spans.  Run u5b-pitch-b (runs/u5b-pitch-a.md): the counter at this
pitch and die, routed, passes signoff's routed (DRC and LVS).

## What has been run on it

Run u3-ci (runs/u3-ci.md), at 26 tracks: signoff's drc, abutment, lvs, pex,
lef, original and routed pass for jc_tap, jc_inv_x2, jc_fill1 and
jc_bibuf_x4.  Abutment reports no violation on 36 side-by-side junctions in
7 rows (its limit is 500 a run); its array has jc_bibuf_x4 meeting itself
across both rails at several offsets and flips.  Run u3-bibuf-layout
(runs/u3-bibuf-layout.md) holds the 21-track draft and the trials E0 to E3.
Run u5b-signoff-a (runs/u5b-signoff-a.md): the redrawn jc_bibuf_x4 (62
sites, one npn13G2) and jc_dlat_x1 (69) pass drc, abutment, lvs, pex, lef,
original and routed.

| cell | sites | width | area |
|---|---|---|---|
| jc_tap | 4 | 1.92 | 20.97 µm² |
| jc_inv_x2 | 5 | 2.40 | 26.21 µm² |
| jc_fill1 | 1 | 0.48 | 5.24 µm² |
| jc_bibuf_x4 | 62 | 29.76 | 324.98 µm² |
| jc_dlat_x1 | 69 | 33.12 | 361.67 µm² |

For scale: the kit's sg13g2_inv_2 (thin oxide, tapped) is 1.92 × 3.78 =
7.26 µm².  jc_inv_x2 is NMOS 2 × 1.20/0.45 and PMOS 2 × 2.00/0.40.
