# Run u5b-study-f

Second simulations of figures of runs u5b-study-b and u5b-study-e, on the
same build/extracted/ (`make cells JOBS=2`, commit 72fb014's cells); code of
commit e40a551, decks of e3613a4 (bibuf_cin.sp) and of the tree (drive.sp,
vce.sp), 2026-12-23; signoff's long lines are wrapped here at 100 columns.

## Commands

    python -m jetclock study bibuf_cin --corner typ --set prel=P     # P: 0, 1
    signoff sim signoff/jetclock.toml drive --corner typ
    signoff sim signoff/jetclock.toml vce --corner C                 # C: slow, fast

## Input capacitance

benches/study/bibuf_cin.sp drives the extracted cell and the devices of
netlists/jc_bibuf_x4.cdl as side_by_side.sp does, into 1 pF.  With the
drawn overlaps (prel = 0) the schematic takes 45.4 fF; the extraction adds
A's wiring: 1.36 fF to VDD and 2.20 fF to VSS, and 0.38, 0.14 and 1.03 fF
to an, an2 and gp, which swing against A and count twice: 3.56 + 2 × 1.55 =
6.66 fF, and 45.41 + 6.66 = 52.07 fF against the 52.08 fF read.  With a
schematic's overlaps (prel = 1) it takes 60.2 fF, doc/pullup.md's figure for
binmos_md1 (run u5a-pullup-f).  The kit's sg13g2_buf_16 read 17.70 fF by the
same charge in run u5b-study-b; its typ Liberty (the kit's
sg13g2_stdcell_typ_1p20V_25C) states 17.34 fF rising and 16.76 fF falling.

```
bibuf_cin typ prel=0: bi_cin_rise_ff = 52.0842
bibuf_cin typ prel=0: bi_cin_fall_ff = 51.9613
bibuf_cin typ prel=0: sch_cin_rise_ff = 45.4115
bibuf_cin typ prel=0: sch_cin_fall_ff = 45.3996
bibuf_cin typ prel=1: bi_cin_rise_ff = 52.0992
bibuf_cin typ prel=1: bi_cin_fall_ff = 52.0513
bibuf_cin typ prel=1: sch_cin_rise_ff = 60.1542
bibuf_cin typ prel=1: sch_cin_fall_ff = 60.176
```

## 1 pF delays

benches/drive.sp at typ, its own input (96.6 ps against side_by_side.sp's
100 ps): 666.1 ps rising and 715.2 ps falling, against 668.0 and 716.9 ps in
run u5b-study-b.

```
drive typ: tpd_rise_s=6.6612e-10, tpd_fall_s=7.1521e-10, slew_05p_rise_s=3.6415e-10,
    slew_05p_fall_s=1.2654e-10, slew_clk4_rise_s=9.4281e-11, slew_clk4_fall_s=4.8747e-11,
    tpd_rise_ns=0.66612, tpd_fall_ns=0.71521, slew_05p_ns=0.36415, slew_clk4_ps=94.281
```

## X's excursions

benches/vce.sp (generated from the old cell's liberty/jc_slow.lib; its
unloaded points, hi_ and lo_ of jc_bibuf_x4_1 at 18.6 ps and _4 at
2.5074 ns, do not depend on the Liberty's loads) against run u5b-study-e:

| corner | T | slew | vce.sp highest, lowest | u5b-study-e highest, lowest |
|---|---|---|---|---|
| slow | −40 °C | 18.6 ps | 1.3734, −0.12579 V | 1.37337, −0.12504 V |
| slow | −40 °C | 2507 ps | 1.3387, −0.021778 V | 1.33868, −0.0217355 V |
| slow | 125 °C | 18.6 ps | 1.3692, −0.11371 V | 1.36909, −0.112954 V |
| slow | 125 °C | 2507 ps | 1.334, −0.018831 V | 1.33397, −0.0188122 V |
| fast | −40 °C | 18.6 ps | 1.3589, −0.15652 V | 1.35879, −0.155538 V |
| fast | −40 °C | 2507 ps | 1.3303, −0.016521 V | 1.33033, −0.0164847 V |
| fast | 125 °C | 18.6 ps | 1.3574, −0.13522 V | 1.35722, −0.134181 V |
| fast | 125 °C | 2507 ps | 1.3294, −0.012642 V | 1.32934, −0.0126285 V |

The vce row misses on the redrawn cell: vce.sp takes VDD − X's lowest as
Q1's Vce for every cell (jetclock/benches.py, vce_deck), and the redrawn
jc_bibuf_x4 has no Q1.  Its 1.4458 V (slow) and 1.4765 V (fast) are
1.32 V plus X's undershoot, which no npn13G2 of the cell sees between
collector and emitter; Q2's Vce, X's highest, is 1.3734 V at worst.  (Since
fixed: the generator reads each npn13G2 at its own pins, design review
U5b-3; run u5b-signoff-a reads 1.37344 V.)

```
vce slow temp=-40 vdd=1.32: hi_jc_bibuf_x4_1=1.3734, lo_jc_bibuf_x4_1=-0.12579,
    hi_jc_bibuf_x4_2=1.3733, lo_jc_bibuf_x4_2=-0.12446, hi_jc_bibuf_x4_3=1.3649,
    lo_jc_bibuf_x4_3=-0.072836, hi_jc_bibuf_x4_4=1.3387, lo_jc_bibuf_x4_4=-0.021778,
    hi_jc_bibuf_x4_5=1.3387, lo_jc_bibuf_x4_5=-0.02171, hi_jc_bibuf_x4_6=1.3373,
    lo_jc_bibuf_x4_6=-0.01828, hi_jc_dlat_x1_1=1.3589, lo_jc_dlat_x1_1=-0.026799,
    hi_jc_dlat_x1_2=1.3588, lo_jc_dlat_x1_2=-0.026712, hi_jc_dlat_x1_3=1.3538,
    lo_jc_dlat_x1_3=-0.022476, hi_jc_dlat_x1_4=1.3592, lo_jc_dlat_x1_4=-0.026586,
    hi_jc_dlat_x1_5=1.3591, lo_jc_dlat_x1_5=-0.026499, hi_jc_dlat_x1_6=1.354,
    lo_jc_dlat_x1_6=-0.022204, vce_max_v=1.4458
vce slow temp=125 vdd=1.32: hi_jc_bibuf_x4_1=1.3692, lo_jc_bibuf_x4_1=-0.11371,
    hi_jc_bibuf_x4_2=1.3691, lo_jc_bibuf_x4_2=-0.11233, hi_jc_bibuf_x4_3=1.3628,
    lo_jc_bibuf_x4_3=-0.060391, hi_jc_bibuf_x4_4=1.334, lo_jc_bibuf_x4_4=-0.018831,
    hi_jc_bibuf_x4_5=1.334, lo_jc_bibuf_x4_5=-0.018783, hi_jc_bibuf_x4_6=1.3331,
    lo_jc_bibuf_x4_6=-0.015633, hi_jc_dlat_x1_1=1.3438, lo_jc_dlat_x1_1=-0.028397,
    hi_jc_dlat_x1_2=1.3438, lo_jc_dlat_x1_2=-0.02829, hi_jc_dlat_x1_3=1.3419,
    lo_jc_dlat_x1_3=-0.022232, hi_jc_dlat_x1_4=1.3436, lo_jc_dlat_x1_4=-0.025876,
    hi_jc_dlat_x1_5=1.3435, lo_jc_dlat_x1_5=-0.025776, hi_jc_dlat_x1_6=1.3417,
    lo_jc_dlat_x1_6=-0.020276, vce_max_v=1.4337
vce fast temp=-40 vdd=1.32: hi_jc_bibuf_x4_1=1.3589, lo_jc_bibuf_x4_1=-0.15652,
    hi_jc_bibuf_x4_2=1.3589, lo_jc_bibuf_x4_2=-0.15468, hi_jc_bibuf_x4_3=1.3553,
    lo_jc_bibuf_x4_3=-0.084705, hi_jc_bibuf_x4_4=1.3303, lo_jc_bibuf_x4_4=-0.016521,
    hi_jc_bibuf_x4_5=1.3303, lo_jc_bibuf_x4_5=-0.016479, hi_jc_bibuf_x4_6=1.3298,
    lo_jc_bibuf_x4_6=-0.014245, hi_jc_dlat_x1_1=1.3476, lo_jc_dlat_x1_1=-0.031547,
    hi_jc_dlat_x1_2=1.3475, lo_jc_dlat_x1_2=-0.031423, hi_jc_dlat_x1_3=1.3455,
    lo_jc_dlat_x1_3=-0.025392, hi_jc_dlat_x1_4=1.3386, lo_jc_dlat_x1_4=-0.015651,
    hi_jc_dlat_x1_5=1.3386, lo_jc_dlat_x1_5=-0.015613, hi_jc_dlat_x1_6=1.3374,
    lo_jc_dlat_x1_6=-0.013504, vce_max_v=1.4765
vce fast temp=125 vdd=1.32: hi_jc_bibuf_x4_1=1.3574, lo_jc_bibuf_x4_1=-0.13522,
    hi_jc_bibuf_x4_2=1.3574, lo_jc_bibuf_x4_2=-0.13332, hi_jc_bibuf_x4_3=1.3545,
    lo_jc_bibuf_x4_3=-0.068006, hi_jc_bibuf_x4_4=1.3294, lo_jc_bibuf_x4_4=-0.012642,
    hi_jc_bibuf_x4_5=1.3294, lo_jc_bibuf_x4_5=-0.012612, hi_jc_bibuf_x4_6=1.3288,
    lo_jc_bibuf_x4_6=-0.010698, hi_jc_dlat_x1_1=1.339, lo_jc_dlat_x1_1=-0.026776,
    hi_jc_dlat_x1_2=1.339, lo_jc_dlat_x1_2=-0.026664, hi_jc_dlat_x1_3=1.3378,
    lo_jc_dlat_x1_3=-0.020462, hi_jc_dlat_x1_4=1.3338, lo_jc_dlat_x1_4=-0.0097993,
    hi_jc_dlat_x1_5=1.3338, lo_jc_dlat_x1_5=-0.0097801, hi_jc_dlat_x1_6=1.3331,
    lo_jc_dlat_x1_6=-0.0084634, vce_max_v=1.4552
row vce_max, missed: 1.44579 V (at most 1.4) at slow temp=-40 vdd=1.32; 2 values from 1.4337 to
    1.4458, 2 outside
row vce_max, missed: 1.47652 V (at most 1.4) at fast temp=-40 vdd=1.32; 2 values from 1.4552 to
    1.4765, 2 outside
```
