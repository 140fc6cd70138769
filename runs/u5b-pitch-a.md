# Runs u5b-pitch-a and u5b-pitch-b

The block at the tap pitch that template.py derives (77 sites, 36.96 µm;
doc/template.md, "Taps").  In the clone: `make cells JOBS=2`, `make block
JOBS=2`, then `signoff run signoff/jetclock.toml --only routed -v` (signoff
1.6c); 2 cores for the flow, 2026-12-23.

## u5b-pitch-a, commit ce023f1

The new die and core (flow/config.mk: DIE_AREA 0 0 85.44 131.04, CORE_AREA
4.8 10.92 80.64 120.12; 158 sites, two tap spans and a tap, 10 rows), with
flow/pdn.tcl as it was (Metal4 stripes 1.44 wide every 19.2).
`make block`: 40 s, exit 0; `jetclock: 30 taps in 10 rows, at most 36.96 um
apart`.

| check | result |
|---|---|
| routed | FAIL, 6 of 7: uses all five row cells as drawn; LVS 280 devices match; KLayout DRC V1.a, 3 markers at (19.64, 65.52), (67.65, 76.44), (67.65, 54.60) |

The markers lie on rails under Metal4 stripes.  The PDN's Via1 array (three
cuts, 0.41 apart) overlaps a jc_bibuf_x4's own Via1 on the same rail, e.g.
x 19.515 to 19.705 against 19.585 to 19.775: one merged cut 0.26 wide.  The
old die had no jc_bibuf_x4 under a stripe; nothing kept it so.

## u5b-pitch-b, commit 8e4225b

flow/pdn.tcl puts a VDD and a VSS Metal4 stripe, one track wide, over each
tap column (0.48 and 1.44 into the tap).  `make cells`: 2 s, cells/*.tcl and
lef/ unchanged.  `make block`: 39 s, exit 0.

| check | result |
|---|---|
| routed | PASS, 7 of 7: uses all five row cells as drawn; LVS 280 devices match; KLayout DRC no violation |

- Instances: 884 (routed_instances): 8 jc_dlat_x1, 2 jc_bibuf_x4, 5
  jc_inv_x2, 30 jc_tap (3 a row, at x 4.80, 41.76 and 78.72), 839 jc_fill1.
- Die 85.44 × 131.04 µm, 11196.1 µm² (was 74.88 × 131.04, 9812.3 µm²);
  core 8281.7 µm²; 46.9 % of it taken after placement, before fill.
- Supply Via1 in 6_final.gds (KLayout count): 33 single cuts, all inside a
  jc_tap.
- Final report (6_finish.rpt): no max slew, capacitance or fanout
  violation; max capacitance slack 19.8 fF of 68.2 fF, max slew slack 1.60 ns
  of 2.51 ns, setup worst slack 7.63 ns at typ.
- `python -m pytest -q tests` on the same commit: 666 passed, 1 xfailed (the
  listed miss of tests/test_kirk_params.py), 85 s.

A first version of the stripes over the taps (1.44 wide, VDD and VSS on
alternate tap columns) was dropped before these runs: on a core of one span
pdngen refused it (PDN-0185, 38.88 µm of width for 38.4 µm of straps), so
both nets go into every column.
