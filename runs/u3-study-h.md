# Run u3-study-h

`python -m jetclock study bcd5_literal --corner C --set cload=50f --set tedge=167p`
for C in typ, slow, fast: the literal BCD-5 (schematic, Nx = 4) at the load
and input edge of run u3-study-f (50 fF; a 167 ps ramp is 100 ps 20–80 %),
for doc/supply.md, section 7.  Code of commit 86abe45, 2026-12-22, one
ngspice run each.  As printed:

```
bcd5_literal fast cload=50f tedge=167p: tpd_fall_ps = 1081.04
bcd5_literal fast cload=50f tedge=167p: tpd_rise_ps = 334.437
bcd5_literal fast cload=50f tedge=167p: vb2_max_v = 0.465712
bcd5_literal fast cload=50f tedge=167p: voh_v = 1.3162
bcd5_literal fast cload=50f tedge=167p: vol_v = 7.52364e-05
bcd5_literal slow cload=50f tedge=167p: tpd_fall_ps = 2627.65
bcd5_literal slow cload=50f tedge=167p: tpd_rise_ps = 7108.53
bcd5_literal slow cload=50f tedge=167p: vb2_max_v = 0.210883
bcd5_literal slow cload=50f tedge=167p: voh_v = 0.641236
bcd5_literal slow cload=50f tedge=167p: vol_v = 0.0042013
bcd5_literal typ cload=50f tedge=167p: tpd_fall_ps = 1466.97
bcd5_literal typ cload=50f tedge=167p: tpd_rise_ps = 1596.07
bcd5_literal typ cload=50f tedge=167p: vb2_max_v = 0.332203
bcd5_literal typ cload=50f tedge=167p: voh_v = 1.16058
bcd5_literal typ cload=50f tedge=167p: vol_v = 0.000135157
```
