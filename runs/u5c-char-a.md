# Run u5c-char-a

`python -m jetclock char --corner C --out OUT` for typ, slow and fast side
by side, on a fresh clone of commit 26e2990 (each transient's longest step
from its output's slew, jetclock/char/spice.py; a constraint trial's from the
output's table slew over 2, jetclock/char/latch.py) with build/extracted/
from `make cells`; 2026-12-23; one ngspice thread a session, 8 cores shared
with other runs.  Its Liberty, Verilog and benches/swing.sp are the ones
committed in 6ac227a.

## Session times

Seconds from each session's start to the progress line of each cell,
against run u5c-levels-a (the step a 2000th of each table point's stop time,
a 500th of each trial's), on the same cells:

| cell | typ before | typ | slow before | slow | fast before | fast |
|---|---|---|---|---|---|---|
| jc_inv_x2 | 5.7 | 4.2 | 5.8 | 3.6 | 5.7 | 4.2 |
| jc_bibuf_x4 | 55.7 | 63.1 | 56.6 | 36.7 | 60.2 | 77.9 |
| jc_dlat_x1 (tables, 42 bisections, quiet edges, held states) | 529.3 | 390.0 | 541.8 | 302.8 | 578.2 | 466.2 |
| whole run, wall (rating and rated half periods included) | | 505 | | 390 | | 595 |

## Figures against the committed Liberty of 77abe3e

The greatest change of each kind of figure at typ (slow in brackets), in
per cent of the old figure:

| figure | jc_inv_x2 | jc_bibuf_x4 | jc_dlat_x1 |
|---|---|---|---|
| cell_rise, cell_fall | 0.23 (0.47) | 0.09 (0.12) | 0.04 (0.07) |
| rise_transition, fall_transition | 0.39 (0.35) | 0.62 (0.23) | 0.58 (0.22) |
| energy tables | 1.2 (0.9) | 0.5 (1.0) | GATE's own energy: 9.3 (10.8), at 0.0009 pJ |
| setup, hold (3 × 3) | | | 1.1 (1.0): -0.913 to -0.903 ns (-2.292 to -2.269 ns) |
| pin capacitance | 0.05 (0.08) | 0.02 (0.02) | 0.32 (0.11) |
| min_pulse_width | 0.05 | 0.18: 6.25 to 6.239 ns | D 0.12: 7.621 to 7.612 ns |

Rated loads are unchanged (0.0917, 2.03 and 2.02 pF).
