# CI budget

CI (.ci/run) must end within 60 minutes on a 2-core machine (architecture,
section 13).  Each stage's time is printed by .ci/run from
build/stage-times.txt.

## Unit 1, measured

| stage | 8 cores (run u1-ci) | 2 cores (run u1-ci-2core) |
|---|---|---|
| install | 0.12 min | not measured apart |
| pytest | 0.00 min | 0.00 min |
| build, 3 cells | 0.03 min | 0.03 min |
| signoff run | 0.12 min | 0.27 min |
| total | 0.33 min | 0.32 min without install |

signoff's drc and abutment take most of its time (runs/u1-signoff.md); they
use every core given.

## Not measured yet

Characterisation (one ngspice session a corner, three corners side by side),
`make block` and the block's sign-off do not exist before unit 2.  The
projection to 13 row cells × 3 corners on 2 cores, against the 60 minutes,
comes with the characteriser in unit 2 (signoff/pending:
plan:budget:projection).
