# Run u5c-tail-a

`python -m jetclock study bibuf_tail --corner typ --set step=S` for S in
23.4564p, 17.481p, 7.44p, 5.86185p, 1.86p, 0.465p and 0.116p; deck
benches/study/bibuf_tail.sp of commit 8dc40c2, code of 607dbfb; corner typ
(tt, 1.2 V, 25 °C, res, cap and hbt typ; the header of
jetclock/char/spice.py, `.option method=gear trtol=0.15`); ngspice-45, one
thread a run, at most two runs at once; 2026-12-23.  build/extracted/ copied
from build/extracted/ (`make cells`) (jc_bibuf_x4.spice sha256 b6e2c30b…3270).

The deck is the characteriser's point of jc_bibuf_x4 at the fastest input
and the rated load: A a straight ramp of 18.6 ps (20–80 %, 31 ps full),
rising at 0.02 ns and falling at 17.491 ns, 2.03 pF on X, stop 34.962 ns,
`tran S 34.962n 0 S`.  The fall is the second edge.

Two steps tie the deck to the characteriser's figures at this point:

- 23.4564 ps is the step printed for jc_bibuf_x4.A.X.s0l6 in
  build/converge/typ/coarse/char.log (`jetclock converge`, the
  characteriser's own session, 26e2990's rule): 365.948 ps fall transition
  and 789.189 ps cell fall there, the figure of liberty/jc_typ.lib on main
  (6ac227a).  The deck prints 365.95 and
  789.189 ps.  5.86185 ps is that of the step check
  (build/converge/typ/fine/char.log: 366.058 and 787.178 ps); the deck
  prints 366.06 and 787.178 ps.
- 17.481 ps is a 2000th of the stop time, the earlier rule (deck.py of
  8349a54); liberty/jc_typ.lib at 607dbfb states 0.365729 ns, the deck
  365.73 ps.

At 7.44, 1.86, 0.465 and 0.116 ps the fall slew is 365.92, 367.68, 374.51
and 389.39 ps; X at 18.55 ns is 208.007 mV at 1.86 ps and 216.652 mV at
0.465 ps.

| step | fall slew | 80 % crossing | 20 % crossing | X at 18.55 ns | b2 at 18.55 ns | Q2's cbcx there |
|---|---|---|---|---|---|---|
| 23.4564 ps | 365.95 ps | 18.1518 ns | 18.5177 ns | 206.6 mV | 996.8 mV | 83.0 aF |
| 17.481 ps | 365.73 ps | 18.1512 ns | 18.5169 ns | 205.9 mV | 996.4 mV | 82.6 aF |
| 7.44 ps | 365.92 ps | 18.1502 ns | 18.5161 ns | 205.5 mV | 994.7 mV | 79.0 aF |
| 5.86185 ps | 366.06 ps | 18.1501 ns | 18.5162 ns | 205.6 mV | 994.0 mV | 77.2 aF |
| 1.86 ps | 367.68 ps | 18.1501 ns | 18.5178 ns | 208.0 mV | 987.5 mV | 61.3 aF |
| 0.465 ps | 374.51 ps | 18.1500 ns | 18.5245 ns | 216.7 mV | 968.3 mV | 27.8 aF |
| 0.116 ps | 389.39 ps | 18.1500 ns | 18.5394 ns | 231.4 mV | 945.9 mV | 7.5 aF |

The 80 % crossing stays within 1.8 ps; the 20 % crossing moves 21.7 ps later
from 23.4564 to 0.116 ps, 23.3 ps from 7.44 ps.  At 18.55 ns Q2 is
saturated: its emitter is on VSS, so Vce is X's 0.21 to 0.23 V, and its base
b2 stands 0.71 to 0.79 V above its collector.  Q2 carries the fall there:
its emitter current (@q[ie], the static branches) is 98.1 to 98.4 % of the
cell's VSS current.  Its extrinsic base-collector capacitance, the card's
qco charge alone, falls from 83 to 7.5 aF as the step shrinks, with b2.

