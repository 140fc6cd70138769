# Run u5b-signoff-a

`signoff run signoff/jetclock.toml` in the working tree, 8 cores,
2026-12-23, on the redrawn jc_bibuf_x4 and jc_dlat_x1 (commit 72fb014 and the
uncommitted work that followed it), after `make char` (run u5b-char-b) and
`make block`.  16.0 min.

| check | result |
|---|---|
| lock, lef, original, liberty, pex, lvs, drc, routed, abutment, logic, arcs | PASS (arcs 134 of 134) |
| spec | OPEN 8 of 9: icg_glitch has no bench before unit 7 |
| goals | PASS 5 of 5 |
| faults | 3 of 5: bibuf_shunt_deleted did not fail spec:swing_high (it deleted MM8, below); lef_pin_moved could not run (rebuilt needs build/cells, which only CI's `--out build` writes) |
| rebuilt | could not run, as above |

Figures: vce_max 1.37344 V; swing_low 0.02331, swing_high 0.98000 of VDD;
bibuf_idd_high 3.23 nA, bibuf_idd_low 12.2 nA; bicmos_rebound 0.0;
drive_tpd_rise 0.666 ns, drive_tpd_fall 0.715 ns (typ, 1 pF);
drive_slew_05p 0.688 ns (slow, 0.5 pF); drive_slew_clk4 94.3 ps (typ);
jc_bibuf_x4.area_um2 324.98, jc_dlat_x1.area_um2 361.67.

The shunt fault then deleted MM8.  On a copy with MM8 deleted, `signoff sim
signoff/jetclock.toml swing` gave vol_frac 0.0298 (slow), 0.0333 (typ) and
0.0294 (fast), within the row: Q2 alone takes X nearly to VSS within the
rated half period (design review U5b-2).  With MP deleted instead, voh_frac
is -0.0028 at typ, and the fault entry expects spec:swing_high.

## Characterisation runs of unit 5b (`make char`, 8 cores, three corners side by side)

- u5b-char-a: jc_dlat_x1's setup at slow failed at 2031 ps, the bracket's
  passing end (open_ns 2.0); typ and fast written.
- u5b-char-b: open_ns 4.0; all three corners, 10.4 min (jc_dlat_x1 504 to
  569 s a corner, jc_bibuf_x4 53 to 58 s).
- u5b-char-c: tail_ns 8.0 (design review U5b-1): ngspice stopped with
  "timestep too small" in Q2 during a setup trial at typ; with the step set
  before the tail, again at fast.  Reverted to 1.5 ns.
- u5b-char-d: the committed Liberty, the configuration of u5b-char-b.
