# Run u3-ci-final

`bash .ci/run` in a fresh clone of commit f58908e, with a copy of shared/
(no write bits) beside it, HOME an empty folder, CI=true, no standard input;
8 cores.  2026-12-22.  Exit status 0.  The same run on commit dc622bc, before
the last code change (char's session folder under --out), was green too:
3.15 min.

| stage | time |
|---|---|
| install | 0.10 min (6 s) |
| pytest (369 passed) | 0.10 min (6 s) |
| build, 4 cells | 0.03 min (2 s) |
| char, three corners side by side | 0.65 min (39 s) |
| benches | 0.00 min (0 s) |
| block | 0.52 min (31 s) |
| signoff run | 1.67 min (100 s) |
| total | 3.13 min (188 s) |

signoff 1.6c: lock, drc, abutment, lvs, pex, lef, original, routed, logic,
liberty, arcs, rebuilt PASS; goals N/A; spec OPEN, 7 of 8 (icg_glitch has no
bench before unit 7; vce_max 1.3716 V, swing_low 0.0173, swing_high 0.97996
of VDD, bibuf_idd_high 1.92 nA, bibuf_idd_low 2.24 nA, tap_leak, fill_leak
met); faults PASS, 4 of 4: lef_pin_moved caught by rebuilt,
bibuf_feed_held_on by spec:bibuf_idd_low (122922 nA at fast),
bibuf_shunt_deleted by spec:swing_high (0.390 of VDD at slow), supply_1v41 by
spec:vce_max (1.463 V at typ, -40 C, 1.41 V).

Verdict: SIGNOFF OPEN (the one failure stands on signoff/pending).
