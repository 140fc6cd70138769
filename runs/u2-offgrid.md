# Run u2-offgrid

`python -m jetclock offgrid --corner C --points 160 --seed S` on jc_inv_x2 (the
only cell with tables; jc_tap and jc_fill1 have none), corners typ and slow.
Points: 160 a run, each in a grid cell picked at random and at a random place
inside it (`jetclock/char/offgrid.py`, seed string `S/jc_inv_x2`). Each point is
simulated on build/extracted/jc_inv_x2.spice in one ngspice session (one thread,
the characteriser's circuits and point lines) and compared with bilinear
interpolation of the corner's Liberty. A point misses when the table is off by
more than both 5 % and 2 ps of ngspice (signoff's arcs limits). "Worst" is the
point that uses the greatest share of that allowance; "median" is of |error %|.
Errors are table − ngspice.

| run | Liberty | code | seeds |
|---|---|---|---|
| u2-offgrid-before | liberty/ of faddf7c (max_capacitance 0.12 pF, kit's load shares) | d7124f2 (seed 1), 5a08cb2 with `--lib` (seeds 2-4) | 1, 2, 3, 4 |
| u2-offgrid-rated | liberty/ of 9156c8f (rated max_capacitance 0.0917 pF, kit's load shares) | 9156c8f | 1 |
| u2-offgrid-after | liberty/ of 5a08cb2 (0.0917 pF, load shares 0.04, 0.1, 0.2, 0.35, 0.6, 1) | 5a08cb2 | 1, 2, 3, 4 |

## u2-offgrid-before, seed 1

| corner | table | worst | at slew, load | median | misses |
|---|---|---|---|---|---|
| typ | cell_rise | −4.85 %, −29.3 ps | 1.521 ns, 2.625 fF | 0.06 % | 0 |
| typ | cell_fall | −4.68 %, −12.4 ps | 0.4731 ns, 5.031 fF | 0.22 % | 0 |
| typ | rise_transition | +6.32 %, +5.3 ps | 0.2112 ns, 3.935 fF | 0.08 % | 3 |
| typ | fall_transition | +6.36 %, +2.8 ps | 0.1307 ns, 3.566 fF | 0.58 % | 1 |
| slow | cell_rise | −2.55 %, −27.2 ps | 1.521 ns, 2.625 fF | 0.02 % | 0 |
| slow | cell_fall | −2.63 %, −13.2 ps | 0.7737 ns, 3.014 fF | 0.05 % | 0 |
| slow | rise_transition | +5.37 %, +9.2 ps | 0.7737 ns, 3.014 fF | 0.00 % | 1 |
| slow | fall_transition | +4.87 %, +3.2 ps | 0.2112 ns, 3.935 fF | 0.08 % | 0 |

Misses (typ): rise_transition at 0.21125 ns, 3.9349 fF: table 89.8 ps, ngspice
84.4 ps (+6.32 %, +5.3 ps); at 0.20014 ns, 2.5416 fF: 73.0 / 69.2 ps (+5.53 %);
at 0.21903 ns, 5.2134 fF: 104.4 / 98.7 ps (+5.80 %); fall_transition at 0.13073
ns, 3.5665 fF: 46.9 / 44.1 ps (+6.36 %, +2.8 ps). Slow: rise_transition at
0.77374 ns, 3.0135 fF: 180.0 / 170.8 ps (+5.37 %, +9.2 ps).

Seeds 2 to 4 on the same Liberty: typ 3, 4 and 1 misses, slow 1, 1 and 1. Seed 2
reproduces the miss reported before this unit: typ cell_rise at 2.1926 ns, 3.3097
fF, table 738.8 ps, ngspice 780.3 ps (−5.31 %, −41.4 ps), and cell_fall at the same
point, 578.7 / 609.7 ps (−5.09 %, −31.0 ps). Every miss of every seed lies between
the first two loads (1 fF and 9.36 fF).

## u2-offgrid-rated, seed 1

With the rated 0.0917 pF the kit's shares put the second load at 7.15 fF: typ
still misses 3 (rise_transition +5.47 %, +4.2 ps at 0.2112 ns, 3.159 fF; +5.39 %,
+4.7 ps at 0.219 ns, 4.100 fF; fall_transition +5.22 %, +2.1 ps at 0.1307 ns,
2.888 fF); slow none (worst rise_transition +3.95 %, +6.3 ps).

## u2-offgrid-after, seed 1

| corner | table | worst | at slew, load | median | misses |
|---|---|---|---|---|---|
| typ | cell_rise | −2.51 %, −13.1 ps | 0.9059 ns, 5.739 fF | 0.07 % | 0 |
| typ | cell_fall | −2.44 %, −9.9 ps | 0.9059 ns, 5.739 fF | 0.62 % | 0 |
| typ | rise_transition | +3.67 %, +3.8 ps | 0.2431 ns, 5.373 fF | 0.32 % | 0 |
| typ | fall_transition | +3.11 %, +3.3 ps | 0.2627 ns, 12.38 fF | 0.88 % | 0 |
| slow | cell_rise | −1.48 %, −18.8 ps | 1.627 ns, 6.918 fF | 0.02 % | 0 |
| slow | cell_fall | −1.46 %, −8.9 ps | 0.9059 ns, 5.739 fF | 0.09 % | 0 |
| slow | rise_transition | +4.17 %, +10.0 ps | 0.9059 ns, 5.739 fF | 0.00 % | 0 |
| slow | fall_transition | +3.79 %, +2.0 ps | 0.219 ns, 2.346 fF | 0.27 % | 0 |

Seeds 2 to 4: no miss at either corner; the greatest worst is slow rise_transition,
seed 3, +4.20 % (+4.3 ps at 0.4307 ns, 1.15 fF). The medians of typ cell_fall and
fall_transition rose from 0.22 % and 0.58 % to 0.62 % and 0.88 % (wider steps at
the heavy end); every median stays under 1 %.

## Not run

The fast corner (the check asked for typ and slow); other seeds than 1 to 4.
