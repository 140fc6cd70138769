# Runs u5c-ci-2core, u5c-ci-2core-b and u5c-ci-6core

## u5c-ci-2core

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

## u5c-ci-2core-b and u5c-ci-6core

`bash .ci/run` in fresh clones of commit 9a0a7c4 (the unit's last code: the
trials back at a 500th of their window, the Liberty of run u5c-char-b, the
second simulation of the setup in pytest), empty HOME, 2026-12-23, side by
side: u5c-ci-2core-b under `taskset -c 0,1`, u5c-ci-6core under
`taskset -c 2-7`.  Exit status 0 both.

| stage | 2 cores | 6 cores |
|---|---|---|
| install | 0.10 min | 0.08 min |
| pytest (816 passed, 2 xfailed: the listed misses of tests/test_kirk_params.py and tests/test_latch.py) | 3.92 min | 3.83 min |
| build | 0.07 min | 0.05 min |
| char | 16.93 min | 12.48 min |
| benches | 0.00 min | 0.00 min |
| block | 0.87 min | 0.75 min |
| kirk | 0.15 min | 0.07 min |
| signoff run | 23.55 min (faults 817 s) | 17.52 min (faults 840 s) |
| total | 45.67 min | 34.87 min |

signoff on 2 cores, each check's seconds: lock, original, rebuilt (21 of
21), lef 0, liberty 1, pex 3, lvs 3, abutment 25, drc 31, routed 49, logic
484, spec 510 (OPEN, 8 of 9 on icg_glitch), arcs 595 (134 of 134), goals 0
(5 of 5), faults 817 (5 of 5; supply_1v41 816 s).  Both runs: SIGNOFF OPEN,
the one failure on signoff/pending.  char's progress lines on 2 cores:
typ jc_inv_x2 5.3, jc_bibuf_x4 103.7, jc_dlat_x1 953.3 s; slow 8.7, 101.9,
868.5; fast 5.2, 100.6, 712.2.
