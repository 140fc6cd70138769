# Run u5c-offgrid-a

`python -m jetclock offgrid --corner typ --cell jc_dlat_x1` in the working
tree at commit ee39937 (liberty/jc_typ.lib of run u5c-char-a, whose delay and
slew tables are those of run u5c-char-b), build/extracted/ from `make
cells`; seed 1, 160 points, one ngspice thread; 2026-12-23; 739 s.  The
first draw over jc_dlat_x1's tables (issue 17, item 4): D→Q (GATE held at 1)
and GATE→Q (its opening edge), each point simulated by the characteriser's
own deck and set against bilinear interpolation of the table.

| table | worst % | worst ps | slew ns | load pF | median abs % | misses |
|---|---|---|---|---|---|---|
| D→Q cell_rise | 0.50 | 8.5 | 0.8726 | 0.001202 | 0.09 | 0 |
| D→Q cell_fall | 0.30 | 5.5 | 0.8726 | 0.001202 | 0.04 | 0 |
| D→Q rise_transition | -0.44 | -0.6 | 0.1374 | 0.02702 | 0.10 | 0 |
| D→Q fall_transition | -0.30 | -0.3 | 0.2395 | 0.4498 | 0.11 | 0 |
| GATE→Q cell_rise | -1.09 | -27.2 | 1.957 | 0.01474 | 0.09 | 0 |
| GATE→Q cell_fall | 0.08 | 1.7 | 0.4331 | 1.974 | 0.02 | 0 |
| GATE→Q rise_transition | -0.46 | -0.6 | 0.1374 | 0.02702 | 0.10 | 0 |
| GATE→Q fall_transition | -0.40 | -0.5 | 0.143 | 0.551 | 0.11 | 0 |

offgrid_misses = 0 (a miss is past both 5 % and 2 ps).  Not run at slow.
