# CI budget

CI (.ci/run) must end within 60 minutes on a 2-core machine (architecture,
section 13).  .ci/run prints each stage's time from build/stage-times.txt.

## Measured

| stage | unit 1, 8 cores (u1-ci) | unit 2, 8 cores (u2-ci) | unit 2, 2 cores (u2-ci-2core) | unit 3, 8 cores (u3-ci) | unit 4, 8 cores (u4-ci) | unit 4, 2 cores (u4-ci-2core) | unit 5, 8 cores (u5-ci) | unit 5a, 8 cores (u5a-ci) | unit 5b, 2 cores (u5b-ci-2core) | unit 5b, 6 cores (u5b-ci-6core) | unit 5c, 2 cores (u5c-ci-2core) | unit 5c, 2 cores (u5c-ci-2core-b) | unit 5c, 6 cores (u5c-ci-6core) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| install | 0.12 min | 0.07 min | not run apart | 0.10 min | 0.10 min | 0.08 min | 0.10 min | 0.08 min | 0.10 min | 0.10 min | 0.07 min | 0.10 min | 0.08 min |
| pytest | 0.00 min | 0.05 min | 0.07 min | 0.12 min | 1.05 min | 1.10 min | 1.28 min | 1.42 min | 2.77 min | 2.63 min | 2.33 min | 3.92 min | 3.83 min |
| build (3 cells; 4 in unit 3; 5 in unit 4) | 0.03 min | 0.03 min | 0.02 min | 0.03 min | 0.03 min | 0.05 min | 0.03 min | 0.03 min | 0.07 min | 0.03 min | 0.05 min | 0.07 min | 0.05 min |
| char, 3 corners side by side | — | 0.12 min | 0.17 min | 0.65 min | 5.25 min | 8.27 min | 5.70 min | 5.02 min | 16.87 min | 11.52 min | 15.70 min | 16.93 min | 12.48 min |
| benches (vce.sp, swing.sp) | — | — | — | 0.00 min | 0.00 min | 0.00 min | 0.00 min | 0.02 min | 0.00 min | 0.02 min | 0.00 min | 0.00 min | 0.00 min |
| block (make block: jc_chain, then jc_johnson in unit 4) | — | 0.42 min | 0.45 min | 0.85 min | 0.70 min | 0.72 min | 0.73 min | 0.62 min | 0.78 min | 0.90 min | 0.88 min | 0.87 min | 0.75 min |
| kirk (the Kirk table, unit 5) | — | — | — | — | — | — | 0.08 min | 0.07 min | 0.10 min | 0.07 min | 0.17 min | 0.15 min | 0.07 min |
| signoff run | 0.12 min | 0.18 min | 0.40 min | 1.70 min | 7.80 min | 10.87 min | 8.50 min | 6.92 min | 22.62 min | 16.08 min | 29.70 min | 23.55 min | 17.52 min |
| total | 0.33 min | 0.93 min | 1.17 min without install | 3.53 min | 15.00 min | 21.17 min | 16.53 min | 14.23 min | 43.38 min | 31.45 min | 48.97 min | 45.67 min | 34.87 min |

Unit 5b (runs/u5b-ci-2core.md, both columns): the 2-core run is the
plan's machine, 43.4 of its 60 minutes.  jc_dlat_x1's characterisation
doubled (504 to 569 s a corner on 8 cores, against 230 to 255 s): its
loads reach the new rated 2.02 pF and its setup bracket is 4.0 ns.  Both
runs shared the machine, side by side.

Unit 5c (runs/u5c-ci-2core.md): 49.0 minutes on 2 cores on 6ac227a, whose
constraint trials were stepped at the output's table slew over 2, and 45.7
on 9a0a7c4, the unit's last code, with the trials back at a 500th of their
window (design review U5c-3) and the second simulation of the setup in
pytest (3.9 minutes against 2.3).  The two 2-core runs shared the machine
with other runs, the second with u5c-ci-6core beside it; each is an upper
bound.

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

## Characterisation by kind of cell (run u5c-ci-2core-b)

Seconds of each cell in its corner's session, from the progress lines of
.ci/run's char stage on 2 cores (three sessions side by side, so each has
about two thirds of a core); 1016 s in all.

| kind | cell | typ | slow | fast | what a corner runs |
|---|---|---|---|---|---|
| combinational | jc_inv_x2 | 4.8 | 7.8 | 4.8 | 49 points, leakage in 2 states |
| BiCMOS buffer | jc_bibuf_x4 | 98.4 | 93.2 | 95.4 | 49 points, leakage |
| latch | jc_dlat_x1 | 849.6 | 766.6 | 611.6 | 2 × 49 points, 42 bisections (644 trials), quiet edges, 6 held states |
| leakage only | jc_tap, jc_fill1 | 0.4 to 0.9 | | | `op` |
| rating, rated half periods | the three cells with logic | about 70 | | | 13 rating steps an arc, 1 pulse point an arc, at slow in every corner's run |

