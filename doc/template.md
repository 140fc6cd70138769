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
| site `jc_site` | 0.48 × 8.82, SYMMETRY Y | lef/jc_site.lef, generated from template.py |
| row height | 21 tracks = 8.82 | "Row height" below |
| rails | Metal1, 0.48 wide, centred on the cell edges: VSS at y = 0, VDD at y = 8.82, full cell width; flipped rows share them | |
| pins | Metal1, covering a track crossing (x = 0.48 k, y = 0.42 j) with at least 0.15 on each side, so a Via1 from Metal2 lands on it (V1.c1) | |

## Wells, implants, oxide

| item | value | rule |
|---|---|---|
| NWell | y 3.78 to 8.82, edge to edge, in every row cell (tap and fill too); never past the cell's outline | NW.a, NW.b hold across any abutment |
| N+Activ of a MOS | y 0.72 to 3.16 | NW.d1 (0.62 to NWell, inside ThickGateOx) |
| P+Activ of a MOS | y 4.40 to 8.20 | NW.c1 (0.62 enclosure, inside ThickGateOx) |
| pSD band (cells with a PMOS) | y 4.00 to 8.82, whole width | pSD.i1, pSD.j1 (0.40 to PFET and NFET gates) |
| pSD edge strips (every cell) | 0.31 along both edges, whole width | pSD.a, pSD.b: flipped rows never meet at a pSD corner alone |
| Activ to a side edge | at least 0.22 | Act.b (0.21) across any abutment |
| ThickGateOx | the cell's outline grown by 0.10 on each side; overlaps of neighbours merge | TGO.a with Activ 0.22 from an edge; TGO.e, TGO.f across abutment |
| devices | sg13_hv_nmos L ≥ 0.45, sg13_hv_pmos L ≥ 0.40; no thin-oxide device | Gat.a3, Gat.a4 |

No cell carries DigiBnd: the rules outside it (0.62 for NW.c1, NW.d1, NW.e1)
hold everywhere.

## Row height: two npn13G2 with separate collector wells

The kit's npn13G2 (Nx = 1, in `sg13g2_pr.gds`) measures, in its own cell:
TRANS 4.90 × 5.31; the substrate ring's Activ 0.70 outside TRANS on every
side, its pSD 0.90 outside (npnG2.c: 0.20 beyond the ring's Activ); 6.70 ×
7.11 in all.  Its collector nBuLay is not drawn (section 6.1: bipolar layers
are added at tape out).  The kit's own keep-out for it is npnG2.d, 1.21 from
TRANS to unrelated NWell, nBuLay and N+Activ.  The template takes the TRANS
outline as the collector well's and applies NBL.d (2.20 of PWell between
nBuLay and NWell of different nets) from there: a margin of the project's own,
stricter than the kit asks, kept because the collector well's real extent is
not published.

In a BiCMOS cell the pull-down npn13G2 (Q2) has its collector on the output
net, not on VDD.  With T the height of its TRANS top edge above the VSS edge:

- ThickGateOx of the row below reaches 0.10 across the VSS edge, and TGO.b
  wants 0.27 from it to the ring's Activ: T ≥ 0.10 + 0.27 + 0.70 + 5.31 =
  **6.38**;
- the row above brings its NWell (VDD) to the shared VDD edge: T ≤ H − 2.20
  (NBL.d, the project's margin) or T ≤ H − 1.21 (npnG2.d, the kit's);
- the ring's pSD (bottom at T − 6.21) must merge with the VSS edge strip of
  pSD (top at 0.31), or keep pSD.b (0.31) from it: T ≤ **6.52**, unless the
  gap is filled with pSD.

| tracks | H | T at most, NBL.d | T at most, npnG2.d | window (NBL.d, pSD.b) |
|---|---|---|---|---|
| 18 | 7.56 | 5.36 | 6.35 | none |
| 19 | 7.98 | 5.78 | 6.77 | none (6.38 to 6.52 under npnG2.d) |
| 20 | 8.40 | 6.20 | 7.19 | none (6.38 to 6.52 under npnG2.d) |
| 21 | 8.82 | 6.62 | 7.61 | **6.38 to 6.52** |

