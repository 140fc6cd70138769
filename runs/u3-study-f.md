# Run u3-study-f

`python -m jetclock study bibuf_temp --corner C --temp T` for C in slow, typ,
fast and T in -40, 25, 125, and `--corner typ --vdd V` for V in 1.0 to 1.4 V
at 25 C: the extracted jc_bibuf_x4 (build/extracted, `signoff extract`, wells
on the rails) into 50 fF, 100 ps input slew.  Code of commit 86abe45, the deck
as committed with this report, 2026-12-22, one
ngspice run each.  doc/supply.md, section 7, tabulates them.  As printed:

```
bibuf_temp fast -40 C: bibuf_fall_ps = 571.159
bibuf_temp fast -40 C: bibuf_rise_ps = 548.569
bibuf_temp fast -40 C: voh_frac = 1
bibuf_temp fast -40 C: vol_frac = 1.05221e-06
bibuf_temp fast 125 C: bibuf_fall_ps = 649.231
bibuf_temp fast 125 C: bibuf_rise_ps = 490.255
bibuf_temp fast 125 C: voh_frac = 0.999999
bibuf_temp fast 125 C: vol_frac = 4.94102e-06
bibuf_temp fast 25 C: bibuf_fall_ps = 608.294
bibuf_temp fast 25 C: bibuf_rise_ps = 562.264
bibuf_temp fast 25 C: voh_frac = 1
bibuf_temp fast 25 C: vol_frac = 1.82283e-06
bibuf_temp slow -40 C: bibuf_fall_ps = 2038.94
bibuf_temp slow -40 C: bibuf_rise_ps = 2046.08
bibuf_temp slow -40 C: voh_frac = 0.999997
bibuf_temp slow -40 C: vol_frac = 3.32396e-06
bibuf_temp slow 125 C: bibuf_fall_ps = 1671.74
bibuf_temp slow 125 C: bibuf_rise_ps = 1553.73
bibuf_temp slow 125 C: voh_frac = 0.999978
bibuf_temp slow 125 C: vol_frac = 1.05804e-05
bibuf_temp slow 25 C: bibuf_fall_ps = 1890.09
bibuf_temp slow 25 C: bibuf_rise_ps = 1923.56
bibuf_temp slow 25 C: voh_frac = 0.99999
bibuf_temp slow 25 C: vol_frac = 5.72872e-06
bibuf_temp typ -40 C: bibuf_fall_ps = 960.844
bibuf_temp typ -40 C: bibuf_rise_ps = 929.344
bibuf_temp typ -40 C: voh_frac = 1
bibuf_temp typ -40 C: vol_frac = 1.63476e-06
bibuf_temp typ 1 V: bibuf_fall_ps = 1802.74
bibuf_temp typ 1 V: bibuf_rise_ps = 1892.49
bibuf_temp typ 1 V: voh_frac = 0.999992
bibuf_temp typ 1 V: vol_frac = 6.23023e-06
bibuf_temp typ 1.1 V: bibuf_fall_ps = 1280.29
bibuf_temp typ 1.1 V: bibuf_rise_ps = 1283.96
bibuf_temp typ 1.1 V: voh_frac = 0.999999
bibuf_temp typ 1.1 V: vol_frac = 4.00722e-06
bibuf_temp typ 1.2 V: bibuf_fall_ps = 977.514
bibuf_temp typ 1.2 V: bibuf_rise_ps = 937.086
bibuf_temp typ 1.2 V: voh_frac = 1
bibuf_temp typ 1.2 V: vol_frac = 2.86327e-06
bibuf_temp typ 1.3 V: bibuf_fall_ps = 784.966
bibuf_temp typ 1.3 V: bibuf_rise_ps = 716.159
bibuf_temp typ 1.3 V: voh_frac = 1
bibuf_temp typ 1.3 V: vol_frac = 2.17828e-06
bibuf_temp typ 1.4 V: bibuf_fall_ps = 654.022
bibuf_temp typ 1.4 V: bibuf_rise_ps = 560.92
bibuf_temp typ 1.4 V: voh_frac = 1
bibuf_temp typ 1.4 V: vol_frac = 1.72856e-06
bibuf_temp typ 125 C: bibuf_fall_ps = 977.06
bibuf_temp typ 125 C: bibuf_rise_ps = 809.996
bibuf_temp typ 125 C: voh_frac = 0.999998
bibuf_temp typ 125 C: vol_frac = 6.10357e-06
bibuf_temp typ 25 C: bibuf_fall_ps = 977.514
bibuf_temp typ 25 C: bibuf_rise_ps = 937.086
bibuf_temp typ 25 C: voh_frac = 1
bibuf_temp typ 25 C: vol_frac = 2.86327e-06
```