The rating is not timed apart; 70 s is run u5c-char-a's 46 s on one core
(the time from each session's start to its first cell), times 1.5.  A trial
of jc_dlat_x1 takes about 1.0 s here: its 850 s at typ less two tables at
jc_bibuf_x4's 98 s, over 644 trials.

## signoff by check (run u5c-ci-2core-b)

Each check's own seconds as signoff printed them; the checks run side by
side on the 2 cores, and the run took 1413 s, the sum of the checks over
1.78.

| check | s | what dominates |
|---|---|---|
| faults | 817 | supply_1v41: benches/vce.sp at 1.41 V, six runs one after another (`-j 1`), 816 s |
| arcs | 595 | fresh ngspice runs of every table, constraint, capacitance and leakage of the three cells with logic |
| spec | 510 | benches/vce.sp (480 s): all 12 instances (two cells × three loads × two slews) in one 81 ns transient at a 5 ps step, six runs |
| logic | 484 | each cell's transistors against its Liberty and Verilog at three corners |
| routed | 49 | jc_johnson placed, routed, DRC and LVS |
| abutment | 25 | every pair and flip |
| drc, lvs, pex, lef, original, liberty, rebuilt, lock, goals | 38 | |

In run u5c-ci-2core abutment took 219 s and routed 199 s; here 25 and 49 s.
The projection takes this run's.

## Projection to 14 row cells × 3 corners on 2 cores

The 14 cells: jc_inv_x2, jc_inv_x4, jc_buf_x4 (combinational); jc_bibuf_x4,
jc_bibuf_n_x4, jc_bibuf_x2, jc_bibuf_x8 (BiCMOS buffers); jc_dlat_x1
(latch); jc_icg_x4 (clock gate); jc_clkmux2_x4 (mux); jc_tap, jc_fill1,
jc_fill2, jc_tiehilo (leakage only).  Each figure is a measured one above,
scaled by the stated count; the scalings are the assumptions.

Characterisation, the typ session (the longest of the three):

| kind | scaled from | s |
|---|---|---|
| combinational | 3 × jc_inv_x2's 4.8 | 14 |
| BiCMOS buffer | 4 × jc_bibuf_x4's 98.4 | 394 |
| latch | jc_dlat_x1's 849.6 | 850 |
| clock gate | jc_dlat_x1's 849.6 and the glitch sweep: 320 transients at a trial's 1.0 s | 1170 |
| mux | 6 arcs of 49 points (A0, A1 in two side states each, S in two) at jc_bibuf_x4's 98.4 s an arc | 590 |
| leakage only | 4 cells | 2 |
| rating, rated half periods | 70 s for three cells, × 10/3 | 233 |
| the session | | 3253 (54.2 min) |

signoff (seconds of each check):

| check | scaled from | s |
|---|---|---|
| faults | supply_1v41's 816 s × 42/12 vce.sp instances (seven BiCMOS cells), the others as today (78 s), the clock gate's fault as one corner of its glitch sweep (320 s), the mux's as one cell's logic (160 s) | 3414 |
| spec | vce.sp's 480 s × 42/12, the rest as today, icg_glitch at three corners (960 s) | 2670 |
| arcs | × 10/3 cells with tables | 1983 |
| logic | × 11/3 cells with logic | 1775 |
| routed | × 2 for the counter of unit 9 | 98 |
| abutment | × 14/5 cells | 70 |
| the rest | as today | 38 |
| sum, over 1.78 | | 10048 (94.1 min) |

With pytest, the build, the block and the Kirk table as today (5.1 min) the run comes
to about 153 minutes on 2 cores, against 60.  supply_1v41 alone, one run
after another, would take 48 minutes.

What the project can cut, and what it cannot:

- signoff's own simulations (arcs, logic, routed, abutment and the small
  checks) come to 3964 s, 37 minutes at 1.78, whatever the project does
  with its own decks; the latch-like cells' characterisation (jc_dlat_x1,
  jc_icg_x4) is 34 minutes of the typ session, and pytest 4.  These three
  alone pass 60.
- Cuts that this unit weighed, each a fraction of what is missing: a first
  bisection bracket from a neighbouring figure (a 1 ps bisection over the
  4.5 to 12.5 ns brackets of today takes 13 or 14 middles; one over ±1 ns,
  the spread of jc_dlat_x1's 3 × 3 setup tables, takes 11: 13 to 19 % of
  the trials); the rating once for the three corners instead of in each run
  (on 2 cores the three sessions would wait for it, and the wall time
  stays); a coarser trial step, which read the setup up to 28 ps off its
  second simulation and was taken back (design review U5c-3, run
  u5c-trial-a); fewer table points, which the 7 × 7 grid of the
  architecture (section 10) does not allow.
- benches/vce.sp (in spec and, at `-j 1`, in supply_1v41) is the project's
  own deck and its largest cost in signoff: 12 instances in one transient
  stepped at 5 ps for 81 ns.  It is where signoff's time can be cut; it is
  not cut here, because vce_max is 27 mV under its limit and a coarser bench
  must first be shown not to read the peak low.

So the limit of 60 minutes on 2 cores does not hold at 14 cells, by about a
factor of 2.6 on this projection and by more than the project's own decks
can take back.  The gap stands on signoff/pending (plan:ci:budget) for a
decision on the limit or the machine (architecture, section 13).
