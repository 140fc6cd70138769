# Run u5c-tail-b

Single changes to the deck of run u5c-tail-a (benches/study/bibuf_tail.sp,
commit 8dc40c2; code of 607dbfb; the same build/extracted/), corner typ,
ngspice-45, one thread a run, at most two at once; 2026-12-23.  Each change
is run at two steps or more and set against the same steps of run
u5c-tail-a.

## Q2's qco

    python -m jetclock study bibuf_tail --corner typ --set step=S --set qco_x=Q

qco_x = Q sets the qco of Q2's VBIC card (npn13G2_NX_vbic in the kit's
sg13g2_hbt_mod.lib, 1e-18 C at Nx = 1) to Q times the card's, by `altermod`
before the transient (in a trial beforehand, `showmod` read back the value
set).  qco is the epi charge of VBIC's quasi-saturation: the card's
base-collector charges hold qco·Kbci (intrinsic, Qbc) and qco·Kbcx
(extrinsic, alone in Qbcx).

| step | qco_x = 1 (u5c-tail-a) | qco_x = 0 | qco_x = 10 |
|---|---|---|---|
| 23.4564 ps | 365.95 ps | 365.73 ps | |
| 17.481 ps | 365.73 ps | 365.44 ps | |
| 7.44 ps | 365.92 ps | 365.29 ps | 371.20 ps |
| 5.86185 ps | 366.06 ps | 365.28 ps | |
| 1.86 ps | 367.68 ps | 365.26 ps | 383.20 ps |
| 0.465 ps | 374.51 ps | 366.07 ps | 403.31 ps |
| 0.116 ps | 389.39 ps | 366.10 ps | |

