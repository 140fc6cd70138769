# Run u5b-drive-a

benches/drive.sp on today's jc_bibuf_x4 (the cell before the pull-up's redraw,
rated 68.2 fF), extracted by `make cells`; code of the commit that adds this
report; 2026-12-23; one ngspice thread a run.

## Commands

    signoff sim signoff/jetclock.toml drive --corner C             # C: typ, slow, fast
    signoff run signoff/jetclock.toml --only spec,goals,lvs -j 2 -v

## Figures

Delays at 50 %, slews 20-80 %; 1 pF and the clock load at a 0.0966 ns input,
0.5 pF at 2.5074 ns (the rated-load rule, jetclock/char/cells.py).

| corner | tpd_rise_ns | tpd_fall_ns | slew_05p_ns | slew_clk4_ps |
|---|---|---|---|---|
| typ | 3.638 | 1.112 | 4.861 | 1129.7 |
| slow | 12.343 | 2.291 | 12.360 | 2604.4 |
| fast | 1.047 | 0.751 | 2.636 | 682.8 |

Every worse slew is the rise.  The goals (signoff/jetclock.toml) judge rise
and fall and the clock load at typ, 0.5 pF at slow: four of five fail
(3.638 and 1.112 ns against 1.0 ns, 12.36 ns against 2.5074 ns, 1129.7 ps
against 150 ps); the area, 283.05 µm² against 325.5 µm², passes.

## Second simulations

- The characteriser's own deck (jetclock.char.offgrid.simulate) at typ,
  0.0966 ns and 1 pF: rise 3.609 ns, fall 1.113 ns, against the bench's
  3.638 and 1.112 ns (ratios 1.008 and 0.999).  liberty/jc_typ.lib ends at
  68.2 fF, so jetclock.drive's comparison with the table waits for the
  redrawn cell (tests/test_drive.py, a listed miss until then).
- The rule's quantity: the same deck at slow with cl_rated = 68.2 fF (`--at
  cl_rated=0.0682p`) gives slew_05p_ns = 2.5058, within RATED_SLEW_NS
  (2.5074) as the rating says, against liberty/jc_slow.lib's rise_transition
  of 2.5044 ns at that point.
- Clock load at typ: 1129.7 ps at 75.04 fF against 1129 ps from
  liberty/jc_typ.lib's rise_transition at 0.0966 ns, extrapolated linearly
  from its last two loads (40.92 and 68.2 fF).
