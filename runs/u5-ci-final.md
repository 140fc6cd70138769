# Run u5-ci-final

`bash .ci/run` in a fresh clone of commit 3a785dd (after the last code
change: (4.17) in the table, the shared stand-in project fixture,
kirktable.parameters over one list of benches), with a copy of shared/ (no
write bits) beside it, HOME an empty folder, CI=true, no standard input;
8 cores.  2026-12-23.  Exit status 0.

| stage | time |
|---|---|
| install | 0.12 min (7 s) |
| pytest (560 passed, 1 xfailed: the listed miss of tests/test_kirk_params.py, R_C against rcx + rci) | 1.32 min (79 s) |
| build | 0.05 min (3 s) |
| char | 5.43 min (326 s) |
| benches | 0.02 min (1 s) |
| block | 0.67 min (40 s) |
| kirk | 0.07 min (4 s) |
| signoff run | 8.05 min (483 s); faults 389 s |
| total | 15.82 min (949 s) |

The kirk stage printed the same delays, model and (4.1) figures as runs
u5-kirk-a and u5-kirk-b.  signoff 1.6c: lock, lef, original, rebuilt,
liberty, lvs, pex, drc, routed, abutment, logic, arcs and faults (5 of 5)
PASS; goals N/A; spec OPEN, 7 of 8 (icg_glitch has no bench before unit 7).
Verdict: SIGNOFF OPEN, the one failure on signoff/pending.

Run again as u5-ci-final-2 on commit 54f13f1 (tests only: one cli() helper in
tests/conftest.py): exit 0, 16.73 min (pytest 560 passed, 1 xfailed, 1.30 min;
char 5.90 min; kirk 0.05 min; signoff 8.55 min, faults 424 s); the same
verdict, SIGNOFF OPEN on icg_glitch alone, faults 5 of 5.
