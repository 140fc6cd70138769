# Run u5a-ci-final

`bash .ci/run` as run u5a-ci, in a fresh clone of commit 22fab10 (the last
code and test change of unit 5a), 8 cores, 2026-12-23.  Exit status 0.

| stage | time |
|---|---|
| install | 0.10 min (6 s) |
| pytest (641 passed, 1 xfailed: the listed miss of tests/test_kirk_params.py) | 1.37 min (82 s) |
| build | 0.03 min (2 s) |
| char | 5.00 min (300 s) |
| benches | 0.00 min (0 s) |
| block | 0.53 min (32 s) |
| kirk | 0.03 min (2 s) |
| signoff run | 6.68 min (401 s); faults 335 s |
| total | 13.82 min (829 s) |

signoff: as in run u5a-ci, every check PASS but spec, OPEN 7 of 8 on
icg_glitch (no bench before unit 7); faults 5 of 5; goals N/A.  Verdict:
SIGNOFF OPEN, the one failure on signoff/pending.  After this commit only
two docstrings in jetclock/benches.py and this report changed.
