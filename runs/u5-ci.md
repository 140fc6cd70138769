# Run u5-ci

`bash .ci/run` in a fresh clone of commit d1c4575 (the Kirk model, its
benches, table, docs and review rows), with a copy of shared/ (no write bits)
beside it, HOME an empty folder, CI=true, no standard input; 8 cores.
2026-12-23.  Exit status 0.

| stage | time |
|---|---|
| install | 0.10 min (6 s) |
| pytest (557 passed, 1 xfailed: the listed miss of tests/test_kirk_params.py, R_C against rcx + rci) | 1.28 min (77 s) |
| build | 0.03 min (2 s) |
| char | 5.70 min (342 s) |
| benches | 0.00 min (0 s) |
| block | 0.73 min (44 s) |
| kirk (`python -m jetclock kirk --run ci --out build/kirk-model.md`) | 0.08 min (5 s) |
| signoff run | 8.50 min (510 s); faults 404 s |
| total | 16.53 min (992 s) |

The kirk stage printed the same 14 delays, model and (4.1) figures as run
u5-kirk-a.  signoff 1.6c: lock, lef, original, rebuilt, liberty, lvs, pex,
drc, routed, abutment, logic, arcs and faults (5 of 5) PASS; goals N/A; spec
OPEN, 7 of 8 (icg_glitch has no bench before unit 7).  Verdict: SIGNOFF OPEN,
the one failure on signoff/pending.
