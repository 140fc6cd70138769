# Run u4-dlat-char

jc_dlat_x1 characterised at typ, slow and fast on a development netlist, on
branch dlatchar before the cell's layout exists.  Code of the commit that adds
this report; 2026-12-22; the three corners side by side, one core each.

## Netlist

Not an extraction: build/extracted/jc_dlat_x1.spice was written by hand for
this run from netlists/jc_dlat_x1.cdl (each M device as an X call of the kit's
sg13_hv_nmos or sg13_hv_pmos, without wiring capacitance) followed by the
extracted jc_bibuf_x4 of main's build.  Every figure below changes when the
drawn cell's extraction replaces it.  jc_dlat_x1 was listed in
jetclock.layout.CELLS, with a width of 64 sites, for the run only; neither is
committed.

## Commands and times

    PYTHONPATH=. python -m jetclock char --corner C --out OUT      # OUT: a scratch folder

| corner | whole command (wall, s) | jc_dlat_x1 in the session (s) |
|---|---|---|
| typ | 305 | 264 |
| slow | 334 | 290 |
| fast | 342 | 298 |

The session's transients for jc_dlat_x1: 2 × 49 table points, 596
constraint trials (36 setup and hold bisections, 6 pulse bisections, each
with its two ends), 7 quiet-edge runs, 6 DC sweeps for the held states.
The rating and rated half period sessions (slow) add 3 s.

## Figures (ns; pF; pW)

Setup of D to GATE falling; rows D slew, columns GATE slew, both 0.0186,
0.6408, 2.5074 ns.

| corner | setup, D rise | setup, D fall | hold, D rise | hold, D fall |
|---|---|---|---|---|
| typ | 0.506 0.445 1.485 / 0.764 0.656 1.574 / 1.805 1.612 1.717 | 0.416 0.734 2.045 / 0.705 1.025 2.302 / 1.673 2.04 3.168 | −0.223 −0.23 −0.279 / −0.509 −0.43 −0.442 / −1.5 −1.311 −1.217 | −0.265 −0.561 −1.244 / −0.567 −0.855 −1.517 / −1.45 −1.745 −2.639 |
| slow | 1.143 0.764 1.691 / 1.402 1.026 1.834 / 2.587 2.256 2.707 | 0.698 1.055 2.272 / 1.016 1.375 2.596 / 2.189 2.555 3.75 | −0.578 −0.416 −0.876 / −0.851 −0.696 −0.912 / −2.091 −1.835 −1.497 | −0.46 −0.797 −1.916 / −0.799 −1.137 −2.248 / −2.011 −2.341 −3.435 |
| fast | 0.32 0.421 1.439 / 0.55 0.549 1.554 / 1.119 1.093 1.8 | 0.328 0.641 1.956 / 0.576 0.88 2.151 / 1.087 1.507 2.718 | −0.144 −0.163 −0.22 / −0.393 −0.364 −0.416 / −0.921 −0.867 −1.049 | −0.208 −0.435 −0.741 / −0.457 −0.675 −0.964 / −0.932 −1.198 −1.989 |

| corner | GATE min_pulse_width at 0.0186, 0.6408, 2.5074 | D→Q rise, fall at 0.0186 ns, 1 fF | GATE→Q rise, fall at 0.0186 ns, 1 fF | D→Q, GATE→Q rise at index (3, 3) |
|---|---|---|---|---|
| typ | 0.61, 1.077, 4.18 | 1.155, 1.240 | 1.254, 1.270 | 1.333, 1.484 |
| slow | 1.282, 1.457, 4.18 | 2.458, 2.541 | 2.604, 2.572 | 2.718, 2.957 |
| fast | 0.412, 1.069, 4.18 | 0.711, 0.857 | 0.797, 0.895 | 0.826, 0.947 |

At the two greater GATE slews the full-swing pulse (two ramps and 1 ps)
already passes, so the figure is that pulse.

| corner | D cap rise, fall | GATE cap rise, fall | mean leakage | leakage, six states |
|---|---|---|---|---|
| typ | 0.01938, 0.01938 | 0.00795, 0.00793 | 6.30 | 5.63 to 7.05 |
| slow | 0.01721, 0.01720 | 0.00705, 0.00705 | 4.09 | 3.51 to 4.68 |
| fast | 0.02182, 0.02185 | 0.00892, 0.00888 | 3271 | 2927 to 3494 |

max_capacitance of Q: 0.0678 pF (rule of jetclock/char/cells.py, at slow:
D→Q rise slew 2.503 ns and GATE→Q 2.505 ns at that load and the greatest
input slew).  D's rated half periods: min_pulse_width_high 9.21 ns,
min_pulse_width_low 7.809 ns.  Verilog (typ, index (3, 3) and constraint
index 1): (D => Q) = (1.333, 1.366); (posedge GATE => (Q +: D)) = (1.484,
1.430); $setuphold(negedge GATE, D, 1.025, −0.430); $width(posedge GATE,
1.077).

## Bracket and step studies

The bracket's passing end first left 1.0 ns between D's ramp and GATE's:
at slow with both slews 0.0186 ns the setup trial there was 10.4 % late
(2712.58 ps against 2458.09 ps), and the session failed.  A sweep of the
setup at slow (D rise, both ramps 31 ps, 1 fF): 1.0 ns, 2755 ps; 1.2 ns,
2529 ps (+2.9 %); 1.4 ns, 2441 ps; 2.0 ns, 2471 ps; 2.5 ns and more, 2458 ps.
open_ns is therefore 2.0 ns.

The longest step of a trial, as a share of its window, at typ over four
points (setup D rise c0r0, setup D fall c2r0, hold D rise c0r2, pulse D = 1
c0), in ps:

| share | figures | session (70 transients) |
|---|---|---|
| 1/2000 | 506, 1673, −280, 612 | 53.6 s |
| 1/400 | 506, 1673, −280, 610 | 23.4 s |
| 1/200 | 501, 1673, −279, 605 | 18.4 s |
| 1/500 (this run) | 506, 1673, −279, 610 | — |

## The held states

Transients do not reach the held states' leakage: with GATE = 0 the
keeper's stack node settles through a transistor in subthreshold for
microseconds (typ, Q = 0: 19 nW at 2 ns, 271 pW at 100 ns; the state's DC
figure is 5.6 pW).  A nodeset on the storage node lost the stored level at
slow and fast.  Each held state is therefore the last point of a DC sweep
that carries the level from a transparent state (100 steps), and its output
level is checked.

## signoff

`signoff run CONFIG --only liberty,logic,arcs`, CONFIG a scratch
copy of signoff/jetclock.toml with jc_dlat_x1 in [library] cells and the
libraries and models of this run: liberty PASS (75 of 75, OpenSTA and Yosys
read all three corners; jc_dlat_x1's pins, senses, completeness and specify
pass).  logic and arcs stop at jc_dlat_x1: "layout of jc_dlat_x1: there is
no file build/gds/jc_dlat_x1.gds" (3 items each; the other cells pass).

## Benches on the development netlist

`python -m jetclock benches --out OUT`, then each deck by
hand with the slow models: swing.sp vol_frac 0.0174, voh_frac 0.980;
vce.sp at 1.32 V, vce_max_v 1.370 V (−40 °C) and 1.369 V (125 °C); both
decks hold jc_bibuf_x4 and jc_dlat_x1.