So unit 1 chose 21 tracks, 8.82 (2.33 times the kit's 3.78); under the
kit's own npnG2.d alone 19 tracks would do.  The drawn cell refutes this for
rows in which BiCMOS cells meet each other (below).  `template.npn_window()` computes the
window; tests/test_template.py holds its cases either side of each bound.

Further rules for a cell that holds an npn13G2, as jc_bibuf_x4 draws them
(jetclock/layout/npn.py checks the placement):

- Side by side, Q1 and Q2 keep NBL.c (3.20 between nBuLay of different nets)
  between their TRANS outlines, so their centres lie at least 8.10 apart;
  their rings may overlap (npnG2.f).
- A TRANS keeps 2.20 from the cell's left and right edges, 1.21 from N+Activ
  (npnG2.d) and 2.20 from NWell of the cell's own MOS.
- The NWell stops 2.20 short of TRANS and comes back along the far side edge,
  at least 0.62 wide (NW.a), so that both side edges carry NWell from 3.78 to
  the top as in every row cell: a neighbour's PMOS 0.22 from its edge keeps
  NW.c1 only through it.
- ThickGateOx is cut away with 0.27 to the ring's Activ (TGO.b), and the cut
  opens through the VSS edge: a closed cut leaves a strip under it narrower
  than TGO.f (0.86) wherever no row lies below.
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
- The NWell that the row makes generates nBuLay 1.00 inside its edges (the
  deck's nBuLayGen: NWell sized by −1.495 and then +0.495).

Of the kit's two decks, sg13g2_maximal.drc checks NBL.a only; ihp-sg13g2.drc
checks NBL.b to NBL.f, but npn13G2 draws no nBuLay, so neither sees the
collector well: only npnG2.d guards it.

### The drawn cell refutes 21 tracks

jc_bibuf_x4 (TRANS top 6.45, 55 sites) passes signoff's drc, lvs, pex, lef
and original, but not abutment (run u3-bibuf-layout).  Two jc_bibuf_x4 in
rows that share a rail, at another x, meet where the cuts above end:

- VSS edge: TGO.e, 0.02 and 0.58 between ThickGateOx corners (0.86): the cut
  of one row ends where the other's oxide begins.
- VDD edge: NW.b1, 1.12 between NWell corners (1.80; NW.b asks 0.62 on one
  net, and the site grid leaves 0.12 for some offset): the NWell gap over
  the npn13G2 meets the row above's gap at another x.

No placement of the npn13G2 mends either at 8.82.  A row cell with an
npn13G2 needs, so that it abuts any cell in every flip and offset:

1. NWell along the whole VDD edge, at least 1.50 tall over the npn13G2.  Two
   0.62 strips (NW.a) of rows that share the edge make 1.24 of NWell, which
   nBuLayGen drops: run u3-bibuf-layout E0 fails NBL.b (0.76 < 1.50).  At
   1.50 each the merged 3.00 keeps its nBuLay.  TRANS keeps NBL.d (2.20,
   the project's) or npnG2.d (1.21, the kit's) from this strip: T ≤ H − 3.70
   or T ≤ H − 2.71.
2. ThickGateOx along the whole VSS edge.  Either the cell closes the cut
   with a strip that stands alone (TGO.f: from −0.10 to 0.76), so that the
   ring's Activ starts at 1.03 and T ≥ 7.04; or every row cell keeps its
   ThickGateOx 0.43 above the VSS edge (two rows' oxide then lies 0.86
   apart, TGO.e), and T ≥ 6.21 keeps the ring's pSD inside the outline
   (jc_tap's substrate tie then moves up to 0.75 to 1.05, inside its oxide).
3. Under the project's margin (collector well = TRANS), NBL.c also between
   npn13G2 of rows that share the VSS edge: T ≥ 1.60 + 5.31 = 6.91.

| margin kept | ThickGateOx at the VSS edge | T | rows | run |
|---|---|---|---|---|
| project (NBL.c, NBL.d) | strip in the cell | 7.04 to H − 3.70 | 26 tracks, 10.92 (7.04 to 7.22) | E3: all six pass |
| project | 0.43 off, every cell | 6.91 to H − 3.70 | 26 tracks (10.61 needed) | — |
| kit (npnG2.d) | strip in the cell | 7.04 to H − 2.71 | 24 tracks, 10.08 | — |
| kit (npnG2.d) | 0.43 off, every cell | 6.21 to H − 2.71 | 22 tracks, 9.24 (6.21 to 6.52) | E2: all six pass |

At 21 tracks the kit's margin falls 0.10 short (T ≤ 6.11 against 6.21), the
project's 1.79 (T ≤ 5.12 against 6.91).  The deck judges none of the
project's margins: run E1 (24 tracks, NBL.d kept, oxide 0.43 off) passes all
six with TRANS of stacked rows 1.98 apart.  The row height is still to be
chosen (signoff/pending: plan:template:row_height); `template.npn_window()`
still holds the 21-track window.

## Taps

Row cells carry no well or substrate tie.  jc_tap (4 sites, 1.92) carries
both inside ThickGateOx: an N+ NWell tie 0.68 × 3.80 that keeps NW.e1 (0.62)
from every NWell edge of its own cell, and a P+ substrate tie along the VSS
rail.  The block places a jc_tap every 30 or less: with LU.a and LU.b
(20 from any P+Activ in NWell, or N+Activ in PWell, to its tie) a cell between
two taps 30 apart is at most 15 from one.  Every row begins and ends with a
jc_tap; a row cell's PMOS keeps NW.c1 only from the NWell that its
neighbours continue, which is why signoff's drc judges each row cell between
taps.

## What has been run on it

Run u1-signoff (runs/u1-signoff.md): signoff's drc, abutment, lvs, pex, lef
and original pass for jc_tap, jc_inv_x2 and jc_fill1.  Run u3-bibuf-layout
(runs/u3-bibuf-layout.md): jc_bibuf_x4 passes drc, lvs, pex, lef and
original at 21 tracks, and fails abutment with itself (above).

| cell | sites | width | area |
|---|---|---|---|
| jc_tap | 4 | 1.92 | 16.93 µm² |
| jc_inv_x2 | 5 | 2.40 | 21.17 µm² |
| jc_fill1 | 1 | 0.48 | 4.23 µm² |
| jc_bibuf_x4 | 55 | 26.40 | 232.85 µm² |

For scale: the kit's sg13g2_inv_2 (thin oxide, tapped) is 1.92 × 3.78 =
7.26 µm².  jc_inv_x2 is NMOS 2 × 1.20/0.45 and PMOS 2 × 2.00/0.40.
