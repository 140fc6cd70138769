# Run u1-ci

`bash .ci/run` in a fresh clone of commit 76a4090, with a copy of shared/
beside it, HOME an empty folder, CI=true, no standard input; 8 cores.
2026-12-22.

| stage | time |
|---|---|
| install (apt-get, pip) | 0.12 min (7 s) |
| pytest (83 passed) | 0.00 min (0 s) |
| build, 3 cells with `--out build` | 0.03 min (2 s) |
| signoff run signoff/jetclock.toml | 0.12 min (7 s) |
| total | 0.33 min (20 s) |

Exit status 0; verdict SIGNOFF OPEN (runs/u1-signoff.md).

Run u1-ci-2core: `taskset -c 0,1 make test JOBS=2` in the same clone after
removing build/signoff, build/gds, build/run and build/extracted: pytest 0 s, build 2 s, signoff
16 s; 19 s in all.
