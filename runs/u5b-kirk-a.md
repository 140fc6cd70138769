# Run u5b-kirk-a

`make kirk RUN=u5b-kirk-a JOBS=2` (`python -m jetclock build --all -j 2`, then
`python -m jetclock kirk --run u5b-kirk-a -j 2`), code of commit 27b1d01,
2026-12-23.  Since commit 72fb014 the library's jc_bibuf_x4 is binmos_md1 and
has no Q1, so the rise and ids benches are set on pu_drawn
(benches/pullup/drawn.sp), the BCD-5 port as drawn before unit 5b, on the
schematic: no wiring, the kit's source and drain areas.  The gummel, ft, caps
and rc benches are npn13G2 alone and unchanged.  38 ngspice runs, one thread
each, 2 at a time; 9.8 s with the cells' build, the kirk command alone 7.4 s
(14.3 CPU-seconds).  A second run wrote the same doc/kirk-model.md.

## Circuits

The command reads what pulls X up from each netlist before it simulates
(jetclock/kirkcircuit.py).  The extracted jc_bibuf_x4: 16 sg13_hv_pmos
fingers from VDD to X (93.44 µm) and no npn13G2 from VDD to X.  It is listed
as a miss, with no figure.  pu_binmos and pu_binmos_md1 have no Q1 either.
In pu_boot_driven, pu_boot_holder and pu_boot_stiff, MM1 feeds Q1's base
from bt, not VDD.  With `--circuit jc_bibuf_x4` or `--circuit pu_boot_stiff`
the command exits 2 before any ngspice run and writes no table:

```
jetclock: Kirk table: jc_bibuf_x4 (build/extracted/jc_bibuf_x4.spice) is not the model's circuit: no Q1: no npn13G2 has its collector on VDD and its emitter on X, so the rise is not the model's (section 4.2, assumption (a)); its pull-up is sg13_hv_pmos from VDD to X, 16 fingers, 93.44 µm
```

Before this change, the ids bench on the new extraction printed
`i_ds_ma = 0` (its source on b1 sat on a node of its own), `i_mm1_ma =
2.92338E-10` (X7 and X9 of the new extraction are a finger of MD1 and MG1)
and `c_1_ff = -0`.  It failed only because Q1's base current was missing.
rise.sp failed on the missing XQ1.

## Against run u5-kirk-b (the extracted BCD-5 cell)

β_F, I_KF, τ_F, C_C, C_CS, R_C, V_BE(on) and I_DS are unchanged (I_DS 0.1098
and 0.04115 mA at typ and slow).  C_1 is 14.40 and 14.71 fF against 17.08
and 17.59 fF: b1's wiring is gone.  The simulated rise is 256 ps against
277 ps at typ, 0.068 pF, and 4341 ps against 4360 ps at 100 pF (slow: 499
and 554 ps, 5918 and 5976 ps).  The model is short at every load, by 53.0 to
57.5 % at typ and 37.1 to 67.8 % at slow.  The model against its own
circuit (figure 4.1) is within 0.4 points of run u5-kirk-b at every row.

As printed:

```
kirk typ 0.068 pF: simulated 256 ps, model 109 ps (-57.5 %), (4.1) 105 ps (-59.0 %)
kirk typ 0.3 pF: simulated 279 ps, model 119 ps (-57.3 %), (4.1) 109 ps (-60.9 %)
kirk typ 1 pF: simulated 319 ps, model 139 ps (-56.5 %), (4.1) 121 ps (-61.9 %)
kirk typ 3 pF: simulated 407 ps, model 187 ps (-54.0 %), (4.1) 156 ps (-61.6 %)
kirk typ 10 pF: simulated 699 ps, model 329 ps (-53.0 %), (4.1) 280 ps (-60.0 %)
kirk typ 30 pF: simulated 1532 ps, model 687 ps (-55.1 %), (4.1) 634 ps (-58.6 %)
kirk typ 100 pF: simulated 4341 ps, model 1921 ps (-55.8 %), (4.1) 1867 ps (-57.0 %)
kirk slow 0.068 pF: simulated 499 ps, model 314 ps (-37.1 %), (4.1) 309 ps (-38.1 %)
kirk slow 0.3 pF: simulated 534 ps, model 326 ps (-38.9 %), (4.1) 312 ps (-41.5 %)
kirk slow 1 pF: simulated 588 ps, model 350 ps (-40.5 %), (4.1) 323 ps (-45.1 %)
kirk slow 3 pF: simulated 704 ps, model 392 ps (-44.4 %), (4.1) 353 ps (-49.9 %)
kirk slow 10 pF: simulated 1090 ps, model 530 ps (-51.4 %), (4.1) 457 ps (-58.1 %)
kirk slow 30 pF: simulated 2192 ps, model 853 ps (-61.1 %), (4.1) 759 ps (-65.4 %)
kirk slow 100 pF: simulated 5918 ps, model 1906 ps (-67.8 %), (4.1) 1809 ps (-69.4 %)
```

## Side figures

At typ, with b1 at V_BE(on) = 0.7931 V.  C_1 from ids.sp is 16.15, 14.40 and
12.56 fF at 10 MHz, 500 MHz (the bench's) and 3 GHz.  From
tests/cases/kirk/c1_ramp.sp it is 14.42 fF at 0.1 V/ns (the case's rate) and
11.53 fF at 1 V/ns.

## CI's target

`make cells JOBS=2` then `make build/kirk JOBS=2` (`python -m jetclock kirk
--run ci --out build/kirk-model.md -j 2`): exit 0, the stage 0.18 min (11 s).
build/kirk-model.md has the same figures as doc/kirk-model.md.
