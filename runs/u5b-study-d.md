# Run u5b-study-d

`python -m jetclock study dlat_side --corner typ`: the extracted jc_dlat_x1
(69 sites, the redrawn jc_bibuf_x4 inside, `make cells JOBS=2`) and
sg13g2_dlhq_1 (`signoff extract signoff/jetclock.toml sg13g2_dlhq_1`) side
by side, 20 fF each, 100 ps input slews, at typ (tt, 1.20 V, 25 C).  Code of
commit e40a551, the deck of 38b3256, 2026-12-23, one ngspice session at one
thread.  doc/study.md tabulates the figures (bi: jc_dlat_x1, kit:
sg13g2_dlhq_1).  As printed:

```
dlat_side typ: bi_d_q_ps = 1473.87
dlat_side typ: kit_d_q_ps = 264.993
dlat_side typ: bi_gate_q_ps = 1619.52
dlat_side typ: kit_gate_q_ps = 254.249
dlat_side typ: bi_energy_pj = 0.577803
dlat_side typ: kit_energy_pj = 0.0853556
dlat_side typ: bi_setup_ps = 1051.41
dlat_side typ: kit_setup_ps = 123.048
dlat_side typ: bi_hold_ps = -834.962
dlat_side typ: kit_hold_ps = -27.0996
```
