# CI budget

CI (.ci/run) must end within 60 minutes on a 2-core machine (architecture,
section 13).  .ci/run prints each stage's time from build/stage-times.txt.

## Measured

| stage | unit 1, 8 cores (u1-ci) | unit 2, 8 cores (u2-ci) | unit 2, 2 cores (u2-ci-2core) |
|---|---|---|---|
| install | 0.12 min | 0.07 min | not run apart |
| pytest | 0.00 min | 0.05 min | 0.07 min |
| build, 3 cells | 0.03 min | 0.03 min | 0.02 min |
| char, 3 corners side by side | — | 0.12 min | 0.17 min |
| block (jc_chain, make block) | — | 0.42 min | 0.45 min |
| signoff run | 0.12 min | 0.18 min | 0.40 min |
| total | 0.33 min | 0.93 min | 1.17 min without install |

Runs: runs/u1-ci.md, runs/u2-ci.md.  The flow runs on one thread for almost
all of `make block`, so it takes the same time on 2 and 8 cores; signoff's drc
and abutment use every core given, and account for most of its time.

## Characterisation, per cell and corner

One session a corner (run u2-ci, 8 cores; the three sessions side by side):

| part | transients | time |
|---|---|---|
| rating of jc_inv_x2 (max_capacitance, at the slow corner, in every corner's run) | 13 | 1.4 s |
| jc_inv_x2: one arc, 7 × 7 points, both edges in one transient | 49 | 5.2 to 6.2 s |
| jc_tap, jc_fill1: leakage only | 0 (`op`) | under 0.5 s |

About 0.11 s a transient on the extracted inverter.  Measured on one core
(`taskset -c 7 python -m jetclock char --corner C --out DIR`, before the rating
was added): typ 5.2 s, slow 5.4 s, fast 6.2 s.

## Projection to 13 row cells × 3 corners on 2 cores

Transients a corner, from the cells' arcs (architecture, section 10): 49 for
each single-input arc and side state; constraints 3 × 3 by bisection to 1 ps,
taken as 10 steps a point, for setup and hold; 13 for each rating.

| cells | transients a corner | s a transient (assumed) | CPU-min a corner |
|---|---|---|---|
| jc_inv_x2, jc_buf_x4 | 2 × (49 + 13) | 0.11 (measured) | 0.2 |
| jc_bibuf_x4, jc_bibuf_n_x4, jc_bibuf_x2, jc_bibuf_x8 | 4 × (49 + 13) | 0.33 | 1.4 |
| jc_dlat_x1: D→Q, GATE→Q, setup, hold, pulse width | 98 + 180 + 10 + 13 | 0.33 | 1.7 |
| jc_icg_x4: CLK→GCLK, GATE setup and hold | 49 + 180 + 13 | 0.33 | 1.3 |
| jc_clkmux2_x4: A0, A1 with two side states each, S | 4 × 49 + 2 × 49 + 13 | 0.33 | 1.7 |
| jc_tap, jc_fill1, jc_fill2, jc_tiehilo | leakage | — | 0.0 |
| all | | | 6.3 |

Three corners are 19 CPU-minutes; on 2 cores the three sessions share two
cores, about 10 minutes of wall time.  signoff's arcs re-simulation grows in
proportion (4 s today for one cell with tables), and the block of unit 9 takes
minutes more; the total stays well inside the 60 minutes.  The 0.33 s a
transient for a cell with npn13G2 is three times the inverter's, an
assumption until unit 3 measures jc_bibuf_x4.
