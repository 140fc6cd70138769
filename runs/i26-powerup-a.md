# Run i26-powerup-a

Three commands side by side, one ngspice thread each, in the working tree
on commit 4c0faeb with jetclock/powerup.py and
benches/study/johnson_powerup.sp as committed with this report;
build/extracted/ from `make cells`; 2026-12-24.

    python -m jetclock powerup --ramp 100n --ramp 2u       # 354 s, exit 1
    python -m jetclock powerup --ramp 100n --tmax 12.5p    # 298 s, exit 1
    python -m jetclock powerup --ramp 2u --tmax 50p        # 486 s, exit 0

The counter as `make block` maps it (flow/synth.tcl with liberty/jc_typ.lib:
eight jc_dlat_x1, five jc_inv_x2, jc_bibuf_x4 on clk) on the extracted
cells at the slow corner (ss, 1.08 V, −40 °C, res, cap and hbt wcs); VDD
from 0 V with no initial condition; the clock source's first rising 50 %
crossing 60 ns after the ramp ends, then every 20 ns; each q read 0.1 ns
before each; 10 fF on each q.  The bench's longest step is 100 ps.

clk (the block's port, after two jc_inv_x2) first rises through 50 %
1.13 ns after the source, at both ramps.

## 100 ns ramp: fails

| sample | at | q0 | q1 | q2 | q3 |
|---|---|---|---|---|---|
| 0 | 159.90 ns | 0.625 | 0.625 | 0.625 | 0.616 |
| 1 | 179.90 ns | 0.626 | 0.626 | 0.626 | 0.616 |
| 2 | 199.90 ns | 0.626 | 0.626 | 0.626 | 0.616 |
| 3 | 219.90 ns | 0.626 | 0.626 | 0.626 | 0.616 |
| 4 | 239.90 ns | 0.000 | 0.626 | 0.626 | 0.617 |
| 5 | 259.90 ns | 0.000 | 0.000 | 0.627 | 0.613 |
| 6 | 279.90 ns | 0.000 | 0.000 | 0.000 | 0.636 |
| 7 | 299.90 ns | 0.000 | 0.000 | 0.000 | 0.000 |
| 8 | 319.90 ns | 1.080 | 0.000 | 0.000 | 0.000 |
| 9 | 339.90 ns | 1.080 | 1.080 | 0.000 | 0.000 |

Samples 1 to 6 have a q off the rails (volts above); from sample 7 on the
block counts.

## 2 us ramp: passes

| sample | at | q0 | q1 | q2 | q3 |
|---|---|---|---|---|---|
| 0 | 2059.90 ns | 0.000 | 0.000 | 0.000 | 0.000 |
| 1 | 2079.90 ns | 1.080 | 0.000 | 0.000 | 0.000 |
| 2 | 2099.90 ns | 1.080 | 1.080 | 0.000 | 0.000 |
| 3 | 2119.90 ns | 1.080 | 1.080 | 1.080 | 0.000 |
| 4 | 2139.90 ns | 1.080 | 1.080 | 1.080 | 1.080 |
| 5 | 2159.90 ns | 0.000 | 1.080 | 1.080 | 1.080 |
| 6 | 2179.90 ns | 0.000 | 0.000 | 1.080 | 1.080 |
| 7 | 2199.90 ns | 0.000 | 0.000 | 0.000 | 1.080 |
| 8 | 2219.90 ns | 0.000 | 0.000 | 0.000 | 0.000 |
| 9 | 2239.90 ns | 1.080 | 0.000 | 0.000 | 0.000 |

## Step

With the longest step at 12.5 ps (100 ns ramp) and at 50 ps (2 us ramp) every
printed line (clk's rise, each sample, the verdict) is the same as with
100 ps.

## Test

`python -m pytest -q tests/test_powerup.py` after these runs: 46 passed and
1 xfailed in 332 s; the xfail is the 100 ns ramp, the listed miss
(signoff/pending: plan:review:powerup_ramp).  The same test holds clk's
rise to the slow Liberty's two jc_inv_x2 delays (1.32 ns at the stated
capacitance of jc_bibuf_x4's A) within 20 %.
