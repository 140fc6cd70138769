# Run u5b-study-b

`python -m jetclock study side_by_side --corner typ --set cload=L` for L in
0.1p, 0.2p, 0.5p, 1p, 2p; code and deck of commit e40a551 (the CMOS buffer
of 27 gate columns split 12 + 15, run u5b-study-a), 2026-12-23, one ngspice
thread a run; build/extracted/ from `make cells JOBS=2` (commit 72fb014's cells,
`signoff extract`), build/extracted/sg13g2_buf_16.spice from `signoff extract
signoff/jetclock.toml sg13g2_buf_16`.  doc/study.md tabulates the figures (bi: the redrawn
jc_bibuf_x4, kit: sg13g2_buf_16, cm: the CMOS schematic).  As printed:

```
side_by_side typ cload=0.1p: bi_cin_fall_ff = 52.0245
side_by_side typ cload=0.1p: bi_cin_rise_ff = 52.0634
side_by_side typ cload=0.1p: bi_energy_per_edge_pj = 0.281068
side_by_side typ cload=0.1p: bi_slew_fall_ps = 52.0642
side_by_side typ cload=0.1p: bi_slew_rise_ps = 107.669
side_by_side typ cload=0.1p: bi_tpd_fall_ps = 605.128
side_by_side typ cload=0.1p: bi_tpd_rise_ps = 274.849
side_by_side typ cload=0.1p: cm_cin_fall_ff = 161.283
side_by_side typ cload=0.1p: cm_cin_rise_ff = 161.099
side_by_side typ cload=0.1p: cm_energy_per_edge_pj = 0.34776
side_by_side typ cload=0.1p: cm_slew_fall_ps = 124.88
side_by_side typ cload=0.1p: cm_slew_rise_ps = 158.691
side_by_side typ cload=0.1p: cm_tpd_fall_ps = 556.25
side_by_side typ cload=0.1p: cm_tpd_rise_ps = 514.733
side_by_side typ cload=0.1p: kit_cin_fall_ff = 17.7177
side_by_side typ cload=0.1p: kit_cin_rise_ff = 17.7006
side_by_side typ cload=0.1p: kit_energy_per_edge_pj = 0.135812
side_by_side typ cload=0.1p: kit_slew_fall_ps = 32.4778
side_by_side typ cload=0.1p: kit_slew_rise_ps = 35.6675
side_by_side typ cload=0.1p: kit_tpd_fall_ps = 105.696
side_by_side typ cload=0.1p: kit_tpd_rise_ps = 101.083
side_by_side typ cload=0.2p: bi_cin_fall_ff = 52.026
side_by_side typ cload=0.2p: bi_cin_rise_ff = 52.0639
side_by_side typ cload=0.2p: bi_energy_per_edge_pj = 0.351718
side_by_side typ cload=0.2p: bi_slew_fall_ps = 67.9846
side_by_side typ cload=0.2p: bi_slew_rise_ps = 161.735
side_by_side typ cload=0.2p: bi_tpd_fall_ps = 621.092
side_by_side typ cload=0.2p: bi_tpd_rise_ps = 322.642
side_by_side typ cload=0.2p: cm_cin_fall_ff = 161.267
side_by_side typ cload=0.2p: cm_cin_rise_ff = 161.092
side_by_side typ cload=0.2p: cm_energy_per_edge_pj = 0.425355
side_by_side typ cload=0.2p: cm_slew_fall_ps = 170.562
side_by_side typ cload=0.2p: cm_slew_rise_ps = 225.222
side_by_side typ cload=0.2p: cm_tpd_fall_ps = 607.811
side_by_side typ cload=0.2p: cm_tpd_rise_ps = 581.284
side_by_side typ cload=0.2p: kit_cin_fall_ff = 17.7172
side_by_side typ cload=0.2p: kit_cin_rise_ff = 17.6987
side_by_side typ cload=0.2p: kit_energy_per_edge_pj = 0.209413
side_by_side typ cload=0.2p: kit_slew_fall_ps = 49.7684
side_by_side typ cload=0.2p: kit_slew_rise_ps = 59.5506
side_by_side typ cload=0.2p: kit_tpd_fall_ps = 121.21
side_by_side typ cload=0.2p: kit_tpd_rise_ps = 118.93
side_by_side typ cload=0.5p: bi_cin_fall_ff = 52.0372
side_by_side typ cload=0.5p: bi_cin_rise_ff = 52.0673
side_by_side typ cload=0.5p: bi_energy_per_edge_pj = 0.566391
side_by_side typ cload=0.5p: bi_slew_fall_ps = 116.665
side_by_side typ cload=0.5p: bi_slew_rise_ps = 320.934
side_by_side typ cload=0.5p: bi_tpd_fall_ps = 659.856
side_by_side typ cload=0.5p: bi_tpd_rise_ps = 455.419
side_by_side typ cload=0.5p: cm_cin_fall_ff = 161.273
side_by_side typ cload=0.5p: cm_cin_rise_ff = 161.103
side_by_side typ cload=0.5p: cm_energy_per_edge_pj = 0.650044
side_by_side typ cload=0.5p: cm_slew_fall_ps = 307.374
side_by_side typ cload=0.5p: cm_slew_rise_ps = 417.517
side_by_side typ cload=0.5p: cm_tpd_fall_ps = 737.817
side_by_side typ cload=0.5p: cm_tpd_rise_ps = 751.957
side_by_side typ cload=0.5p: kit_cin_fall_ff = 17.7224
side_by_side typ cload=0.5p: kit_cin_rise_ff = 17.6986
side_by_side typ cload=0.5p: kit_energy_per_edge_pj = 0.427376
side_by_side typ cload=0.5p: kit_slew_fall_ps = 103.718
side_by_side typ cload=0.5p: kit_slew_rise_ps = 133.832
side_by_side typ cload=0.5p: kit_tpd_fall_ps = 163.646
side_by_side typ cload=0.5p: kit_tpd_rise_ps = 171.124
side_by_side typ cload=1p: bi_cin_fall_ff = 52.0292
side_by_side typ cload=1p: bi_cin_rise_ff = 52.0668
side_by_side typ cload=1p: bi_energy_per_edge_pj = 0.928585
side_by_side typ cload=1p: bi_slew_fall_ps = 198.669
side_by_side typ cload=1p: bi_slew_rise_ps = 588.837
side_by_side typ cload=1p: bi_tpd_fall_ps = 716.93
side_by_side typ cload=1p: bi_tpd_rise_ps = 667.961
side_by_side typ cload=1p: cm_cin_fall_ff = 161.242
side_by_side typ cload=1p: cm_cin_rise_ff = 161.032
side_by_side typ cload=1p: cm_energy_per_edge_pj = 1.01517
side_by_side typ cload=1p: cm_slew_fall_ps = 541.062
side_by_side typ cload=1p: cm_slew_rise_ps = 737.319
side_by_side typ cload=1p: cm_tpd_fall_ps = 932.554
side_by_side typ cload=1p: cm_tpd_rise_ps = 1012.86
side_by_side typ cload=1p: kit_cin_fall_ff = 17.7139
side_by_side typ cload=1p: kit_cin_rise_ff = 17.698
side_by_side typ cload=1p: kit_energy_per_edge_pj = 0.788385
side_by_side typ cload=1p: kit_slew_fall_ps = 195.896
side_by_side typ cload=1p: kit_slew_rise_ps = 258.631
side_by_side typ cload=1p: kit_tpd_fall_ps = 232.578
side_by_side typ cload=1p: kit_tpd_rise_ps = 257.424
side_by_side typ cload=2p: bi_cin_fall_ff = 52.0309
side_by_side typ cload=2p: bi_cin_rise_ff = 52.0118
side_by_side typ cload=2p: bi_energy_per_edge_pj = 1.65398
side_by_side typ cload=2p: bi_slew_fall_ps = 361.323
side_by_side typ cload=2p: bi_slew_rise_ps = 1134.34
side_by_side typ cload=2p: bi_tpd_fall_ps = 823.485
side_by_side typ cload=2p: bi_tpd_rise_ps = 1092.94
side_by_side typ cload=2p: cm_cin_fall_ff = 160.967
side_by_side typ cload=2p: cm_cin_rise_ff = 160.987
side_by_side typ cload=2p: cm_energy_per_edge_pj = 1.73804
side_by_side typ cload=2p: cm_slew_fall_ps = 1017.93
side_by_side typ cload=2p: cm_slew_rise_ps = 1382.15
side_by_side typ cload=2p: cm_tpd_fall_ps = 1308.21
side_by_side typ cload=2p: cm_tpd_rise_ps = 1521.22
side_by_side typ cload=2p: kit_cin_fall_ff = 17.7127
side_by_side typ cload=2p: kit_cin_rise_ff = 17.698
side_by_side typ cload=2p: kit_energy_per_edge_pj = 1.50899
side_by_side typ cload=2p: kit_slew_fall_ps = 381.244
side_by_side typ cload=2p: kit_slew_rise_ps = 508.347
side_by_side typ cload=2p: kit_tpd_fall_ps = 369.755
side_by_side typ cload=2p: kit_tpd_rise_ps = 429.611
```
