# Run u3-study-c

`python -m jetclock study side_by_side --corner typ --set cload=L` for L in
0.1p, 0.2p, 0.5p, 1p, 2p; commit 214fa30, 2026-12-22; build/extracted/
jc_bibuf_x4.spice from `python -m jetclock build jc_bibuf_x4 --out build
--config signoff/drafts.toml`, build/extracted/sg13g2_buf_16.spice from
`signoff extract signoff/jetclock.toml sg13g2_buf_16`.  doc/study.md
tabulates the figures (bi: jc_bibuf_x4, kit: sg13g2_buf_16, cm: the CMOS
schematic).  As printed:

```
typ cload=0.1p: bi_tpd_rise_ps = 1425.72
typ cload=0.1p: bi_tpd_fall_ps = 1342.6
typ cload=0.1p: bi_slew_rise_ps = 1817.5
typ cload=0.1p: bi_slew_fall_ps = 2243.89
typ cload=0.1p: bi_energy_per_edge_pj = 0.105102
typ cload=0.1p: kit_tpd_rise_ps = 101.123
typ cload=0.1p: kit_tpd_fall_ps = 105.73
typ cload=0.1p: kit_slew_rise_ps = 35.5058
typ cload=0.1p: kit_slew_fall_ps = 32.457
typ cload=0.1p: kit_energy_per_edge_pj = 0.135778
typ cload=0.1p: cm_tpd_rise_ps = 741.531
typ cload=0.1p: cm_tpd_fall_ps = 1082.1
typ cload=0.1p: cm_slew_rise_ps = 203.454
typ cload=0.1p: cm_slew_fall_ps = 215.55
typ cload=0.1p: cm_energy_per_edge_pj = 0.311003
typ cload=0.2p: bi_tpd_rise_ps = 1931.01
typ cload=0.2p: bi_tpd_fall_ps = 1189.88
typ cload=0.2p: bi_slew_rise_ps = 3335.38
typ cload=0.2p: bi_slew_fall_ps = 3630.32
typ cload=0.2p: bi_energy_per_edge_pj = 0.177167
typ cload=0.2p: kit_tpd_rise_ps = 118.975
typ cload=0.2p: kit_tpd_fall_ps = 121.226
typ cload=0.2p: kit_slew_rise_ps = 59.4941
typ cload=0.2p: kit_slew_fall_ps = 49.688
typ cload=0.2p: kit_energy_per_edge_pj = 0.209289
typ cload=0.2p: cm_tpd_rise_ps = 821.297
typ cload=0.2p: cm_tpd_fall_ps = 1148.36
typ cload=0.2p: cm_slew_rise_ps = 275.482
typ cload=0.2p: cm_slew_fall_ps = 256.168
typ cload=0.2p: cm_energy_per_edge_pj = 0.387576
typ cload=0.5p: bi_tpd_rise_ps = 3438.52
typ cload=0.5p: bi_tpd_fall_ps = 2073.21
typ cload=0.5p: bi_slew_rise_ps = 7890.7
typ cload=0.5p: bi_slew_fall_ps = 9103.88
typ cload=0.5p: bi_energy_per_edge_pj = 0.393212
typ cload=0.5p: kit_tpd_rise_ps = 171.171
typ cload=0.5p: kit_tpd_fall_ps = 163.692
typ cload=0.5p: kit_slew_rise_ps = 133.826
typ cload=0.5p: kit_slew_fall_ps = 103.671
typ cload=0.5p: kit_energy_per_edge_pj = 0.427193
typ cload=0.5p: cm_tpd_rise_ps = 1019.43
typ cload=0.5p: cm_tpd_fall_ps = 1293.27
typ cload=0.5p: cm_slew_rise_ps = 481.699
typ cload=0.5p: cm_slew_fall_ps = 364.137
typ cload=0.5p: cm_energy_per_edge_pj = 0.612767
typ cload=1p: bi_tpd_rise_ps = 5961.7
typ cload=1p: bi_tpd_fall_ps = 5694.13
typ cload=1p: bi_slew_rise_ps = 15510.4
typ cload=1p: bi_slew_fall_ps = 20332
typ cload=1p: bi_energy_per_edge_pj = 0.753227
typ cload=1p: kit_tpd_rise_ps = 257.489
typ cload=1p: kit_tpd_fall_ps = 232.638
typ cload=1p: kit_slew_rise_ps = 258.609
typ cload=1p: kit_slew_fall_ps = 195.878
typ cload=1p: kit_energy_per_edge_pj = 0.788191
typ cload=1p: cm_tpd_rise_ps = 1312
typ cload=1p: cm_tpd_fall_ps = 1477.8
typ cload=1p: cm_slew_rise_ps = 825.098
typ cload=1p: cm_slew_fall_ps = 534.726
typ cload=1p: cm_energy_per_edge_pj = 0.980878
typ cload=2p: bi_tpd_rise_ps = 11029.4
typ cload=2p: bi_tpd_fall_ps = 15118.6
typ cload=2p: bi_slew_rise_ps = 30784.8
typ cload=2p: bi_slew_fall_ps = 45051.7
typ cload=2p: bi_energy_per_edge_pj = 1.47243
typ cload=2p: kit_tpd_rise_ps = 429.676
typ cload=2p: kit_tpd_fall_ps = 369.813
typ cload=2p: kit_slew_rise_ps = 508.336
typ cload=2p: kit_slew_fall_ps = 381.238
typ cload=2p: kit_energy_per_edge_pj = 1.50878
typ cload=2p: cm_tpd_rise_ps = 1870.07
typ cload=2p: cm_tpd_fall_ps = 1791.25
typ cload=2p: cm_slew_rise_ps = 1521.52
typ cload=2p: cm_slew_fall_ps = 879.252
typ cload=2p: cm_energy_per_edge_pj = 1.70757
```