With qco = 0 the fall slew lies between 365.26 and 366.10 ps at every step
(0.23 %), and 0.465 and 0.116 ps agree to 0.03 ps.  Ten times the card's
qco makes the growth larger (371.2 to 403.3 ps from 7.44 to 0.465 ps,
against 365.9 to 374.5).  As printed (fall slew, X and b2 at 18.55 ns, Q2's
cbcx there; the runs' other figures are not copied here):

```
bibuf_tail typ step=23.4564p qco_x=0: fall_slew_ps = 365.73
bibuf_tail typ step=23.4564p qco_x=0: v_at_18p55_mv = 206.28
bibuf_tail typ step=23.4564p qco_x=0: b2_at_18p55_mv = 997.652
bibuf_tail typ step=23.4564p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=17.481p qco_x=0: fall_slew_ps = 365.44
bibuf_tail typ step=17.481p qco_x=0: v_at_18p55_mv = 205.534
bibuf_tail typ step=17.481p qco_x=0: b2_at_18p55_mv = 997.505
bibuf_tail typ step=17.481p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=7.44p qco_x=0: fall_slew_ps = 365.29
bibuf_tail typ step=7.44p qco_x=0: v_at_18p55_mv = 204.556
bibuf_tail typ step=7.44p qco_x=0: b2_at_18p55_mv = 997.284
bibuf_tail typ step=7.44p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=5.86185p qco_x=0: fall_slew_ps = 365.28
bibuf_tail typ step=5.86185p qco_x=0: v_at_18p55_mv = 204.461
bibuf_tail typ step=5.86185p qco_x=0: b2_at_18p55_mv = 997.261
bibuf_tail typ step=5.86185p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=1.86p qco_x=0: fall_slew_ps = 365.26
bibuf_tail typ step=1.86p qco_x=0: v_at_18p55_mv = 204.436
bibuf_tail typ step=1.86p qco_x=0: b2_at_18p55_mv = 997.258
bibuf_tail typ step=1.86p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=0.465p qco_x=0: fall_slew_ps = 366.07
bibuf_tail typ step=0.465p qco_x=0: v_at_18p55_mv = 205.187
bibuf_tail typ step=0.465p qco_x=0: b2_at_18p55_mv = 996.833
bibuf_tail typ step=0.465p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=0.116p qco_x=0: fall_slew_ps = 366.1
bibuf_tail typ step=0.116p qco_x=0: v_at_18p55_mv = 205.215
bibuf_tail typ step=0.116p qco_x=0: b2_at_18p55_mv = 996.822
bibuf_tail typ step=0.116p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ step=7.44p qco_x=10: fall_slew_ps = 371.2
bibuf_tail typ step=7.44p qco_x=10: v_at_18p55_mv = 212.857
bibuf_tail typ step=7.44p qco_x=10: b2_at_18p55_mv = 976.133
bibuf_tail typ step=7.44p qco_x=10: q2_cbcx_at_18p55_af = 392.727
bibuf_tail typ step=1.86p qco_x=10: fall_slew_ps = 383.2
bibuf_tail typ step=1.86p qco_x=10: v_at_18p55_mv = 225.97
bibuf_tail typ step=1.86p qco_x=10: b2_at_18p55_mv = 952.371
bibuf_tail typ step=1.86p qco_x=10: q2_cbcx_at_18p55_af = 117.523
bibuf_tail typ step=0.465p qco_x=10: fall_slew_ps = 403.31
bibuf_tail typ step=0.465p qco_x=10: v_at_18p55_mv = 242.469
bibuf_tail typ step=0.465p qco_x=10: b2_at_18p55_mv = 935.379
bibuf_tail typ step=0.465p qco_x=10: q2_cbcx_at_18p55_af = 30.7791
```

## Schematic

    python -m jetclock study bibuf_tail --corner typ --set sch=1 --set step=S [--set qco_x=0]

sch = 1 runs the devices of netlists/jc_bibuf_x4.cdl (copied into the deck
as sch_bibuf_x4, pre_layout 0) without any extracted wiring.  Its fall is
earlier (643 against 787 ps) and its tail lower at 18.55 ns; the growth with
the step stays:

| step | kit's card | qco_x = 0 |
|---|---|---|
| 7.44 ps | 358.01 ps | |
| 1.86 ps | 359.75 ps | 357.41 ps |
| 0.465 ps | 366.30 ps | 357.78 ps |
| 0.116 ps | 380.95 ps | |

```
bibuf_tail typ sch=1 step=7.44p: fall_slew_ps = 358.01
bibuf_tail typ sch=1 step=7.44p: v_at_18p55_mv = 101.471
bibuf_tail typ sch=1 step=7.44p: b2_at_18p55_mv = 958.344
bibuf_tail typ sch=1 step=7.44p: q2_cbcx_at_18p55_af = 109.754
bibuf_tail typ sch=1 step=1.86p: fall_slew_ps = 359.75
bibuf_tail typ sch=1 step=1.86p: v_at_18p55_mv = 106.772
bibuf_tail typ sch=1 step=1.86p: b2_at_18p55_mv = 940.587
bibuf_tail typ sch=1 step=1.86p: q2_cbcx_at_18p55_af = 65.8065
bibuf_tail typ sch=1 step=0.465p: fall_slew_ps = 366.3
bibuf_tail typ sch=1 step=0.465p: v_at_18p55_mv = 122.984
bibuf_tail typ sch=1 step=0.465p: b2_at_18p55_mv = 908.435
bibuf_tail typ sch=1 step=0.465p: q2_cbcx_at_18p55_af = 19.1923
bibuf_tail typ sch=1 step=0.116p: fall_slew_ps = 380.95
bibuf_tail typ sch=1 step=0.116p: v_at_18p55_mv = 143.99
bibuf_tail typ sch=1 step=0.116p: b2_at_18p55_mv = 889.735
bibuf_tail typ sch=1 step=0.116p: q2_cbcx_at_18p55_af = 5.14596
bibuf_tail typ sch=1 step=1.86p qco_x=0: fall_slew_ps = 357.41
bibuf_tail typ sch=1 step=1.86p qco_x=0: v_at_18p55_mv = 99.6199
bibuf_tail typ sch=1 step=1.86p qco_x=0: b2_at_18p55_mv = 964.612
bibuf_tail typ sch=1 step=1.86p qco_x=0: q2_cbcx_at_18p55_af = 0
bibuf_tail typ sch=1 step=0.465p qco_x=0: fall_slew_ps = 357.78
bibuf_tail typ sch=1 step=0.465p qco_x=0: v_at_18p55_mv = 99.9075
bibuf_tail typ sch=1 step=0.465p qco_x=0: b2_at_18p55_mv = 964.418
bibuf_tail typ sch=1 step=0.465p qco_x=0: q2_cbcx_at_18p55_af = 0
```

## Options, parameters and wiring, one at a time

The run.sp that `study` wrote for a step (build/study/bibuf_tail/typ_stepS/,
steps 1.86p and 0.465p unless said) with one control line added after
`set num_threads=1`, run by `ngspice -b` beside the same .spiceinit.  For
"Cw deleted" the line is a comment and the `.include` of the extracted cell
names a copy of build/extracted/jc_bibuf_x4.spice without its 48 Cw lines
(`sed '/^Cw/d'`).

| change | 1.86 ps | 0.465 ps |
|---|---|---|
| none (u5c-tail-a) | 367.68 ps | 374.51 ps |
| `option abstol=1e-14` | 367.68 | 374.51 |
| `option chgtol=1e-16` | 367.68 | 374.51 |
| `option reltol=1e-4` | 367.66 | 374.03 |
| `option maxord=6` | 367.68 | 374.51 |
| `option maxord=1` (gear, order 1) | 367.85 | 371.99 |
| `option method=trap xmu=0.2` | 367.87 | 373.31 |
| `option method=trap` | 368.44 | 377.00 |
| `altermod xdut.xq2:npn13g2_nx_vbic rth=0` (no self-heating) | 367.91 | 374.77 |
| `altermod xdut.xq2:npn13g2_nx_vbic cjcp=0` (substrate junction) | 367.58 | 374.41 |
| `alter @c.xdut.xq2.csub[capacitance] = 1e-21` (s1's Csub) | 367.66 | 374.53 |
| `altermod xdut.xq2:npn13g2_nx_vbic tr=0` | 349.99 | 363.25 |
| Cw deleted | 360.17 | 366.62 |

Cw deleted at 7.44 and 0.116 ps: 358.42 and 381.45 ps.  None of these removes
the growth from 1.86 to 0.465 ps (tr = 0 moves the figure and the growth
with it).  At 0.465 ps the excess over the qco_x = 0 run at the same step
(366.07 ps) orders as the companion conductance of a charge, ag0·C, under
each method (ag0 in imr/ngspice's nicomcof.c: 1/h for gear of order 1,
1/(h(1 − xmu)) for trap, so 1.25/h at xmu 0.2 and 2/h at the default 0.5;
1.5/h for gear of order 2 at a steady step): 5.9, 7.2, 8.4 and 10.9 ps.  The
qco_x = 0 run is gear of order 2 only, so the other three excesses also hold
their methods' own integration error.  One line a run below, as the wrapper
printed it: the change, then the deck's figures.

```
abstol 0.465p [option abstol=1e-14]: fall_slew_ps = 374.51 v_at_18p55_mv = 216.652 tran_points = 75208
abstol 1.86p [option abstol=1e-14]: fall_slew_ps = 367.68 v_at_18p55_mv = 208.007 tran_points = 18827
chgtol 0.465p [option chgtol=1e-16]: fall_slew_ps = 374.51 v_at_18p55_mv = 216.654 tran_points = 75241
chgtol 1.86p [option chgtol=1e-16]: fall_slew_ps = 367.68 v_at_18p55_mv = 208.064 tran_points = 18919
cjcp0 0.465p [altermod xdut.xq2:npn13g2_nx_vbic cjcp=0]: fall_slew_ps = 374.41 v_at_18p55_mv = 216.478 tran_points = 75208
cjcp0 1.86p [altermod xdut.xq2:npn13g2_nx_vbic cjcp=0]: fall_slew_ps = 367.58 v_at_18p55_mv = 207.815 tran_points = 18827
csub 0.465p [alter @c.xdut.xq2.csub[capacitance] = 1e-21]: fall_slew_ps = 374.53 v_at_18p55_mv = 216.679 tran_points = 75208
csub 1.86p [alter @c.xdut.xq2.csub[capacitance] = 1e-21]: fall_slew_ps = 367.66 v_at_18p55_mv = 207.986 tran_points = 18827
maxord1 0.465p [option maxord=1]: fall_slew_ps = 371.99 v_at_18p55_mv = 213.221 tran_points = 75217
maxord1 1.86p [option maxord=1]: fall_slew_ps = 367.85 v_at_18p55_mv = 206.619 tran_points = 19051
maxord6 0.465p [option maxord=6]: fall_slew_ps = 374.51 v_at_18p55_mv = 216.652 tran_points = 75208
maxord6 1.86p [option maxord=6]: fall_slew_ps = 367.68 v_at_18p55_mv = 208.007 tran_points = 18827
nocw 0.116p [* extracted Cw lines deleted]: fall_slew_ps = 381.45 v_at_18p55_mv = 139.082 tran_points = 301417
nocw 0.465p [* extracted Cw lines deleted]: fall_slew_ps = 366.62 v_at_18p55_mv = 117.705 tran_points = 75208
nocw 1.86p [* extracted Cw lines deleted]: fall_slew_ps = 360.17 v_at_18p55_mv = 101.19 tran_points = 18827
nocw 7.44p [* extracted Cw lines deleted]: fall_slew_ps = 358.42 v_at_18p55_mv = 95.6923 tran_points = 4759
reltol 0.465p [option reltol=1e-4]: fall_slew_ps = 374.03 v_at_18p55_mv = 216.434 tran_points = 75221
reltol 1.86p [option reltol=1e-4]: fall_slew_ps = 367.66 v_at_18p55_mv = 208.032 tran_points = 18867
rth0 0.465p [altermod xdut.xq2:npn13g2_nx_vbic rth=0]: fall_slew_ps = 374.77 v_at_18p55_mv = 216.835 tran_points = 75208
rth0 1.86p [altermod xdut.xq2:npn13g2_nx_vbic rth=0]: fall_slew_ps = 367.91 v_at_18p55_mv = 208.261 tran_points = 18827
tr0 0.465p [altermod xdut.xq2:npn13g2_nx_vbic tr=0]: fall_slew_ps = 363.25 v_at_18p55_mv = 207.962 tran_points = 75208
tr0 1.86p [altermod xdut.xq2:npn13g2_nx_vbic tr=0]: fall_slew_ps = 349.99 v_at_18p55_mv = 192.05 tran_points = 18827
trap 0.465p [option method=trap]: fall_slew_ps = 377 v_at_18p55_mv = 219.438 tran_points = 75207
trap 1.86p [option method=trap]: fall_slew_ps = 368.44 v_at_18p55_mv = 209.151 tran_points = 18821
trapxmu 0.465p [option method=trap xmu=0.2]: fall_slew_ps = 373.31 v_at_18p55_mv = 215.012 tran_points = 75207
trapxmu 1.86p [option method=trap xmu=0.2]: fall_slew_ps = 367.87 v_at_18p55_mv = 207.243 tran_points = 18823
```

## MM8's share

The run.sp of step 7.44p with `@n.xdut.x17.nsg13_hv_nmos[ids]`,
`@n.xdut.x32.nsg13_hv_nmos[ids]` (MM8's two fingers in the extraction) and
Q2's internal collector added to its `save` line and read at 18.55 ns by
`meas ... find ... at=$&tat`: 13.93 and 13.94 µA, 27.9 µA together against
Q2's 1995 µA and the cell's 2028 µA; Q2's internal collector (collCI) at
74.9 mV against X's 205.5 mV.

```
m17                 =  1.393498e-05
m32                 =  1.394331e-05
vci                 =  7.489549e-02
fall_slew_ps = 365.92
```
