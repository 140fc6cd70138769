# Run u5c-step-a

`python -m jetclock converge --corner typ --cell jc_inv_x2 --cell jc_bibuf_x4`
(`make converge`) in the working tree at commit 26e2990, with build/extracted/
from `make cells`; 2026-12-23; one ngspice thread; 293 s.  Each cell's whole
7 × 7 table walk by the characteriser's own deck (tables only), then the
same deck with every point's step line divided by 40 instead of 10 (the step
halved twice); the four corner points of each table compared, limit 0.5 %.

## Figures

Slews 20-80 %, delays at 50 %; coarse is the characteriser's step.

| point | edge | cell coarse | cell fine | change | slew coarse | slew fine | change |
|---|---|---|---|---|---|---|---|
| jc_inv_x2 s0l0 | rise | 75.09 ps | 75.15 ps | -0.075 % | 45.95 ps | 45.93 ps | +0.056 % |
| jc_inv_x2 s0l0 | fall | 45.09 | 45.16 | -0.150 | 24.21 | 24.16 | +0.203 |
| jc_inv_x2 s0l6 | rise | 936.73 | 936.67 | +0.007 | 1140.56 | 1140.19 | +0.032 |
| jc_inv_x2 s0l6 | fall | 489.51 | 489.44 | +0.015 | 605.15 | 604.27 | +0.145 |
| jc_inv_x2 s6l0 | rise | 693.36 | 693.62 | -0.038 | 360.86 | 360.59 | +0.074 |
| jc_inv_x2 s6l0 | fall | 546.03 | 546.30 | -0.050 | 292.05 | 291.62 | +0.147 |
| jc_inv_x2 s6l6 | rise | 2271.43 | 2272.73 | -0.057 | 1231.53 | 1228.87 | +0.216 |
| jc_inv_x2 s6l6 | fall | 1770.30 | 1771.84 | -0.087 | 865.73 | 862.17 | +0.413 |
| jc_bibuf_x4 s0l0 | rise | 174.69 | 174.77 | -0.047 | 53.55 | 53.52 | +0.057 |
| jc_bibuf_x4 s0l0 | fall | 544.34 | 544.25 | +0.016 | 36.96 | 36.95 | +0.025 |
| jc_bibuf_x4 s0l6 | rise | 1063.00 | 1062.95 | +0.005 | 1150.95 | 1150.78 | +0.015 |
| jc_bibuf_x4 s0l6 | fall | 789.19 | 787.18 | +0.255 | 365.95 | 366.06 | -0.030 |
| jc_bibuf_x4 s6l0 | rise | 1068.37 | 1068.27 | +0.009 | 123.06 | 123.00 | +0.054 |
| jc_bibuf_x4 s6l0 | fall | 1559.99 | 1559.82 | +0.011 | 41.14 | 41.05 | +0.217 |
| jc_bibuf_x4 s6l6 | rise | 2009.57 | 2009.20 | +0.018 | 1165.53 | 1165.36 | +0.015 |
| jc_bibuf_x4 s6l6 | fall | 1803.28 | 1802.12 | +0.064 | 372.95 | 373.06 | -0.028 |

step_worst_pct = 0.4129 (jc_inv_x2 s6l6, fall_transition); step_misses = 0.
Every written fall_transition and cell_fall at these points is within 0.5 %
of the finer run.  The coarse figures are those of liberty/jc_typ.lib
(run u5c-char-a, the same deck) at these points.

## The first rule, tried before

With the input's slew also capping the step (commit 607dbfb), the same
command found jc_bibuf_x4 s0l6's fall_transition at 367.68 ps (step 1.86 ps)
against 374.51 ps (0.465 ps): 1.8 % apart, and further apart at finer steps
(runs u5c-tail-a to u5c-tail-c, doc/study.md: ngspice's VBIC load of npn13G2's
qco charge, not integration error).  That rule also made jc_dlat_x1's
tables ten times slower (long windows at a 1.86 ps step), and was dropped:
ngspice cuts the step to a tenth of an input ramp at its corners
(tests/test_step.py), so the ramp needs no cap of its own.
