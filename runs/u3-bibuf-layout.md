# Run u3-bibuf-layout

`python -m jetclock build jc_bibuf_x4 --out build --config signoff/drafts.toml`,
then `signoff run signoff/drafts.toml --only drc,abutment,lvs,pex,lef,original`
(signoff 1.6c), cells jc_tap, jc_inv_x2, jc_fill1 and jc_bibuf_x4 at 21
tracks, 2026-12-22.  First run on commit d1320ff of the layout work with the
same configuration under another name; run again on the merge into main with
signoff/drafts.toml, with the same results.

| check | result |
|---|---|
| drc | PASS, 4 of 4 (each row cell between taps) |
| abutment | FAIL, 0 of 2: TGO.e (2, across the VSS edge) and NW.b1 (1, across the VDD edge), each where jc_bibuf_x4 meets itself in the next row at another x |
| lvs | PASS, 8 of 8 |
| pex | PASS, 4 of 4 (capacitance only) |
| lef | PASS, 12 of 12 |
| original | PASS, 2 of 2 |

Figures: jc_bibuf_x4 area 232.85 µm² (26.40 × 8.82), wiring capacitance
16.98 fF.  `signoff extract` writes both npn13G2 (XQ1, XQ2, npn13g2 nx=1).

## Row-height trials

Each trial is the same run on a copy of the tree with the template and the
layout modules changed as listed (doc/template.md, "The drawn cell refutes
21 tracks"); none is committed.  NWell band: NWell along the whole VDD edge of
jc_bibuf_x4.  Oxide off: every row cell's ThickGateOx starts 0.43 above the
VSS edge, jc_tap's substrate tie at 0.70 to 1.00 (E0) or 0.75 to 1.05.

| trial | rows | TRANS top | NWell band | ThickGateOx at VSS | npn13G2 to the band | result |
|---|---|---|---|---|---|---|
| E0 | 22 tracks | 6.40 | 0.62 | oxide off | 2.22 | abutment fails: NBL.b 0.76 (1.50); TGO.e 0.84, jc_tap's grown oxide at 0.42 |
| E1 | 24 tracks | 6.30 | 1.50 | oxide off | 2.28 | all six pass (TRANS of stacked rows 1.98 apart: the project's NBL.c is not met) |
| E2 | 22 tracks | 6.45 | 1.50 | oxide off | 1.29 (npnG2.d) | all six pass |
| E3 | 26 tracks | 7.10 | 1.50 | strip −0.10 to 0.82 in jc_bibuf_x4 | 2.32 | all six pass |

Abutment judges a sample of 500 junctions in each run.
