# Run u5a-ci-final

`bash .ci/run` as run u5a-ci, in a fresh clone of commit 39e4cef (the last
code and test change of unit 5a), 8 cores, 2026-12-23.  Exit status 0.

| stage | time |
|---|---|
| install | 0.08 min (5 s) |
| pytest (642 passed, 1 xfailed: the listed miss of tests/test_kirk_params.py) | 1.37 min (82 s) |
| build | 0.03 min (2 s) |
| char | 5.05 min (303 s) |
| benches | 0.00 min (0 s) |
| block | 0.63 min (38 s) |
| kirk | 0.07 min (4 s) |
| signoff run | 7.03 min (422 s); faults 345 s |
| total | 14.33 min (860 s) |

signoff: as in run u5a-ci, every check PASS but spec, OPEN 7 of 8 on
icg_glitch (no bench before unit 7); faults 5 of 5; goals N/A.  Verdict:
SIGNOFF OPEN, the one failure on signoff/pending.  An earlier run of the same
name on commit 22fab10 gave the same verdict (641 passed, 13.82 min).  After
39e4cef only signoff/pending (a row for jc_inv_x4) and this report changed.
