# Run u2-s3-inverter

The second review's case 3 (doc/design_review.rst, S3) rests on the fall of
the master latch's GATE inverter being later at 125 °C than at −40 °C.  This
run measures it on jc_inv_x2 as extracted (build/extracted/jc_inv_x2.spice
from `signoff extract`, commit faddf7c plus the study command), 2026-12-22.

    python -m jetclock study inv_temp --corner C --temp -40 --temp 25 --temp 125

for C in typ, slow, fast: benches/study/inv_temp.sp, a 100 ps (20–80 %)
straight ramp into 50 fF, delays at 50 % of VDD.  The corner sets MOS
process, HBT, R, C and VDD; `--temp` replaces its temperature.

| corner | VDD | fall −40 °C | fall 25 °C | fall 125 °C | rise −40 °C | rise 25 °C | rise 125 °C |
|---|---|---|---|---|---|---|---|
| typ (tt) | 1.20 V | 278.0 ps | 329.9 ps | 403.6 ps | 602.5 ps | 586.8 ps | 553.0 ps |
| slow (ss, wcs) | 1.08 V | 495.0 ps | 585.5 ps | 681.5 ps | 1253.7 ps | 1103.3 ps | 906.2 ps |
| fast (ff, bcs) | 1.32 V | 192.0 ps | 225.4 ps | 278.4 ps | 366.0 ps | 374.6 ps | 380.0 ps |

## What it shows

- Case 3 holds for the plan: at ss, 1.08 V the inverter's fall (the master
  closing) is 186.5 ps later at 125 °C than at −40 °C (the review estimated
  0.24 ns).  A latch-pair path with less hold slack than that at the slow
  corner fails at slow_hot.  The block's timing at slow_hot and fast_cold
  stands on signoff/pending (`plan:review2:hot_cold_timing`).
- The locked corners are not jc_inv_x2's extremes.  Its fall is slowest hot
  (slow corner at −40 °C: 495.0 ps; at 125 °C: 681.5 ps), and at ff, 1.32 V
  both edges are fastest cold (fall 192.0 ps at −40 °C against 278.4 ps at
  the locked 125 °C; rise 366.0 ps against 380.0 ps).  Only the rise follows
  the lock (slowest at −40 °C).  signoff/pending: `plan:corner:not_extreme`.

## Second simulation

At typ, 25 °C the study's delays agree with bilinear interpolation of
liberty/jc_typ.lib at (0.100 ns, 0.050 pF), from the characteriser's own
session: fall 329.9 ps against 329.5 ps, rise 586.8 ps against 586.3 ps.

## Floating wells under `signoff sim`

The same deck under `signoff sim signoff/study.toml inv_temp --corner slow
--at temp=T` gave fall 501.0 ps and rise 502.9 ps at −40 °C, and 684.6 ps and
688.6 ps at 125 °C.  signoff simulates a lone row cell with its NWell and
substrate on nodes of their own (well_0_3_78 settled at 0.78 V with VDD at
1.08 V), while the characteriser's netlist, and a tapped row, hold them at
VDD and VSS; the PMOS then rises 2.5 times faster at −40 °C.  A spec bench of
a lone row cell (vce, swing in unit 3) sees the same.
