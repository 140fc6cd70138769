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

So the row is 21 tracks, 8.82 (2.33 times the kit's 3.78); under the kit's
own npnG2.d alone 19 tracks would do.  `template.npn_window()` computes the
window; tests/test_template.py holds its cases either side of each bound.

Further rules for a cell that holds an npn13G2:

- Side by side, Q1 and Q2 keep NBL.c (3.20 between nBuLay of different nets)
  between their TRANS outlines, so their centres lie at least 8.10 apart;
  their rings may overlap (npnG2.f).
- A neighbour's NWell may reach the cell's left or right edge, so a TRANS
  keeps 2.20 from those edges too; towards the cell's own MOS it keeps 1.21
  from N+Activ (npnG2.d) and 2.20 from NWell.
- ThickGateOx is cut away with 0.27 to the ring's Activ (TGO.b), and the cut
  opens through the VSS edge: a closed cut leaves a strip under it narrower
  than TGO.f (0.86) wherever no row lies below.
- The pSD band (4.00 to the top edge) is cut around TRANS: section 6.1 allows
  nothing but metal inside TRANS, and the deck judges npnG2 rules only for a
  TRANS that lies in the ring's pSD hole.
- The NWell that the row makes generates nBuLay 1.00 inside its edges (the
  deck's nBuLayGen); the NBL.d bound above covers it.

Of the kit's two decks, sg13g2_maximal.drc checks NBL.a only; ihp-sg13g2.drc
checks NBL.b to NBL.f, but npn13G2 draws no nBuLay, so neither sees the
collector well: only npnG2.d guards it.  All of this is arithmetic on the
layout rules and on test layouts outside the repository; unit 3 draws
jc_bibuf_x4 and its DRC run proves or refutes the fit, and the template
changes if it fails (signoff/pending: plan:cell:jc_bibuf_x4).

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
and original pass for jc_tap, jc_inv_x2 and jc_fill1.  The npn13G2 keep-outs
above have not been drawn in any cell of the library yet.

| cell | sites | width | area |
|---|---|---|---|
| jc_tap | 4 | 1.92 | 16.93 µm² |
| jc_inv_x2 | 5 | 2.40 | 21.17 µm² |
| jc_fill1 | 1 | 0.48 | 4.23 µm² |

For scale: the kit's sg13g2_inv_2 (thin oxide, tapped) is 1.92 × 3.78 =
7.26 µm².  jc_inv_x2 is NMOS 2 × 1.20/0.45 and PMOS 2 × 2.00/0.40.
