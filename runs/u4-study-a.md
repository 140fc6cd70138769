# Run u4-study-a

`python -m jetclock study dlat_side --corner typ`: the extracted jc_dlat_x1
(`python -m jetclock build --all`, `signoff extract`) and sg13g2_dlhq_1
(`signoff extract signoff/jetclock.toml sg13g2_dlhq_1`) side by side, 20 fF
each, 100 ps input slews, at typ (tt, 1.20 V, 25 C).  Code of commit 34137d3,
the deck of 38b3256, 2026-12-22, one ngspice session (3.3 min).
doc/study.md tabulates the figures (bi: jc_dlat_x1, kit: sg13g2_dlhq_1).  As
printed:

```
dlat_side typ: bi_d_q_ps = 1283.97
dlat_side typ: kit_d_q_ps = 265.002
dlat_side typ: bi_gate_q_ps = 1321.13
dlat_side typ: kit_gate_q_ps = 254.249
dlat_side typ: bi_energy_pj = 0.195356
dlat_side typ: kit_energy_pj = 0.0853567
dlat_side typ: bi_setup_ps = 487.428
dlat_side typ: kit_setup_ps = 123.048
dlat_side typ: bi_hold_ps = -321.532
dlat_side typ: kit_hold_ps = -27.0996
```
