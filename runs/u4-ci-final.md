# Run u4-ci-final

`bash .ci/run` in a fresh clone of commit a681152 (after the last code
change: benches.rated's lookup, the clock-width test), with a copy of shared/
(no write bits) beside it, HOME an empty folder, CI=true, no standard input;
8 cores.  2026-12-23.  Exit status 0.

| stage | time |
|---|---|
| install | 0.08 min (5 s) |
| pytest (498 passed) | 1.05 min (63 s) |
| build | 0.03 min (2 s) |
| char | 5.27 min (316 s) |
| benches | 0.00 min (0 s) |
| block | 0.57 min (34 s) |
| signoff run | 7.43 min (446 s); faults 361 s |
| total | 14.50 min (870 s) |

signoff 1.6c: lock, lef, original, rebuilt, liberty, lvs, pex, drc, routed,
abutment, logic, arcs and faults (5 of 5) PASS; goals N/A; spec OPEN, 7 of 8
(icg_glitch has no bench before unit 7).  Verdict: SIGNOFF OPEN, the one
failure on signoff/pending.
