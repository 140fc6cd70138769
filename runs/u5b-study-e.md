# Run u5b-study-e

`python -m jetclock study bibuf_kick --corner C --temp -40 --temp 125 --vdd
1.32 --set slew=S` for C in typ, slow, fast and S in 18.6p, 2.5074n (the
slow Liberty's least and greatest input slew); the extracted jc_bibuf_x4 of
`make cells JOBS=2` unloaded (0.1 fF), at 1.32 V; code of commit e40a551,
the deck of commit 02265af, 2026-12-23, one ngspice thread a run.
doc/supply.md, section 6, tabulates the figures.

With a 2 ps step and maximum step the deck stopped at typ and slow, −40 °C,
2.5074 ns ("Timestep too small" in npn13G2's VBIC instance 0.8 ns after X
falls); with 1 ps and with 5 ps the typ point ran and read the same excursions
to within 0.05 mV.  The deck takes 5 ps, the step of benches/vce.sp.  As
printed:

```
bibuf_kick fast -40 C 1.32 V slew=18.6p: tpd_fall_ps = 309.413
bibuf_kick fast -40 C 1.32 V slew=18.6p: tpd_rise_ps = 101.505
bibuf_kick fast -40 C 1.32 V slew=18.6p: x_highest_v = 1.35879
bibuf_kick fast -40 C 1.32 V slew=18.6p: x_lowest_v = -0.155538
bibuf_kick fast -40 C 1.32 V slew=18.6p: x_over_vdd_mv = 38.786
bibuf_kick fast -40 C 1.32 V slew=2.5074n: tpd_fall_ps = 1059.31
bibuf_kick fast -40 C 1.32 V slew=2.5074n: tpd_rise_ps = 580.865
bibuf_kick fast -40 C 1.32 V slew=2.5074n: x_highest_v = 1.33033
bibuf_kick fast -40 C 1.32 V slew=2.5074n: x_lowest_v = -0.0164847
bibuf_kick fast -40 C 1.32 V slew=2.5074n: x_over_vdd_mv = 10.334
bibuf_kick fast 125 C 1.32 V slew=18.6p: tpd_fall_ps = 371.729
bibuf_kick fast 125 C 1.32 V slew=18.6p: tpd_rise_ps = 138.869
bibuf_kick fast 125 C 1.32 V slew=18.6p: x_highest_v = 1.35722
bibuf_kick fast 125 C 1.32 V slew=18.6p: x_lowest_v = -0.134181
bibuf_kick fast 125 C 1.32 V slew=18.6p: x_over_vdd_mv = 37.224
bibuf_kick fast 125 C 1.32 V slew=2.5074n: tpd_fall_ps = 858.105
bibuf_kick fast 125 C 1.32 V slew=2.5074n: tpd_rise_ps = 562.396
bibuf_kick fast 125 C 1.32 V slew=2.5074n: x_highest_v = 1.32934
bibuf_kick fast 125 C 1.32 V slew=2.5074n: x_lowest_v = -0.0126285
bibuf_kick fast 125 C 1.32 V slew=2.5074n: x_over_vdd_mv = 9.338
bibuf_kick slow -40 C 1.32 V slew=18.6p: tpd_fall_ps = 501.551
bibuf_kick slow -40 C 1.32 V slew=18.6p: tpd_rise_ps = 149.796
bibuf_kick slow -40 C 1.32 V slew=18.6p: x_highest_v = 1.37337
bibuf_kick slow -40 C 1.32 V slew=18.6p: x_lowest_v = -0.12504
bibuf_kick slow -40 C 1.32 V slew=18.6p: x_over_vdd_mv = 53.369
bibuf_kick slow -40 C 1.32 V slew=2.5074n: tpd_fall_ps = 1658.45
bibuf_kick slow -40 C 1.32 V slew=2.5074n: tpd_rise_ps = 1070.13
bibuf_kick slow -40 C 1.32 V slew=2.5074n: x_highest_v = 1.33868
bibuf_kick slow -40 C 1.32 V slew=2.5074n: x_lowest_v = -0.0217355
bibuf_kick slow -40 C 1.32 V slew=2.5074n: x_over_vdd_mv = 18.685
bibuf_kick slow 125 C 1.32 V slew=18.6p: tpd_fall_ps = 556.444
bibuf_kick slow 125 C 1.32 V slew=18.6p: tpd_rise_ps = 198.656
bibuf_kick slow 125 C 1.32 V slew=18.6p: x_highest_v = 1.36909
bibuf_kick slow 125 C 1.32 V slew=18.6p: x_lowest_v = -0.112954
bibuf_kick slow 125 C 1.32 V slew=18.6p: x_over_vdd_mv = 49.086
bibuf_kick slow 125 C 1.32 V slew=2.5074n: tpd_fall_ps = 1338.6
bibuf_kick slow 125 C 1.32 V slew=2.5074n: tpd_rise_ps = 1005.12
bibuf_kick slow 125 C 1.32 V slew=2.5074n: x_highest_v = 1.33397
bibuf_kick slow 125 C 1.32 V slew=2.5074n: x_lowest_v = -0.0188122
bibuf_kick slow 125 C 1.32 V slew=2.5074n: x_over_vdd_mv = 13.971
bibuf_kick typ -40 C 1.32 V slew=18.6p: tpd_fall_ps = 389.986
bibuf_kick typ -40 C 1.32 V slew=18.6p: tpd_rise_ps = 121.942
bibuf_kick typ -40 C 1.32 V slew=18.6p: x_highest_v = 1.36356
bibuf_kick typ -40 C 1.32 V slew=18.6p: x_lowest_v = -0.139401
bibuf_kick typ -40 C 1.32 V slew=18.6p: x_over_vdd_mv = 43.563
bibuf_kick typ -40 C 1.32 V slew=2.5074n: tpd_fall_ps = 1343.24
bibuf_kick typ -40 C 1.32 V slew=2.5074n: tpd_rise_ps = 821.689
bibuf_kick typ -40 C 1.32 V slew=2.5074n: x_highest_v = 1.33303
bibuf_kick typ -40 C 1.32 V slew=2.5074n: x_lowest_v = -0.0186992
bibuf_kick typ -40 C 1.32 V slew=2.5074n: x_over_vdd_mv = 13.03
bibuf_kick typ 125 C 1.32 V slew=18.6p: tpd_fall_ps = 452.061
bibuf_kick typ 125 C 1.32 V slew=18.6p: tpd_rise_ps = 164.911
bibuf_kick typ 125 C 1.32 V slew=18.6p: x_highest_v = 1.36177
bibuf_kick typ 125 C 1.32 V slew=18.6p: x_lowest_v = -0.123494
bibuf_kick typ 125 C 1.32 V slew=18.6p: x_over_vdd_mv = 41.775
bibuf_kick typ 125 C 1.32 V slew=2.5074n: tpd_fall_ps = 1068.71
bibuf_kick typ 125 C 1.32 V slew=2.5074n: tpd_rise_ps = 772.759
bibuf_kick typ 125 C 1.32 V slew=2.5074n: x_highest_v = 1.33105
bibuf_kick typ 125 C 1.32 V slew=2.5074n: x_lowest_v = -0.0158589
bibuf_kick typ 125 C 1.32 V slew=2.5074n: x_over_vdd_mv = 11.045
```
