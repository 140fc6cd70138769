# Run u4-ci

`bash .ci/run` in a fresh clone of commit 180b2f5, with a copy of shared/
(no write bits) beside it, HOME an empty folder, CI=true, no standard input;
8 cores.  2026-12-23.  Exit status 0.  (The run before it, on commit 10dfb24,
failed in pytest: the held-leakage test looked for its extraction under the
build's Tcl folder; mended in 180b2f5.)

| stage | time |
|---|---|
| install | 0.10 min (6 s) |
| pytest (495 passed) | 1.05 min (63 s) |
| build, 5 cells | 0.03 min (2 s) |
| char, three corners side by side | 5.25 min (315 s); jc_dlat_x1 259 to 283 s of each session |
| benches | 0.00 min (0 s) |
| block: jc_johnson (8 jc_dlat_x1, 5 jc_inv_x2, 2 jc_bibuf_x4, jc_tap, jc_fill1) | 0.70 min (42 s) |
| signoff run | 7.80 min (468 s); faults 391 s |
| total | 15.00 min (900 s) |

signoff 1.6c:

| check | result |
|---|---|
| lock, lef, original, liberty, lvs, pex, drc, abutment | PASS (lef 15 of 15, liberty 78 of 78, lvs 10 of 10, drc 5 of 5) |
| routed | PASS, 7 of 7: uses all five row cells as drawn; LVS 280 devices match; KLayout DRC no violation |
| logic | PASS, 21 of 21 |
| arcs | PASS, 133 of 133: jc_dlat_x1 works at each stated setup, hold and GATE pulse width and is disturbed 30 % short, at typ, slow and fast; notes: min_pulse_width attributes are not simulated; the latch's held-state leakage is not compared |
| rebuilt | PASS, 21 of 21 |
| spec | OPEN, 7 of 8 (icg_glitch has no bench before unit 7) |
| faults | PASS, 5 of 5: lef_pin_moved (rebuilt), bibuf_feed_held_on (spec:bibuf_idd_low), dlat_d_gate_swap (logic: 8 of 18 steps differ), bibuf_shunt_deleted (spec:swing_high), supply_1v41 (spec:vce_max) |
| goals | N/A |

Verdict: SIGNOFF OPEN (the one failure stands on signoff/pending).

The routed block's final report (build/block/reports/.../6_finish.rpt):
max_capacitance worst slack 17.8 fF of 68.2 fF, max_slew worst slack 1.59 ns
of 2.51 ns, setup worst slack 7.58 ns at typ.

## Run u4-ci-2core

The same, in another fresh clone of 180b2f5, under `taskset -c 0,1` (two
cores for the whole of .ci/run).  Exit status 0, the same verdict and items.

| stage | time |
|---|---|
| install | 0.08 min (5 s) |
| pytest | 1.10 min (66 s) |
| build | 0.05 min (3 s) |
| char | 8.27 min (496 s); jc_dlat_x1 367 to 460 s of each session |
| benches | 0.00 min (0 s) |
| block | 0.72 min (43 s) |
| signoff run | 10.87 min (652 s): logic 209 s, spec 227 s, arcs 279 s, faults 372 s, partly side by side |
| total | 21.17 min (1270 s) |
