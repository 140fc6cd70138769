# Run u3-study-g

`python -m jetclock study side_by_side --corner typ --set cload=L` for L in
0.1p, 0.2p, 0.5p, 1p, 2p; code of commit 86abe45, the deck as committed with
this report (the CMOS buffer resized to jc_bibuf_x4's 54 sites in the 26-track
row), 2026-12-22; build/extracted/jc_bibuf_x4.spice from `make all` (`signoff
extract`), build/extracted/sg13g2_buf_16.spice from `signoff extract
signoff/jetclock.toml sg13g2_buf_16`.  doc/study.md tabulates the figures
(bi: jc_bibuf_x4, kit: sg13g2_buf_16, cm: the CMOS schematic).  As printed:

```
side_by_side typ cload=0.1p: bi_energy_per_edge_pj = 0.149077
side_by_side typ cload=0.1p: bi_slew_fall_ps = 56.0021
side_by_side typ cload=0.1p: bi_slew_rise_ps = 1337.67
side_by_side typ cload=0.1p: bi_tpd_fall_ps = 988.738
side_by_side typ cload=0.1p: bi_tpd_rise_ps = 1089.45
side_by_side typ cload=0.1p: cm_energy_per_edge_pj = 0.367905
side_by_side typ cload=0.1p: cm_slew_fall_ps = 206.356
side_by_side typ cload=0.1p: cm_slew_rise_ps = 210.992
side_by_side typ cload=0.1p: cm_tpd_fall_ps = 977.424
side_by_side typ cload=0.1p: cm_tpd_rise_ps = 843.729
side_by_side typ cload=0.1p: kit_energy_per_edge_pj = 0.13576
side_by_side typ cload=0.1p: kit_slew_fall_ps = 32.4564
side_by_side typ cload=0.1p: kit_slew_rise_ps = 35.6996
side_by_side typ cload=0.1p: kit_tpd_fall_ps = 105.714
side_by_side typ cload=0.1p: kit_tpd_rise_ps = 101.066
side_by_side typ cload=0.2p: bi_energy_per_edge_pj = 0.222417
side_by_side typ cload=0.2p: bi_slew_fall_ps = 71.8611
side_by_side typ cload=0.2p: bi_slew_rise_ps = 2175.93
side_by_side typ cload=0.2p: bi_tpd_fall_ps = 1008.08
side_by_side typ cload=0.2p: bi_tpd_rise_ps = 1365.2
side_by_side typ cload=0.2p: cm_energy_per_edge_pj = 0.444153
side_by_side typ cload=0.2p: cm_slew_fall_ps = 244.987
side_by_side typ cload=0.2p: cm_slew_rise_ps = 269.18
side_by_side typ cload=0.2p: cm_tpd_fall_ps = 1037.72
side_by_side typ cload=0.2p: cm_tpd_rise_ps = 917.153
side_by_side typ cload=0.2p: kit_energy_per_edge_pj = 0.209406
side_by_side typ cload=0.2p: kit_slew_fall_ps = 49.7781
side_by_side typ cload=0.2p: kit_slew_rise_ps = 59.5562
side_by_side typ cload=0.2p: kit_tpd_fall_ps = 121.215
side_by_side typ cload=0.2p: kit_tpd_rise_ps = 118.904
side_by_side typ cload=0.5p: bi_energy_per_edge_pj = 0.44099
side_by_side typ cload=0.5p: bi_slew_fall_ps = 121.037
side_by_side typ cload=0.5p: bi_slew_rise_ps = 4739.15
side_by_side typ cload=0.5p: bi_tpd_fall_ps = 1052.38
side_by_side typ cload=0.5p: bi_tpd_rise_ps = 2195.54
side_by_side typ cload=0.5p: cm_energy_per_edge_pj = 0.669558
side_by_side typ cload=0.5p: cm_slew_fall_ps = 350.93
side_by_side typ cload=0.5p: cm_slew_rise_ps = 423.105
side_by_side typ cload=0.5p: cm_tpd_fall_ps = 1174.93
side_by_side typ cload=0.5p: cm_tpd_rise_ps = 1088.95
side_by_side typ cload=0.5p: kit_energy_per_edge_pj = 0.427368
side_by_side typ cload=0.5p: kit_slew_fall_ps = 103.701
side_by_side typ cload=0.5p: kit_slew_rise_ps = 133.848
side_by_side typ cload=0.5p: kit_tpd_fall_ps = 163.648
side_by_side typ cload=0.5p: kit_tpd_rise_ps = 171.108
side_by_side typ cload=1p: bi_energy_per_edge_pj = 0.804088
side_by_side typ cload=1p: bi_slew_fall_ps = 203.954
side_by_side typ cload=1p: bi_slew_rise_ps = 9084.9
side_by_side typ cload=1p: bi_tpd_fall_ps = 1113.53
side_by_side typ cload=1p: bi_tpd_rise_ps = 3640
side_by_side typ cload=1p: cm_energy_per_edge_pj = 1.03903
side_by_side typ cload=1p: cm_slew_fall_ps = 521.544
side_by_side typ cload=1p: cm_slew_rise_ps = 662.148
side_by_side typ cload=1p: cm_tpd_fall_ps = 1355.32
side_by_side typ cload=1p: cm_tpd_rise_ps = 1321.17
side_by_side typ cload=1p: kit_energy_per_edge_pj = 0.78838
side_by_side typ cload=1p: kit_slew_fall_ps = 195.894
side_by_side typ cload=1p: kit_slew_rise_ps = 258.618
side_by_side typ cload=1p: kit_tpd_fall_ps = 232.582
side_by_side typ cload=1p: kit_tpd_rise_ps = 257.418
side_by_side typ cload=2p: bi_energy_per_edge_pj = 1.52882
side_by_side typ cload=2p: bi_slew_fall_ps = 369.689
side_by_side typ cload=2p: bi_slew_rise_ps = 17858
side_by_side typ cload=2p: bi_tpd_fall_ps = 1225.33
side_by_side typ cload=2p: bi_tpd_rise_ps = 6603.12
side_by_side typ cload=2p: cm_energy_per_edge_pj = 1.76794
side_by_side typ cload=2p: cm_slew_fall_ps = 867.623
side_by_side typ cload=2p: cm_slew_rise_ps = 1134.47
side_by_side typ cload=2p: cm_tpd_fall_ps = 1666.88
side_by_side typ cload=2p: cm_tpd_rise_ps = 1730.7
side_by_side typ cload=2p: kit_energy_per_edge_pj = 1.50897
side_by_side typ cload=2p: kit_slew_fall_ps = 381.25
side_by_side typ cload=2p: kit_slew_rise_ps = 508.346
side_by_side typ cload=2p: kit_tpd_fall_ps = 369.757
side_by_side typ cload=2p: kit_tpd_rise_ps = 429.599
```