```
bibuf_tail typ step=23.4564p: fall_slew_ps = 365.95
bibuf_tail typ step=23.4564p: tpd_fall_ps = 789.189
bibuf_tail typ step=23.4564p: v_at_18p55_mv = 206.596
bibuf_tail typ step=23.4564p: b2_at_18p55_mv = 996.821
bibuf_tail typ step=23.4564p: q2_ie_at_18p55_ua = 2019.81
bibuf_tail typ step=23.4564p: vss_at_18p55_ua = 2052.43
bibuf_tail typ step=23.4564p: q2_cbcx_at_18p55_af = 82.9767
bibuf_tail typ step=23.4564p: tran_points = 1580
bibuf_tail typ step=17.481p: fall_slew_ps = 365.73
bibuf_tail typ step=17.481p: tpd_fall_ps = 788.516
bibuf_tail typ step=17.481p: v_at_18p55_mv = 205.948
bibuf_tail typ step=17.481p: b2_at_18p55_mv = 996.399
bibuf_tail typ step=17.481p: q2_ie_at_18p55_ua = 2012.09
bibuf_tail typ step=17.481p: vss_at_18p55_ua = 2044.69
bibuf_tail typ step=17.481p: q2_cbcx_at_18p55_af = 82.5816
bibuf_tail typ step=17.481p: tran_points = 2081
bibuf_tail typ step=7.44p: fall_slew_ps = 365.92
bibuf_tail typ step=7.44p: tpd_fall_ps = 787.315
bibuf_tail typ step=7.44p: v_at_18p55_mv = 205.489
bibuf_tail typ step=7.44p: b2_at_18p55_mv = 994.717
bibuf_tail typ step=7.44p: q2_ie_at_18p55_ua = 1995.4
bibuf_tail typ step=7.44p: vss_at_18p55_ua = 2027.85
bibuf_tail typ step=7.44p: q2_cbcx_at_18p55_af = 79.0172
bibuf_tail typ step=7.44p: tran_points = 4756
bibuf_tail typ step=5.86185p: fall_slew_ps = 366.06
bibuf_tail typ step=5.86185p: tpd_fall_ps = 787.178
bibuf_tail typ step=5.86185p: v_at_18p55_mv = 205.635
bibuf_tail typ step=5.86185p: b2_at_18p55_mv = 994.018
bibuf_tail typ step=5.86185p: q2_ie_at_18p55_ua = 1990.76
bibuf_tail typ step=5.86185p: vss_at_18p55_ua = 2023.14
bibuf_tail typ step=5.86185p: q2_cbcx_at_18p55_af = 77.235
bibuf_tail typ step=5.86185p: tran_points = 6019
bibuf_tail typ step=1.86p: fall_slew_ps = 367.68
bibuf_tail typ step=1.86p: tpd_fall_ps = 787.143
bibuf_tail typ step=1.86p: v_at_18p55_mv = 208.007
bibuf_tail typ step=1.86p: b2_at_18p55_mv = 987.544
bibuf_tail typ step=1.86p: q2_ie_at_18p55_ua = 1953.05
bibuf_tail typ step=1.86p: vss_at_18p55_ua = 1984.95
bibuf_tail typ step=1.86p: q2_cbcx_at_18p55_af = 61.3426
bibuf_tail typ step=1.86p: tran_points = 18827
bibuf_tail typ step=0.465p: fall_slew_ps = 374.51
bibuf_tail typ step=0.465p: tpd_fall_ps = 787.198
bibuf_tail typ step=0.465p: v_at_18p55_mv = 216.652
bibuf_tail typ step=0.465p: b2_at_18p55_mv = 968.348
bibuf_tail typ step=0.465p: q2_ie_at_18p55_ua = 1830.26
bibuf_tail typ step=0.465p: vss_at_18p55_ua = 1861.03
bibuf_tail typ step=0.465p: q2_cbcx_at_18p55_af = 27.8343
bibuf_tail typ step=0.465p: tran_points = 75208
bibuf_tail typ step=0.116p: fall_slew_ps = 389.39
bibuf_tail typ step=0.116p: tpd_fall_ps = 787.201
bibuf_tail typ step=0.116p: v_at_18p55_mv = 231.438
bibuf_tail typ step=0.116p: b2_at_18p55_mv = 945.929
bibuf_tail typ step=0.116p: q2_ie_at_18p55_ua = 1677.15
bibuf_tail typ step=0.116p: vss_at_18p55_ua = 1709.35
bibuf_tail typ step=0.116p: q2_cbcx_at_18p55_af = 7.48316
bibuf_tail typ step=0.116p: tran_points = 301417
```

The crossings as printed (x80_fall_ns, x20_fall_ns), in the same order:

```
bibuf_tail typ step=23.4564p: x80_fall_ns = 18.1518
bibuf_tail typ step=23.4564p: x20_fall_ns = 18.5177
bibuf_tail typ step=17.481p: x80_fall_ns = 18.1512
bibuf_tail typ step=17.481p: x20_fall_ns = 18.5169
bibuf_tail typ step=7.44p: x80_fall_ns = 18.1502
bibuf_tail typ step=7.44p: x20_fall_ns = 18.5161
bibuf_tail typ step=5.86185p: x80_fall_ns = 18.1501
bibuf_tail typ step=5.86185p: x20_fall_ns = 18.5162
bibuf_tail typ step=1.86p: x80_fall_ns = 18.1501
bibuf_tail typ step=1.86p: x20_fall_ns = 18.5178
bibuf_tail typ step=0.465p: x80_fall_ns = 18.15
bibuf_tail typ step=0.465p: x20_fall_ns = 18.5245
bibuf_tail typ step=0.116p: x80_fall_ns = 18.15
bibuf_tail typ step=0.116p: x20_fall_ns = 18.5394
```
