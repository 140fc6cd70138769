# Run u3-study-e

`python -m jetclock study bcd5_kick --corner C [--temp T --vdd 1.32] --set wpi2=P --set wni2=N [--set cload=50f]`
for C in typ, slow, fast; T in -40, 125; (P, N) in (4u, 2u), (1u, 0.5u),
(0.5u, 0.3u); unloaded (0.1 fF) at 1.32 V, and with 50 fF at the corner's
own supply and temperature; input slew 18.6 ps.  Code of commit ae0f9a2,
the deck as committed with this report, 2026-12-22, one ngspice run each.  doc/supply.md, section 6, tabulates them.  As printed:

```
bcd5_kick fast -40 C 1.32 V wpi2=0.5u wni2=0.3u: q1_vce_v = 1.35385
bcd5_kick fast -40 C 1.32 V wpi2=0.5u wni2=0.3u: q2_vce_v = 1.35637
bcd5_kick fast -40 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_fall_ps = 508.98
bcd5_kick fast -40 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_rise_ps = 416.822
bcd5_kick fast -40 C 1.32 V wpi2=1u wni2=0.5u: q1_vce_v = 1.37602
bcd5_kick fast -40 C 1.32 V wpi2=1u wni2=0.5u: q2_vce_v = 1.38674
bcd5_kick fast -40 C 1.32 V wpi2=1u wni2=0.5u: tpd_fall_ps = 490.497
bcd5_kick fast -40 C 1.32 V wpi2=1u wni2=0.5u: tpd_rise_ps = 335.298
bcd5_kick fast -40 C 1.32 V wpi2=4u wni2=2u: q1_vce_v = 1.54441
bcd5_kick fast -40 C 1.32 V wpi2=4u wni2=2u: q2_vce_v = 1.44969
bcd5_kick fast -40 C 1.32 V wpi2=4u wni2=2u: tpd_fall_ps = 247.359
bcd5_kick fast -40 C 1.32 V wpi2=4u wni2=2u: tpd_rise_ps = 210.077
bcd5_kick fast 125 C 1.32 V wpi2=0.5u wni2=0.3u: q1_vce_v = 1.35416
bcd5_kick fast 125 C 1.32 V wpi2=0.5u wni2=0.3u: q2_vce_v = 1.34922
bcd5_kick fast 125 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_fall_ps = 597.257
bcd5_kick fast 125 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_rise_ps = 439.781
bcd5_kick fast 125 C 1.32 V wpi2=1u wni2=0.5u: q1_vce_v = 1.37093
bcd5_kick fast 125 C 1.32 V wpi2=1u wni2=0.5u: q2_vce_v = 1.37187
bcd5_kick fast 125 C 1.32 V wpi2=1u wni2=0.5u: tpd_fall_ps = 575.427
bcd5_kick fast 125 C 1.32 V wpi2=1u wni2=0.5u: tpd_rise_ps = 404.697
bcd5_kick fast 125 C 1.32 V wpi2=4u wni2=2u: q1_vce_v = 1.47888
bcd5_kick fast 125 C 1.32 V wpi2=4u wni2=2u: q2_vce_v = 1.43685
bcd5_kick fast 125 C 1.32 V wpi2=4u wni2=2u: tpd_fall_ps = 303.833
bcd5_kick fast 125 C 1.32 V wpi2=4u wni2=2u: tpd_rise_ps = 284.878
bcd5_kick slow -40 C 1.32 V wpi2=0.5u wni2=0.3u: q1_vce_v = 1.35251
bcd5_kick slow -40 C 1.32 V wpi2=0.5u wni2=0.3u: q2_vce_v = 1.36076
bcd5_kick slow -40 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_fall_ps = 819.119
bcd5_kick slow -40 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_rise_ps = 661.63
bcd5_kick slow -40 C 1.32 V wpi2=1u wni2=0.5u: q1_vce_v = 1.37778
bcd5_kick slow -40 C 1.32 V wpi2=1u wni2=0.5u: q2_vce_v = 1.39885
bcd5_kick slow -40 C 1.32 V wpi2=1u wni2=0.5u: tpd_fall_ps = 795.651
bcd5_kick slow -40 C 1.32 V wpi2=1u wni2=0.5u: tpd_rise_ps = 513.222
bcd5_kick slow -40 C 1.32 V wpi2=4u wni2=2u: q1_vce_v = 1.53698
bcd5_kick slow -40 C 1.32 V wpi2=4u wni2=2u: q2_vce_v = 1.45785
bcd5_kick slow -40 C 1.32 V wpi2=4u wni2=2u: tpd_fall_ps = 387.333
bcd5_kick slow -40 C 1.32 V wpi2=4u wni2=2u: tpd_rise_ps = 322.178
bcd5_kick slow 125 C 1.32 V wpi2=0.5u wni2=0.3u: q1_vce_v = 1.35314
bcd5_kick slow 125 C 1.32 V wpi2=0.5u wni2=0.3u: q2_vce_v = 1.35006
bcd5_kick slow 125 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_fall_ps = 887.141
bcd5_kick slow 125 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_rise_ps = 607.785
bcd5_kick slow 125 C 1.32 V wpi2=1u wni2=0.5u: q1_vce_v = 1.37141
bcd5_kick slow 125 C 1.32 V wpi2=1u wni2=0.5u: q2_vce_v = 1.37703
bcd5_kick slow 125 C 1.32 V wpi2=1u wni2=0.5u: tpd_fall_ps = 857.274
bcd5_kick slow 125 C 1.32 V wpi2=1u wni2=0.5u: tpd_rise_ps = 580.922
bcd5_kick slow 125 C 1.32 V wpi2=4u wni2=2u: q1_vce_v = 1.48234
bcd5_kick slow 125 C 1.32 V wpi2=4u wni2=2u: q2_vce_v = 1.44368
bcd5_kick slow 125 C 1.32 V wpi2=4u wni2=2u: tpd_fall_ps = 439.296
bcd5_kick slow 125 C 1.32 V wpi2=4u wni2=2u: tpd_rise_ps = 410.763
bcd5_kick slow wpi2=0.5u wni2=0.3u cload=50f: q1_vce_v = 1.0967
bcd5_kick slow wpi2=0.5u wni2=0.3u cload=50f: q2_vce_v = 1.10214
bcd5_kick slow wpi2=0.5u wni2=0.3u cload=50f: tpd_fall_ps = 1827.61
bcd5_kick slow wpi2=0.5u wni2=0.3u cload=50f: tpd_rise_ps = 2097.2
bcd5_kick slow wpi2=1u wni2=0.5u cload=50f: q1_vce_v = 1.10826
bcd5_kick slow wpi2=1u wni2=0.5u cload=50f: q2_vce_v = 1.11718
bcd5_kick slow wpi2=1u wni2=0.5u cload=50f: tpd_fall_ps = 1795.54
bcd5_kick slow wpi2=1u wni2=0.5u cload=50f: tpd_rise_ps = 1667.89
bcd5_kick slow wpi2=4u wni2=2u cload=50f: q1_vce_v = 1.1294
bcd5_kick slow wpi2=4u wni2=2u cload=50f: q2_vce_v = 1.11971
bcd5_kick slow wpi2=4u wni2=2u cload=50f: tpd_fall_ps = 1213.27
bcd5_kick slow wpi2=4u wni2=2u cload=50f: tpd_rise_ps = 1560.34
bcd5_kick typ -40 C 1.32 V wpi2=0.5u wni2=0.3u: q1_vce_v = 1.35384
bcd5_kick typ -40 C 1.32 V wpi2=0.5u wni2=0.3u: q2_vce_v = 1.35895
bcd5_kick typ -40 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_fall_ps = 639.258
bcd5_kick typ -40 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_rise_ps = 514.962
bcd5_kick typ -40 C 1.32 V wpi2=1u wni2=0.5u: q1_vce_v = 1.377
bcd5_kick typ -40 C 1.32 V wpi2=1u wni2=0.5u: q2_vce_v = 1.39324
bcd5_kick typ -40 C 1.32 V wpi2=1u wni2=0.5u: tpd_fall_ps = 618.425
bcd5_kick typ -40 C 1.32 V wpi2=1u wni2=0.5u: tpd_rise_ps = 409.159
bcd5_kick typ -40 C 1.32 V wpi2=4u wni2=2u: q1_vce_v = 1.54373
bcd5_kick typ -40 C 1.32 V wpi2=4u wni2=2u: q2_vce_v = 1.45594
bcd5_kick typ -40 C 1.32 V wpi2=4u wni2=2u: tpd_fall_ps = 306.851
bcd5_kick typ -40 C 1.32 V wpi2=4u wni2=2u: tpd_rise_ps = 257.385
bcd5_kick typ 125 C 1.32 V wpi2=0.5u wni2=0.3u: q1_vce_v = 1.35355
bcd5_kick typ 125 C 1.32 V wpi2=0.5u wni2=0.3u: q2_vce_v = 1.34937
bcd5_kick typ 125 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_fall_ps = 723.872
bcd5_kick typ 125 C 1.32 V wpi2=0.5u wni2=0.3u: tpd_rise_ps = 510.074
bcd5_kick typ 125 C 1.32 V wpi2=1u wni2=0.5u: q1_vce_v = 1.37114
bcd5_kick typ 125 C 1.32 V wpi2=1u wni2=0.5u: q2_vce_v = 1.37412
bcd5_kick typ 125 C 1.32 V wpi2=1u wni2=0.5u: tpd_fall_ps = 699.28
bcd5_kick typ 125 C 1.32 V wpi2=1u wni2=0.5u: tpd_rise_ps = 479.909
bcd5_kick typ 125 C 1.32 V wpi2=4u wni2=2u: q1_vce_v = 1.48206
bcd5_kick typ 125 C 1.32 V wpi2=4u wni2=2u: q2_vce_v = 1.44014
bcd5_kick typ 125 C 1.32 V wpi2=4u wni2=2u: tpd_fall_ps = 363.299
bcd5_kick typ 125 C 1.32 V wpi2=4u wni2=2u: tpd_rise_ps = 339.473
bcd5_kick typ wpi2=0.5u wni2=0.3u cload=50f: q1_vce_v = 1.21987
bcd5_kick typ wpi2=0.5u wni2=0.3u cload=50f: q2_vce_v = 1.22136
bcd5_kick typ wpi2=0.5u wni2=0.3u cload=50f: tpd_fall_ps = 896.94
bcd5_kick typ wpi2=0.5u wni2=0.3u cload=50f: tpd_rise_ps = 965.996
bcd5_kick typ wpi2=1u wni2=0.5u cload=50f: q1_vce_v = 1.2298
bcd5_kick typ wpi2=1u wni2=0.5u cload=50f: q2_vce_v = 1.23524
bcd5_kick typ wpi2=1u wni2=0.5u cload=50f: tpd_fall_ps = 876.559
bcd5_kick typ wpi2=1u wni2=0.5u cload=50f: tpd_rise_ps = 780.726
bcd5_kick typ wpi2=4u wni2=2u cload=50f: q1_vce_v = 1.25681
bcd5_kick typ wpi2=4u wni2=2u cload=50f: q2_vce_v = 1.24764
bcd5_kick typ wpi2=4u wni2=2u cload=50f: tpd_fall_ps = 679.989
bcd5_kick typ wpi2=4u wni2=2u cload=50f: tpd_rise_ps = 693.323
```
