# Run u5a-ci

`bash .ci/run` in a fresh clone of commit 443a929 (the pull-up study: its
schematics, `python -m jetclock pullup`, its tests, doc/pullup.md and review
rows), with a copy of shared/ (no write bits) beside it, HOME an empty
folder, CI=true, no standard input, the environment cut to PATH, PDK_ROOT,
FLOW_HOME and PYTHON_EXE; 8 cores.  2026-12-23.  Exit status 0.

| stage | time |
|---|---|
| install | 0.08 min (5 s) |
| pytest (637 passed, 1 xfailed: the listed miss of tests/test_kirk_params.py, R_C against rcx + rci) | 1.42 min (85 s) |
| build | 0.03 min (2 s) |
| char | 5.02 min (301 s) |
| benches | 0.02 min (1 s) |
| block | 0.62 min (37 s) |
| kirk | 0.07 min (4 s) |
| signoff run | 6.92 min (415 s); faults 339 s |
| total | 14.23 min (854 s) |

signoff: lock, lef, rebuilt, original, liberty, lvs, pex, routed, drc,
abutment, logic, arcs and faults (5 of 5) PASS; goals N/A; spec OPEN, 7 of 8
(icg_glitch has no bench before unit 7).  Verdict: SIGNOFF OPEN, the one
failure on signoff/pending.  The pull-up study itself is not a CI stage
(run u5a-pullup-f, about 6 minutes on 8 cores); pytest runs its decks on
stand-ins and binmos_md1's 1 pF rise by hand.
