# Run u5b-study-a

`python -m jetclock study side_by_side --corner typ --set cload=1p --set
ncol1=N` for N from 2 to 16: the CMOS buffer's 27 gate columns split N in the
first stage and 27 − N in the second, into 1 pF, each run alone at one
ngspice thread; code and deck of commit e40a551, 2026-12-23;
build/extracted/ from `make cells JOBS=2` at commit 72fb014's cells,
build/extracted/sg13g2_buf_16.spice from `signoff extract
signoff/jetclock.toml sg13g2_buf_16`.  The least delay, the greater of rise
and fall, is at N = 12 (1012.86 ps): the deck's default, and doc/study.md's
CMOS buffer.  The CMOS buffer's figures only (cm); bi and kit printed the
same in every run to within 0.02 ps and 0.02 fF.  As printed:

```
side_by_side typ cload=1p ncol1=2: cm_cin_fall_ff = 25.2362
side_by_side typ cload=1p ncol1=2: cm_cin_rise_ff = 26.5463
side_by_side typ cload=1p ncol1=2: cm_energy_per_edge_pj = 1.08349
side_by_side typ cload=1p ncol1=2: cm_slew_fall_ps = 655.708
side_by_side typ cload=1p ncol1=2: cm_slew_rise_ps = 721.978
side_by_side typ cload=1p ncol1=2: cm_tpd_fall_ps = 2384.63
side_by_side typ cload=1p ncol1=2: cm_tpd_rise_ps = 1953.64
side_by_side typ cload=1p ncol1=3: cm_cin_fall_ff = 39.1691
side_by_side typ cload=1p ncol1=3: cm_cin_rise_ff = 40.0129
side_by_side typ cload=1p ncol1=3: cm_energy_per_edge_pj = 1.08237
side_by_side typ cload=1p ncol1=3: cm_slew_fall_ps = 553.236
side_by_side typ cload=1p ncol1=3: cm_slew_rise_ps = 661.324
side_by_side typ cload=1p ncol1=3: cm_tpd_fall_ps = 1749.02
side_by_side typ cload=1p ncol1=3: cm_tpd_rise_ps = 1585.54
side_by_side typ cload=1p ncol1=4: cm_cin_fall_ff = 53.1995
side_by_side typ cload=1p ncol1=4: cm_cin_rise_ff = 53.5248
side_by_side typ cload=1p ncol1=4: cm_energy_per_edge_pj = 1.07916
side_by_side typ cload=1p ncol1=4: cm_slew_fall_ps = 507.353
side_by_side typ cload=1p ncol1=4: cm_slew_rise_ps = 636.436
side_by_side typ cload=1p ncol1=4: cm_tpd_fall_ps = 1427.61
side_by_side typ cload=1p ncol1=4: cm_tpd_rise_ps = 1389.52
side_by_side typ cload=1p ncol1=5: cm_cin_fall_ff = 67.0106
side_by_side typ cload=1p ncol1=5: cm_cin_rise_ff = 67.0373
side_by_side typ cload=1p ncol1=5: cm_energy_per_edge_pj = 1.07429
side_by_side typ cload=1p ncol1=5: cm_slew_fall_ps = 485.039
side_by_side typ cload=1p ncol1=5: cm_slew_rise_ps = 626.832
side_by_side typ cload=1p ncol1=5: cm_tpd_fall_ps = 1238.06
side_by_side typ cload=1p ncol1=5: cm_tpd_rise_ps = 1268.23
side_by_side typ cload=1p ncol1=6: cm_cin_fall_ff = 80.5773
side_by_side typ cload=1p ncol1=6: cm_cin_rise_ff = 80.5228
side_by_side typ cload=1p ncol1=6: cm_energy_per_edge_pj = 1.06813
side_by_side typ cload=1p ncol1=6: cm_slew_fall_ps = 475.255
side_by_side typ cload=1p ncol1=6: cm_slew_rise_ps = 626.021
side_by_side typ cload=1p ncol1=6: cm_tpd_fall_ps = 1117.35
side_by_side typ cload=1p ncol1=6: cm_tpd_rise_ps = 1186.06
side_by_side typ cload=1p ncol1=7: cm_cin_fall_ff = 94.0742
side_by_side typ cload=1p ncol1=7: cm_cin_rise_ff = 93.9742
side_by_side typ cload=1p ncol1=7: cm_energy_per_edge_pj = 1.06095
side_by_side typ cload=1p ncol1=7: cm_slew_fall_ps = 473.432
side_by_side typ cload=1p ncol1=7: cm_slew_rise_ps = 631.457
side_by_side typ cload=1p ncol1=7: cm_tpd_fall_ps = 1037.88
side_by_side typ cload=1p ncol1=7: cm_tpd_rise_ps = 1127.27
side_by_side typ cload=1p ncol1=8: cm_cin_fall_ff = 107.521
side_by_side typ cload=1p ncol1=8: cm_cin_rise_ff = 107.404
side_by_side typ cload=1p ncol1=8: cm_energy_per_edge_pj = 1.05292
side_by_side typ cload=1p ncol1=8: cm_slew_fall_ps = 477.526
side_by_side typ cload=1p ncol1=8: cm_slew_rise_ps = 642.153
side_by_side typ cload=1p ncol1=8: cm_tpd_fall_ps = 985.656
side_by_side typ cload=1p ncol1=8: cm_tpd_rise_ps = 1084.12
side_by_side typ cload=1p ncol1=9: cm_cin_fall_ff = 120.964
side_by_side typ cload=1p ncol1=9: cm_cin_rise_ff = 120.827
side_by_side typ cload=1p ncol1=9: cm_energy_per_edge_pj = 1.04421
side_by_side typ cload=1p ncol1=9: cm_slew_fall_ps = 486.563
side_by_side typ cload=1p ncol1=9: cm_slew_rise_ps = 657.83
side_by_side typ cload=1p ncol1=9: cm_tpd_fall_ps = 952.866
side_by_side typ cload=1p ncol1=9: cm_tpd_rise_ps = 1052.67
side_by_side typ cload=1p ncol1=10: cm_cin_fall_ff = 134.386
side_by_side typ cload=1p ncol1=10: cm_cin_rise_ff = 134.233
side_by_side typ cload=1p ncol1=10: cm_energy_per_edge_pj = 1.03493
side_by_side typ cload=1p ncol1=10: cm_slew_fall_ps = 500.159
side_by_side typ cload=1p ncol1=10: cm_slew_rise_ps = 678.656
side_by_side typ cload=1p ncol1=10: cm_tpd_fall_ps = 934.856
side_by_side typ cload=1p ncol1=10: cm_tpd_rise_ps = 1031.33
side_by_side typ cload=1p ncol1=11: cm_cin_fall_ff = 147.812
side_by_side typ cload=1p ncol1=11: cm_cin_rise_ff = 147.632
side_by_side typ cload=1p ncol1=11: cm_energy_per_edge_pj = 1.02522
side_by_side typ cload=1p ncol1=11: cm_slew_fall_ps = 518.261
side_by_side typ cload=1p ncol1=11: cm_slew_rise_ps = 704.943
side_by_side typ cload=1p ncol1=11: cm_tpd_fall_ps = 928.704
side_by_side typ cload=1p ncol1=11: cm_tpd_rise_ps = 1018.16
side_by_side typ cload=1p ncol1=12: cm_cin_fall_ff = 161.242
side_by_side typ cload=1p ncol1=12: cm_cin_rise_ff = 161.032
side_by_side typ cload=1p ncol1=12: cm_energy_per_edge_pj = 1.01517
side_by_side typ cload=1p ncol1=12: cm_slew_fall_ps = 541.062
side_by_side typ cload=1p ncol1=12: cm_slew_rise_ps = 737.319
side_by_side typ cload=1p ncol1=12: cm_tpd_fall_ps = 932.554
side_by_side typ cload=1p ncol1=12: cm_tpd_rise_ps = 1012.86
side_by_side typ cload=1p ncol1=13: cm_cin_fall_ff = 174.641
side_by_side typ cload=1p ncol1=13: cm_cin_rise_ff = 174.431
side_by_side typ cload=1p ncol1=13: cm_energy_per_edge_pj = 1.00485
side_by_side typ cload=1p ncol1=13: cm_slew_fall_ps = 568.977
side_by_side typ cload=1p ncol1=13: cm_slew_rise_ps = 776.634
side_by_side typ cload=1p ncol1=13: cm_tpd_fall_ps = 945.274
side_by_side typ cload=1p ncol1=13: cm_tpd_rise_ps = 1015.7
side_by_side typ cload=1p ncol1=14: cm_cin_fall_ff = 188.034
side_by_side typ cload=1p ncol1=14: cm_cin_rise_ff = 187.843
side_by_side typ cload=1p ncol1=14: cm_energy_per_edge_pj = 0.994355
side_by_side typ cload=1p ncol1=14: cm_slew_fall_ps = 602.645
side_by_side typ cload=1p ncol1=14: cm_slew_rise_ps = 824.04
side_by_side typ cload=1p ncol1=14: cm_tpd_fall_ps = 966.293
side_by_side typ cload=1p ncol1=14: cm_tpd_rise_ps = 1027.33
side_by_side typ cload=1p ncol1=15: cm_cin_fall_ff = 201.446
side_by_side typ cload=1p ncol1=15: cm_cin_rise_ff = 201.249
side_by_side typ cload=1p ncol1=15: cm_energy_per_edge_pj = 0.98377
side_by_side typ cload=1p ncol1=15: cm_slew_fall_ps = 643.051
side_by_side typ cload=1p ncol1=15: cm_slew_rise_ps = 881.115
side_by_side typ cload=1p ncol1=15: cm_tpd_fall_ps = 995.56
side_by_side typ cload=1p ncol1=15: cm_tpd_rise_ps = 1048.92
side_by_side typ cload=1p ncol1=16: cm_cin_fall_ff = 214.799
side_by_side typ cload=1p ncol1=16: cm_cin_rise_ff = 214.642
side_by_side typ cload=1p ncol1=16: cm_energy_per_edge_pj = 0.973185
side_by_side typ cload=1p ncol1=16: cm_slew_fall_ps = 691.634
side_by_side typ cload=1p ncol1=16: cm_slew_rise_ps = 950.046
side_by_side typ cload=1p ncol1=16: cm_tpd_fall_ps = 1033.56
side_by_side typ cload=1p ncol1=16: cm_tpd_rise_ps = 1082.16
```
