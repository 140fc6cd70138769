# Run u1-signoff

`signoff run signoff/jetclock.toml` (signoff 1.6c) inside run u1-ci, commit
76a4090, cells jc_tap, jc_inv_x2, jc_fill1.

| check | result |
|---|---|
| lock | PASS, 2 of 2 |
| drc | PASS, 3 of 3 (each row cell between taps; density and antenna rules not run) |
| abutment | PASS, 1 of 1 (every pair and flip; a sample above and below) |
| lvs | PASS, 6 of 6 |
| pex | PASS, 3 of 3 (capacitance only) |
| lef | PASS, 9 of 9 |
| original | PASS, 1 of 1 (tap and fill, having no device, are not compared) |
| logic | PASS, 6 of 6 (tap and fill: bench ties_leak stands in) |
| rebuilt | PASS, 7 of 7 (cells/*.tcl, lef/*.lef) |
| faults | PASS, 1 of 1 (lef_pin_moved fails rebuilt) |
| liberty, arcs | OPEN: no Liberty before unit 2 |
| routed | OPEN: no block before unit 2 |
| spec | OPEN, 2 of 6: tap_leak and fill_leak met (0 nA at every corner); vce_max, swing_low, swing_high, icg_glitch have no bench before units 3 and 7 |
| goals | N/A |

Figures: area jc_tap 16.934 µm², jc_inv_x2 21.168 µm², jc_fill1 4.2336 µm²;
wiring capacitance jc_tap 0.32 fF, jc_inv_x2 1.99 fF, jc_fill1 0.17 fF.

Verdict: SIGNOFF OPEN (every failure is on signoff/pending).
