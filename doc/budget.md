# CI budget

CI (.ci/run) must end within 60 minutes on a 2-core machine (architecture,
section 13).  .ci/run prints each stage's time from build/stage-times.txt.

## Measured

| stage | unit 1, 8 cores (u1-ci) | unit 2, 8 cores (u2-ci) | unit 2, 2 cores (u2-ci-2core) | unit 3, 8 cores (u3-ci) | unit 4, 8 cores (u4-ci) | unit 4, 2 cores (u4-ci-2core) | unit 5, 8 cores (u5-ci) | unit 5a, 8 cores (u5a-ci) | unit 5b, 2 cores (u5b-ci-2core) | unit 5b, 6 cores (u5b-ci-6core) |
|---|---|---|---|---|---|---|---|---|---|---|
| install | 0.12 min | 0.07 min | not run apart | 0.10 min | 0.10 min | 0.08 min | 0.10 min | 0.08 min | 0.10 min | 0.10 min |
| pytest | 0.00 min | 0.05 min | 0.07 min | 0.12 min | 1.05 min | 1.10 min | 1.28 min | 1.42 min | 2.77 min | 2.63 min |
| build (3 cells; 4 in unit 3; 5 in unit 4) | 0.03 min | 0.03 min | 0.02 min | 0.03 min | 0.03 min | 0.05 min | 0.03 min | 0.03 min | 0.07 min | 0.03 min |
| char, 3 corners side by side | — | 0.12 min | 0.17 min | 0.65 min | 5.25 min | 8.27 min | 5.70 min | 5.02 min | 16.87 min | 11.52 min |
| benches (vce.sp, swing.sp) | — | — | — | 0.00 min | 0.00 min | 0.00 min | 0.00 min | 0.02 min | 0.00 min | 0.02 min |
| block (make block: jc_chain, then jc_johnson in unit 4) | — | 0.42 min | 0.45 min | 0.85 min | 0.70 min | 0.72 min | 0.73 min | 0.62 min | 0.78 min | 0.90 min |
| kirk (the Kirk table, unit 5) | — | — | — | — | — | — | 0.08 min | 0.07 min | 0.10 min | 0.07 min |
| signoff run | 0.12 min | 0.18 min | 0.40 min | 1.70 min | 7.80 min | 10.87 min | 8.50 min | 6.92 min | 22.62 min | 16.08 min |
| total | 0.33 min | 0.93 min | 1.17 min without install | 3.53 min | 15.00 min | 21.17 min | 16.53 min | 14.23 min | 43.38 min | 31.45 min |

Unit 5b (runs/u5b-ci-2core.md, both columns): the 2-core run is the
plan's machine, 43.4 of its 60 minutes.  jc_dlat_x1's characterisation
doubled (504 to 569 s a corner on 8 cores, against 230 to 255 s): its
loads reach the new rated 2.02 pF and its setup bracket is 4.0 ns.  Both
runs shared the machine, side by side.

Runs: runs/u1-ci.md, runs/u2-ci.md, runs/u3-ci.md, runs/u4-ci.md, runs/u5-ci.md, runs/u5a-ci.md.  In unit 3
signoff's time is mostly its three faults (72 s, each planted in a copy and
rebuilt or re-simulated) and the spec rows' benches (30 s).  In unit 4 the
latch dominates: its characterisation (259 to 283 s a corner on 8 cores),
signoff's arcs on it (setup, hold and pulse width each simulated at the
stated value and 30 % short), and five faults (391 s).  pytest takes a
minute, most of it the latch's second-simulation test.  The flow runs on one thread for almost
all of `make block`, so it takes the same time on 2 and 8 cores; signoff's drc
and abutment use every core given, and account for most of its time.  Unit 5
adds the Kirk table (38 short ngspice runs, 5 s) and some 10 s of pytest
(the parameter benches and two rises, each run for real).  Unit 5a adds
about 20 s of pytest (the pull-up decks on stand-ins and one candidate's
1 pF drive); its study is not a CI stage.  char and signoff
gained no work in unit 5; they took 0.45 and 0.70 min longer than in u4-ci.

## Characterisation, per cell and corner

One session a corner (run u2-ci, 8 cores; the three sessions side by side):

| part | transients | time |
|---|---|---|
| rating of jc_inv_x2 (max_capacitance, at the slow corner, in every corner's run) | 13 | 1.4 s |
| jc_inv_x2: one arc, 7 × 7 points, both edges in one transient | 49 | 5.2 to 6.2 s |
| jc_tap, jc_fill1: leakage only | 0 (`op`) | under 0.5 s |
| rated half periods (min_pulse_width, at the slow corner), each comb cell | 1 | 0.5 to 1.0 s |
| jc_bibuf_x4: one arc, 7 × 7 points (run u3-ci) | 49 | 22 to 24 s |
| jc_dlat_x1: D→Q and GATE→Q tables, 36 setup and hold bisections, 6 pulse bisections, held-state DC sweeps (run u4-ci) | about 700 | 230 to 255 s |

About 0.11 s a transient on the extracted inverter, and 0.46 s on the
extracted jc_bibuf_x4 (two npn13G2, 18 MOS; gear with trtol 0.15 since unit
3).  Measured on one core
(`taskset -c 7 python -m jetclock char --corner C --out DIR`, before the rating
was added): typ 5.2 s, slow 5.4 s, fast 6.2 s.

## Projection to 13 row cells × 3 corners on 2 cores

Transients a corner, from the cells' arcs (architecture, section 10): 49 for
each single-input arc and side state; constraints 3 × 3 by bisection to 1 ps,
taken as 10 steps a point, for setup and hold; 13 for each rating.

| cells | transients a corner | s a transient (assumed) | CPU-min a corner |
|---|---|---|---|
| jc_inv_x2, jc_buf_x4 | 2 × (49 + 13) | 0.11 (measured) | 0.2 |
| jc_bibuf_x4, jc_bibuf_n_x4, jc_bibuf_x2, jc_bibuf_x8 | 4 × (49 + 13) | 0.46 (measured on jc_bibuf_x4) | 1.9 |
| jc_dlat_x1: D→Q, GATE→Q, setup, hold, pulse width | (measured, run u4-ci) | | 4.5 |
| jc_icg_x4: CLK→GCLK, GATE setup and hold, as the latch's | 49 + 600 + 13 | 0.36 | 4.0 |
| jc_clkmux2_x4: A0, A1 with two side states each, S | 4 × 49 + 2 × 49 + 13 | 0.46 | 2.4 |
| jc_tap, jc_fill1, jc_fill2, jc_tiehilo | leakage | — | 0.0 |
| all | | | 13.0 |

Three corners are 39 CPU-minutes; on 2 cores the three sessions share two
cores, about 20 minutes of wall time, against 8.3 minutes measured with
jc_dlat_x1 the only sequential cell (u4-ci-2core).  With signoff growing in
proportion (10.9 minutes today on 2 cores) the whole run would come to about
45 minutes on 2 cores: inside the 60, but with little room; the constraint
bisections (600 trials a cell) are where it can be cut, e.g. a narrower
first bracket from the delay tables.  signoff's arcs re-simulation grows in
proportion (16 s in run u3-ci for two cells with tables), and the block of unit 9 takes
minutes more; the total stays well inside the 60 minutes.  The clock
gate's 0.36 s a trial is the latch's measured mean, an assumption until unit
7 measures jc_icg_x4.
