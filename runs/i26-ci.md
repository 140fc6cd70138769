# Runs i26-ci-2core, i26-ci-6core and i26-ci-final

`bash .ci/run` in fresh clones of commit c7499be (the power-up test of
tests/test_powerup.py in pytest), empty HOME, 2026-12-24, side by side:
i26-ci-2core under `taskset -c 0,1`, i26-ci-6core under `taskset -c 2-7`.
Exit status 0 both.

| stage | 2 cores | 6 cores |
|---|---|---|
| install | 0.10 min | 0.10 min |
| pytest (862 passed, 3 xfailed: the listed misses of tests/test_kirk_params.py, tests/test_latch.py and tests/test_powerup.py) | 8.70 min | 8.90 min |
| build | 0.05 min | 0.05 min |
| char | 18.60 min | 13.27 min |
| benches | 0.00 min | 0.00 min |
| block | 1.12 min | 0.87 min |
| kirk | 0.15 min | 0.08 min |
| signoff run | 27.43 min (faults 974 s) | 20.47 min (faults 970 s) |
| total | 56.25 min | 43.83 min |

signoff: every check passed but spec (OPEN, 8 of 9: icg_glitch has no
bench before unit 7), faults 5 of 5; verdict SIGNOFF OPEN in both, the one
failure on signoff/pending.

Against runs u5c-ci-2core-b and u5c-ci-6core (commit 9a0a7c4, also side by
side), pytest grew by 4.8 and 5.1 min, about the 5.5 min that
tests/test_powerup.py took alone (run i26-powerup-a).  char and signoff
grew by 1.7 and 3.9 min on 2 cores with no change to what they run.

## i26-ci-final

`bash .ci/run` in a fresh clone of commit 4fc2e77 (the review mends of
c4c9c55 and tests/test_step.py's ngspice tests without their skip), empty
HOME, `taskset -c 0-7`, 2026-12-24, alone on the machine.  Exit status 0,
46.68 min: install 0.12, pytest 10.75 (865 passed, 3 xfailed: the same
listed misses), build 0.07, char 15.37, benches 0.02, block 1.02, kirk
0.07, signoff run 19.17 min (faults 936 s).  Verdict SIGNOFF OPEN, spec
8 of 9 (icg_glitch), every other check passed, faults 5 of 5.
