# Run u3-ci

`bash .ci/run` in a fresh clone of commit 86abe45, with a copy of shared/
(no write bits) beside it, HOME an empty folder, CI=true, no standard input;
8 cores.  2026-12-22.  Exit status 0.

| stage | time |
|---|---|
| install (pip; the Debian packages were present) | 0.10 min (6 s) |
| pytest (368 passed) | 0.12 min (7 s) |
| build, 4 cells with `--out build` | 0.03 min (2 s) |
| char, typ, slow and fast side by side with `--out build` | 0.65 min (39 s) |
| benches: vce.sp and swing.sp from build/liberty/jc_slow.lib | 0.00 min (0 s) |
| block: jc_chain (32 jc_inv_x2 and jc_bibuf_x4, with jc_tap and jc_fill1), make block | 0.85 min (51 s) |
| signoff run signoff/jetclock.toml | 1.70 min (102 s) |
| total | 3.53 min (212 s) |

`signoff run signoff/jetclock.toml` (signoff 1.6c):

| check | result |
|---|---|
| lock | PASS, 2 of 2 |
| drc | PASS, 4 of 4 |
| abutment | PASS, 1 of 1 (36 side-by-side junctions in 7 rows of 10.92 um) |
| lvs | PASS, 8 of 8 |
| pex | PASS, 4 of 4 |
| lef | PASS, 12 of 12 |
| original | PASS, 2 of 2 |
| routed | PASS, 6 of 6: uses jc_bibuf_x4, jc_fill1, jc_inv_x2, jc_tap as drawn; LVS 146 devices match; KLayout DRC no violation |
| logic | PASS, 15 of 15 |
| liberty | PASS, 62 of 62 |
| arcs | PASS, 72 of 72 (min_pulse_width noted as not simulated) |
| spec | OPEN, 5 of 6: vce_max 1.3716 V at most (typ, -40 C, 1.32 V); swing_low 0.0173 and swing_high 0.97996 of VDD at worst (slow); tap_leak, fill_leak met; icg_glitch has no bench before unit 7 |
| rebuilt | PASS, 18 of 18 (cells, LEF, Liberty, Verilog, benches/vce.sp, benches/swing.sp) |
| faults | PASS, 3 of 3: lef_pin_moved caught by rebuilt; bibuf_shunt_deleted caught by spec:swing_high (0.390 of VDD at slow); supply_1v41 caught by spec:vce_max (1.463 V at typ, -40 C, 1.41 V) |
| goals | N/A |

Verdict: SIGNOFF OPEN (the one failure, icg_glitch, is on signoff/pending).

Liberty of jc_bibuf_x4 (build/liberty, the same as committed): max_capacitance
68.2 fF; min_pulse_width_high 8.259 ns, min_pulse_width_low 7.332 ns on A.
