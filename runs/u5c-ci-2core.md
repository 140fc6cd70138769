# Run u5c-ci-2core

`bash .ci/run` in a fresh clone of commit 6ac227a (unit 5c's characteriser,
its Liberty and Verilog), empty HOME, `taskset -c 0,1`, 2026-12-23, while
helpers' ngspice runs and one characterisation used other cores of the
machine.  Exit status 0, 48.97 min.

| stage | 2 cores |
|---|---|
| install | 0.07 min |
| pytest (765 passed, 2 xfailed: the listed misses of tests/test_kirk_params.py and tests/test_latch.py) | 2.33 min |
| build | 0.05 min |
| char | 15.70 min |
| benches | 0.00 min |
| block | 0.88 min |
| kirk | 0.17 min |
| signoff run | 29.70 min |
| total | 48.97 min |

signoff, each check's seconds: lock 0, original 0, lef 0, rebuilt 0 (21 of
21, so the Liberty built in CI agrees with the committed one), liberty 2,
pex 2, lvs 2, drc 22, routed 199, abutment 219, logic 571, spec 632 (OPEN,
8 of 9: icg_glitch has no bench before unit 7), arcs 733 (134 of 134), goals
0 (5 of 5), faults 1049 (5 of 5; supply_1v41 1047 s).  Verdict SIGNOFF
OPEN, the one failure on signoff/pending.

The char stage's progress lines, seconds from each session's start:
typ jc_inv_x2 4.7, jc_bibuf_x4 100.9, jc_dlat_x1 669.5; slow 8.3, 69.7,
565.3; fast 5.3, 125.7, 857.2.
