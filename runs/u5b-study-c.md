# Run u5b-study-c

`python -m jetclock study side_by_side --corner typ --set cload=L --set
ncol1=4` for L in 0.1p, 0.2p, 0.5p, 1p, 2p: the CMOS buffer's 27 gate
columns split 4 + 23, the split of run u3-study-g, whose input capacitance
(53.5 fF) is nearly jc_bibuf_x4's (52.1 fF); code and deck of commit
e40a551, 2026-12-23, one ngspice thread a run; build/extracted/ from `make cells JOBS=2` (commit 72fb014's cells,
`signoff extract`), build/extracted/sg13g2_buf_16.spice from `signoff extract
signoff/jetclock.toml sg13g2_buf_16`.  The CMOS buffer's
figures only (cm); bi and kit printed those of run u5b-study-b to within
0.02 ps.  As printed:

```
side_by_side typ cload=0.1p ncol1=4: cm_cin_fall_ff = 53.6325
side_by_side typ cload=0.1p ncol1=4: cm_cin_rise_ff = 53.7535
side_by_side typ cload=0.1p ncol1=4: cm_energy_per_edge_pj = 0.408625
side_by_side typ cload=0.1p ncol1=4: cm_slew_fall_ps = 227.393
side_by_side typ cload=0.1p ncol1=4: cm_slew_rise_ps = 225.104
side_by_side typ cload=0.1p ncol1=4: cm_tpd_fall_ps = 1062.73
side_by_side typ cload=0.1p ncol1=4: cm_tpd_rise_ps = 926.4
side_by_side typ cload=0.2p ncol1=4: cm_cin_fall_ff = 53.6003
side_by_side typ cload=0.2p ncol1=4: cm_cin_rise_ff = 53.7352
side_by_side typ cload=0.2p ncol1=4: cm_energy_per_edge_pj = 0.484345
side_by_side typ cload=0.2p ncol1=4: cm_slew_fall_ps = 262.703
side_by_side typ cload=0.2p ncol1=4: cm_slew_rise_ps = 280.182
side_by_side typ cload=0.2p ncol1=4: cm_tpd_fall_ps = 1122.03
side_by_side typ cload=0.2p ncol1=4: cm_tpd_rise_ps = 999.219
side_by_side typ cload=0.5p ncol1=4: cm_cin_fall_ff = 53.509
side_by_side typ cload=0.5p ncol1=4: cm_cin_rise_ff = 53.6731
side_by_side typ cload=0.5p ncol1=4: cm_energy_per_edge_pj = 0.709175
side_by_side typ cload=0.5p ncol1=4: cm_slew_fall_ps = 357.553
side_by_side typ cload=0.5p ncol1=4: cm_slew_rise_ps = 422.628
side_by_side typ cload=0.5p ncol1=4: cm_tpd_fall_ps = 1255.8
side_by_side typ cload=0.5p ncol1=4: cm_tpd_rise_ps = 1167.75
side_by_side typ cload=1p ncol1=4: cm_cin_fall_ff = 53.1995
side_by_side typ cload=1p ncol1=4: cm_cin_rise_ff = 53.5248
side_by_side typ cload=1p ncol1=4: cm_energy_per_edge_pj = 1.07916
side_by_side typ cload=1p ncol1=4: cm_slew_fall_ps = 507.353
side_by_side typ cload=1p ncol1=4: cm_slew_rise_ps = 636.436
side_by_side typ cload=1p ncol1=4: cm_tpd_fall_ps = 1427.61
side_by_side typ cload=1p ncol1=4: cm_tpd_rise_ps = 1389.52
side_by_side typ cload=2p ncol1=4: cm_cin_fall_ff = 53.1595
side_by_side typ cload=2p ncol1=4: cm_cin_rise_ff = 53.6312
side_by_side typ cload=2p ncol1=4: cm_energy_per_edge_pj = 1.80978
side_by_side typ cload=2p ncol1=4: cm_slew_fall_ps = 806.812
side_by_side typ cload=2p ncol1=4: cm_slew_rise_ps = 1047.33
side_by_side typ cload=2p ncol1=4: cm_tpd_fall_ps = 1715.16
side_by_side typ cload=2p ncol1=4: cm_tpd_rise_ps = 1766.48
```
