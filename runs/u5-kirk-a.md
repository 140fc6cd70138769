# Run u5-kirk-a

`python -m jetclock kirk --run u5-kirk-a` on the extracted jc_bibuf_x4 of
`python -m jetclock build --all` (unchanged since run u4-ci-final), code of
commit 1f46603, 2026-12-23.  38 ngspice runs, one thread each, 8 at a time:
benches/kirk/gummel, ft, caps, rc and ids at typ and slow, then rise.sp and
fig41.sp at each corner and each of seven loads (0.068 to 100 pF).  4.0 s on
8 cores (16.2 CPU-seconds); a second run gave the same figures.

doc/kirk-model.md holds every figure as written; as printed:

```
kirk typ 0.068 pF: simulated 277 ps, model 129 ps (-53.6 %), (4.1) 124 ps (-55.1 %)
kirk typ 0.3 pF: simulated 300 ps, model 139 ps (-53.7 %), (4.1) 129 ps (-57.1 %)
kirk typ 1 pF: simulated 339 ps, model 158 ps (-53.4 %), (4.1) 141 ps (-58.4 %)
kirk typ 3 pF: simulated 426 ps, model 207 ps (-51.5 %), (4.1) 176 ps (-58.7 %)
kirk typ 10 pF: simulated 717 ps, model 348 ps (-51.4 %), (4.1) 299 ps (-58.3 %)
kirk typ 30 pF: simulated 1550 ps, model 707 ps (-54.4 %), (4.1) 654 ps (-57.8 %)
kirk typ 100 pF: simulated 4360 ps, model 1940 ps (-55.5 %), (4.1) 1886 ps (-56.7 %)
kirk slow 0.068 pF: simulated 554 ps, model 374 ps (-32.4 %), (4.1) 369 ps (-33.3 %)
kirk slow 0.3 pF: simulated 591 ps, model 387 ps (-34.5 %), (4.1) 373 ps (-36.9 %)
kirk slow 1 pF: simulated 645 ps, model 411 ps (-36.3 %), (4.1) 383 ps (-40.6 %)
kirk slow 3 pF: simulated 761 ps, model 452 ps (-40.6 %), (4.1) 413 ps (-45.7 %)
kirk slow 10 pF: simulated 1147 ps, model 591 ps (-48.5 %), (4.1) 518 ps (-54.9 %)
kirk slow 30 pF: simulated 2250 ps, model 914 ps (-59.4 %), (4.1) 819 ps (-63.6 %)
kirk slow 100 pF: simulated 5976 ps, model 1967 ps (-67.1 %), (4.1) 1869 ps (-68.7 %)
```
