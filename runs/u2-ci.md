# Run u2-ci

`bash .ci/run` in a fresh clone of commit 85879d5, with a copy of shared/
(no write bits) beside it, HOME an empty folder, CI=true, no standard input;
8 cores.  2026-12-22.  Exit status 0.

| stage | time |
|---|---|
| install (pip; the Debian packages were present) | 0.07 min (4 s) |
| pytest (245 passed) | 0.05 min (3 s) |
| build, 3 cells with `--out build` | 0.03 min (2 s) |
| char, typ, slow and fast side by side with `--out build` | 0.12 min (7 s) |
| block: jc_chain (32 jc_inv_x2, 12 jc_tap, 272 jc_fill1), make block | 0.42 min (25 s) |
| signoff run signoff/jetclock.toml | 0.18 min (11 s) |
| total | 0.93 min (56 s) |

`signoff run signoff/jetclock.toml` (signoff 1.6c):

| check | result |
|---|---|
| lock | PASS, 2 of 2 |
| drc | PASS, 3 of 3 |
| abutment | PASS, 1 of 1 |
| lvs | PASS, 6 of 6 |
| pex | PASS, 3 of 3 |
| lef | PASS, 9 of 9 |
| original | PASS, 1 of 1 (tap and fill, having no device, are not compared) |
| logic | PASS, 9 of 9 (tap and fill: bench ties_leak stands in) |
| liberty | PASS, 46 of 46 |
| arcs | PASS, 45 of 45 |
| routed | PASS, 5 of 5: uses jc_tap, jc_inv_x2, jc_fill1 as drawn; LVS 128 devices match; KLayout DRC no violation |
| rebuilt | PASS, 13 of 13 (cells/*.tcl, lef/*.lef, liberty/jc_*.lib, verilog/*.v) |
| faults | PASS, 1 of 1 (lef_pin_moved fails rebuilt) |
| spec | OPEN, 2 of 6: tap_leak, fill_leak met; vce_max, swing_low, swing_high, icg_glitch have no bench before units 3 and 7 |
| goals | N/A |

Verdict: SIGNOFF OPEN (every failure is on signoff/pending).

Run u2-ci-2core: `taskset -c 0,1 make test JOBS=2` in the same clone after
`rm -rf build`: pytest 4 s, build 1 s, char 10 s, block 27 s, signoff 24 s;
70 s in all.  Verdict the same.

Run u2-make: `make` in a fresh clone of commit 6676011 with HOME an empty
folder: exit 0, and `git status` afterwards lists no change, so liberty/ and
verilog/ as rebuilt equal the committed ones.

Run u2-ci-final: the same `bash .ci/run` in a fresh clone of commit 1a03bcb
(with jc_bibuf_x4 as a draft, not in the library): exit 0; pytest 288
passed; install 5 s, pytest 4 s, build 2 s, char 8 s, block 28 s, signoff
8 s, 60 s in all; the same checks pass and the verdict is the same (SIGNOFF
OPEN, spec open on the four rows of units 3 and 7).  `make` in a fresh clone
of commit 240112d with HOME an empty folder: exit 0, no change to liberty/ or
verilog/.

Run u2-ci-final2: the same in a fresh clone of commit 0cb404f (study decks
run through the characteriser's session runner): exit 0, pytest 288 passed,
64 s in all, the same verdict.
