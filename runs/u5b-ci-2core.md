# Runs u5b-ci-2core and u5b-ci-6core

`bash .ci/run` in fresh clones of commit 8349a54 (the last code change of unit
5b), empty HOME, 2026-12-23, side by side: u5b-ci-2core under
`taskset -c 0,1`, u5b-ci-6core under `taskset -c 2-7`.  Exit status 0 both.

| stage | 2 cores | 6 cores |
|---|---|---|
| pytest (737 passed, 2 xfailed: the listed misses of tests/test_kirk_params.py and tests/test_latch.py) | 2.77 min | 2.63 min |
| build | 0.07 min | 0.03 min |
| char | 16.87 min | 11.52 min |
| benches | 0.00 min | 0.02 min |
| block | 0.78 min | 0.90 min |
| kirk | 0.10 min | 0.07 min |
| signoff run | 22.62 min (faults 819 s) | 16.08 min (faults 761 s) |
| total | 43.38 min | 31.45 min |

signoff: every check PASS but spec, OPEN 8 of 9 on icg_glitch (no bench
before unit 7); goals 5 of 5; faults 5 of 5.  Verdict SIGNOFF OPEN, the one
failure on signoff/pending.  The two runs shared the machine's memory and
disks, so each is an upper bound for its cores.

## Run u5b-ci-8core

The same, on commit f525914 (after the review's refactor of jetclock/benches.py
and tests/test_block.py), alone on the machine, 8 cores: exit 0, 28.30 min
(pytest 2.63, char 10.28, block 0.73, kirk 0.05, signoff 14.38 with faults
702 s); 737 passed, 2 xfailed; SIGNOFF OPEN on icg_glitch alone, faults 5 of
5, goals 5 of 5.
