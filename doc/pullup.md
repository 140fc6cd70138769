# The port's pull-up

Unit 5a of the plan (architecture, section 2a; design review T1, T2, T8,
T10, T14, T16 to T18 and T20).  jc_bibuf_x4 rises 3.64 ns into 1 pF at typ
(doc/study.md, run u3-study-g): Q1 stops near VDD − VBE and the small MM7
carries the rest, so its rated load is 68.2 fF and one cell clocks two
flip-flops.  Every BiCMOS output stage still to come inherits the pull-up,
so it is chosen here, on the schematic; nothing is redrawn (unit 5b).

Every figure below is from run u5a-pullup-f (runs/u5a-pullup-f.md, written by
`python -m jetclock pullup --run u5a-pullup-f --wiring drawn --wiring binmos
--wiring binmos_md1 --wiring boot_driven` at commit 33e0dc2): the schematics
of benches/pullup/ with the kit's models at the locked corners.

## Candidates

Each is a hand-written subcircuit with jc_bibuf_x4's ports (A X VDD VSS),
started from the drawn port's sizes.  Its comment lines give its design, the
sites it adds and the drawn nets whose wiring its new nets take (below).

- **drawn**: jc_bibuf_x4 as drawn (netlists/jc_bibuf_x4.cdl), the baseline.
- **binmos** (the plan's candidate (b), a BiNMOS pull-up): Q1, MM1, MM2, MM5
  and MM7 go; a PMOS MP (93.5/0.40 µm, 17 fingers of 5.5 µm) pulls X to VDD,
  its gate gp = !A from an inverter on A itself (MD0 16 µm, MD1 5.5 µm).
  The kick is bounded by the pre-driver's asymmetry: gp falls fast (a fast
  rise of X) and rises slowly, so that MP lets go only while Q2 already
  pulls X down.  Q2 and its NAND-fed base are kept, the feed made larger
  (MM6 5.5 µm, the NAND's PMOS 2 and 1 µm, NMOS 3 µm), MM8 4 µm.
- **binmos_md1**: binmos with MD1 doubled (two fingers of 5.5 µm), found in
  this study: with one finger, MP is still on when the NAND stops Q2's feed,
  and after a slow input edge X falls and comes back (below).
- **boot_stiff** (the plan's candidate (a), first variant): a MOS capacitor
  MC (sg13_hv_pmos 22.5/2.0 µm, 45 µm² of gate, gate on X, source, drain and
  body on bt) lifts bt, MM1's source and well, and so Q1's base above VDD as
  X rises; MM7 and MM8 at 12 and 6 µm.  MM5 is left out: it joins X to b1,
  which the bootstrap lifts past VDD.  The precharge PMOS MP is gated by pg,
  an inverter of an supplied from bt, rather than by X, on which it would
  conduct while bt is lifted.
- **boot_holder** (candidate (a), second variant): as boot_stiff with MM8 at
  4 µm, plus a holder PMOS MH (1 µm) that ties bt to VDD once X is high,
  gated by an inverter of X supplied from bt.
- **boot_driven** (a further bootstrap): the capacitor's lower plate is a
  node d = !an of its own inverter (MD1 4 µm, MD2 0.5 µm), not X, so X
  carries no capacitor to bt; MC 12/2.0 µm (24 µm²); MD2 is weak so that d
  falls slowly and MP keeps bt near VDD when X falls.

## How each is judged

- **Vce** at the Vce row's own points: the slow Liberty's least and greatest
  input slew (18.6 ps and 2.5074 ns), no load, 1 fF and the candidate's
  rated load; 1.32 V; −40 and 125 °C; typ, slow and fast: 36 points (24 where
  there is no rated load).  The deck is `jetclock.benches.schematic_vce_deck`,
  the Vce generator for a schematic: it reads each npn13G2's collector and
  emitter from the schematic, so a bootstrapped base or a dropped Q1 is read
  as it is.  At each point it also prints each npn13G2's greatest reverse
  V(E) − V(B), X's extremes, X's rebound and the greatest forward bias of a
  diffusion over its body in any NWell not on VDD (the bt well).
- **Vce margin**: 1.40 V less the worst Vce, less 12 mV (the drawn port's
  shift from 1.360 V on the schematic to 1.3716 V extracted, run u3-ci), less
  12 mV more for a candidate with nets the drawn cell lacks.  The finalists
  are also run with the drawn cell's extracted wiring added (+wiring: the
  net-to-net capacitances of build/extracted/jc_bibuf_x4.spice between the
  nets a candidate shares with it, each new net taking the wiring of the
  drawn net its schematic names: bt as b1; gp and d as an; pg as g).  Such a
  run adds no shift, and a candidate takes the lesser of the two margins and
  is barred by whatever bars either run.  On the drawn port the +wiring run
  reads 1.3697 V at typ, −40 °C, where the extracted cell reads 1.3716 V at
  the same corner and temperature (run u3-ci).
- **Rated load**: the rule of jetclock/char/cells.py at slow with a 2.5074 ns
  input, the greatest load at which each edge passes from 20 to 80 % (or 80
  to 20 %) within 2.5074 ns, found by bisection from 1 fF to 8 pF to 1 %.  A
  candidate whose rule fails at 1 fF has no rated load.
- **Rated half periods** by the rule of jetclock/char/pulse.py at slow and the
  rated load; **swing** at the rated load and half periods at typ, slow and
  fast, read where the next edge starts, as benches/swing.sp does.
- **Rebound**: at each Vce point, how far X goes back past 0.10 VDD of its
  new rail once it has come within it, of VDD.  0.10 VDD is the icg_glitch
  row's bound on a clock output's excursion, which a clock buffer is held to
  here; a return within ngspice's reltol (0.001 of VDD) counts as none.
- **1 pF** 50 % delays at typ and slow (100 ps input) and the **0.5 pF** slew at
  slow (2.5074 ns input); **A's capacitance** at typ, the charge of A's
  source over the 1 pF edge and 2 ns more, over VDD; **static current** in
  both states (the bibuf_idd rows' 100 nA); the 20 to 80 % slew at typ into
  N flip-flops' clock load, each 16.26 fF (a jc_dlat_x1 GATE, 7.34 fF, and
  its master's jc_inv_x2 A, 8.92 fF) and 2.5 fF of wire, with a 100 ps
  input, for N = 1, 2, 3, 4, 6 and 8: **flip-flops** is the greatest N whose
  slews, and every smaller N's, are within 150 ps.
- **Choice**, in the plan's order: a candidate may be chosen only with a
  positive Vce margin, no well diffusion past 0.4 V, no rebound, static
  current within 100 nA, swing within 0.05 and 0.95 of VDD, and a rated
  load; among those, the rated load against its target decides, then the
  1 pF delays, then the area, each counted up to its target, and last the
  Vce margin.

Targets (architecture, section 2a): at typ into 1 pF, rise and fall each
≤ 1.0 ns; at slow a rated load ≥ 0.5 pF; area ≤ 325.5 µm², 15 % over the
drawn 283.05 µm², that is 62 sites of 0.48 × 10.92 µm.

## Summary

| candidate | worst Vce | where | margin | worst VEB | well forward | X lowest | X rebound | A's capacitance | rated load | 1 pF rise, fall typ | 1 pF rise, fall slow | 0.5 pF slew slow | static | swing | flip-flops | sites | area |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| binmos | 1.3312 V | slow 125 °C, 18.6 ps, none, Q2 | 44.8 mV | 0.181 V | — | -0.220 V | 0.216 | 51.7 fF | 2017 fF | 0.717, 0.730 ns | 1.393, 1.380 ns | 0.689 ns | 12.3 nA | 0.0438 to 0.9800 | 8 | 54 + 6 | 314.50 µm² |
| binmos_md1 | 1.3511 V | slow 125 °C, 18.6 ps, none, Q2 | 24.9 mV | 0.183 V | — | -0.221 V | 0.000 | 60.2 fF | 2017 fF | 0.722, 0.712 ns | 1.399, 1.355 ns | 0.688 ns | 12.3 nA | 0.0200 to 0.9800 | 8 | 54 + 8 | 324.98 µm² |
| boot_driven | 1.3384 V | slow -40 °C, 18.6 ps, none, Q2 | 37.6 mV | 1.334 V | 0.154 V | -0.011 V | 0.753 | 20.1 fF | none | 0.688, 0.875 ns | 1.314, 1.709 ns | 0.638 ns | 3.31 nA | 0.0001 to 0.9801 | 0 | 54 + 36 | 471.74 µm² |
| boot_holder | 1.3617 V | fast 125 °C, 18.6 ps, none, Q2 | 14.3 mV | 1.322 V | 0.785 V | -0.039 V | 0.414 | 11.9 fF | none | 0.652, 0.970 ns | 1.345, 1.915 ns | 0.450 ns | 2.88 nA | 0.0165 to 0.9800 | 8 | 54 + 69 | 644.72 µm² |
| boot_stiff | 1.3552 V | fast 125 °C, 18.6 ps, none, Q1 | 20.8 mV | 1.312 V | 0.563 V | -0.035 V | 0.335 | 20.1 fF | 3445 fF | 0.612, 0.825 ns | 1.292, 1.607 ns | 0.465 ns | 2.86 nA | 0.0257 to 0.9416 | 8 | 54 + 67 | 634.23 µm² |
| drawn | 1.3597 V | slow -40 °C, 18.6 ps, none, Q2 | 28.3 mV | 1.287 V | — | -0.034 V | 0.000 | 11.9 fF | 61.87 fF | 3.661, 1.069 ns | 12.329, 2.122 ns | 12.433 ns | 2.24 nA | 0.0197 to 0.9800 | 0 | 54 + 0 | 283.05 µm² |
| drawn+wiring | 1.3697 V | typ -40 °C, 18.6 ps, none, Q1 | 30.3 mV | 1.260 V | — | -0.050 V | 0.000 | 14.4 fF | 52.83 fF | 3.847, 1.375 ns | 12.716, 2.818 ns | 12.636 ns | 2.24 nA | 0.0196 to 0.9800 | 0 | 54 + 0 | 283.05 µm² |
| binmos+wiring | 1.3315 V | slow 125 °C, 18.6 ps, none, Q2 | 68.5 mV | 0.171 V | — | -0.214 V | 0.206 | 54.8 fF | 2017 fF | 0.731, 0.910 ns | 1.417, 1.775 ns | 0.693 ns | 12.3 nA | 0.0245 to 0.9800 | 8 | 54 + 6 | 314.50 µm² |
| binmos_md1+wiring | 1.3700 V | slow -40 °C, 18.6 ps, none, Q2 | 30.0 mV | 0.174 V | — | -0.215 V | 0.000 | 63.3 fF | 2017 fF | 0.735, 0.896 ns | 1.423, 1.763 ns | 0.693 ns | 12.3 nA | 0.0200 to 0.9800 | 8 | 54 + 8 | 324.98 µm² |
| boot_driven+wiring | 1.3398 V | fast 125 °C, 18.6 ps, none, Q1 | 60.2 mV | 1.324 V | 0.179 V | -0.020 V | 0.257 | 22.4 fF | 1044 fF | 0.973, 1.206 ns | 2.081, 2.446 ns | 1.714 ns | 3.31 nA | 0.0349 to 0.9800 | 0 | 54 + 36 | 471.74 µm² |

## The choice

- binmos: not chosen: with the drawn wiring, X goes back 0.206 of VDD past the band of 0.1 VDD around its new rail after entering it; X goes back 0.216 of VDD past the band of 0.1 VDD around its new rail after entering it
- boot_driven: not chosen: with the drawn wiring, X goes back 0.257 of VDD past the band of 0.1 VDD around its new rail after entering it; not rated: the rated-load rule fails already at the least load, 1 fF; X goes back 0.753 of VDD past the band of 0.1 VDD around its new rail after entering it
- boot_holder: not chosen: not rated: the rated-load rule fails already at the least load, 1 fF; a diffusion forward-biases its well by 0.785 V, past 0.4 V; X goes back 0.414 of VDD past the band of 0.1 VDD around its new rail after entering it
- boot_stiff: not chosen: a diffusion forward-biases its well by 0.563 V, past 0.4 V; X goes back 0.335 of VDD past the band of 0.1 VDD around its new rail after entering it; swing 0.0257 to 0.9416 of VDD at its rated use
- drawn: eligible, behind binmos_md1 on rated load (1.000 against 0.124 of the target)
- binmos_md1: chosen, Vce margin 24.9 mV; meets every target

**binmos_md1 is chosen.**  Two candidates have no bar, the drawn port and
binmos_md1, and binmos_md1 meets every target on the schematic.

- Vce: 1.3511 V at worst (slow, 125 °C, 18.6 ps, no load, on Q2), 31 mV
  above the supply; with the drawn wiring 1.3700 V (slow, −40 °C).  Margin
  24.9 mV after both allowances, 30.0 mV with the wiring.  The wiring moved
  its worst by 19 mV, more than the drawn port's 12 mV shift: the two
  allowances together (24 mV) cover it, and unit 5b judges the extracted
  cell.
- Rated load 2.017 pF (the rise slew binds), against 61.9 fF for the drawn
  schematic.  At typ it holds eight flip-flops within 150 ps (148 ps rise
  slew at eight); the drawn port holds none (740 ps at one).
- 1 pF: 0.722 ns rise and 0.712 ns fall at typ (the drawn port: 3.661 and
  1.069 ns), 1.399 and 1.355 ns at slow.  With the drawn wiring the fall at
  typ is 0.896 ns, within 1.0 ns: the fall is Q2's feed, which the wiring on
  b2 and g slows most.
- Area: 62 sites, 324.98 µm² (an estimate from finger counts, below).
- What it costs, for unit 5b to carry:
  - A's capacitance is 60.2 fF at typ (the drawn port: 11.9 fF), most of it
    MD0 and MD1.  jc_dlat_x1's latch core drives A inside the cell and must
    be resized with it; a net that drives two of them sees 120 fF.
  - X undershoots to −0.221 V unloaded (fast, −40 °C, 18.6 ps): Q2's
    collector-substrate junction and MM8's drain are then forward-biased by
    0.22 V, under the 0.4 V taken for the bt well.
  - Static current 12.3 nA at fast with X low (100 nA allowed).
  - MP's 5.5 µm fingers leave 1.64 µm of channel above the NMOS row (the
    drawn cell's 4 µm fingers leave 3.14 µm), so some lanes must cross the
    PMOS on Metal2.
  - Q1 and the thesis's emitter-follower pull-up are gone: the cell is
    BiNMOS, not BCD-5.  The Kirk-effect table (doc/kirk-model.md) models Q1's
    rise, which the redrawn jc_bibuf_x4 no longer has.

## What the other candidates show

- **binmos**: 44.8 mV of margin, but X rebounds 0.216 of VDD at typ, 125 °C,
  with a 2.5074 ns input and no load (0.120 at fast, 125 °C, 18.6 ps): after
  a slow input edge the NAND stops Q2's feed once X is low while gp, on its
  single weak MD1, is still rising and MP still conducts, so X falls and
  then climbs back (a probe of that point: the schematic alone, driven by
  the same input, with gp, g and X printed).  Its swing at the rated
  use is 0.0438 low at fast; binmos_md1's, 0.0200.
- **drawn**: 28.3 mV of margin, but a rated load of 61.9 fF and a 1 pF rise
  of 3.66 ns: the starting point of T1.
- **boot_driven**: its bt well stays within 0.154 V, with 37.6 mV of Vce
  margin and 0.688 and 0.875 ns into 1 pF at typ, but it has no rated load:
  at slow, 1 fF and a 2.5074 ns input, X falls to 0.015 V and climbs back to
  0.38 V for about 3 ns (rebound 0.753 of VDD at its worst point).  A probe
  of that trial's deck shows b1 at 0 throughout, b2 left between 0.9 and
  0.5 V for about 4 ns after X has fallen, above X, and an2 under 0.5 V, so
  MM8 is not yet on: X climbs while Q2's base stands above its collector,
  and falls again once an2 passes about 0.7 V.  Its bootstrap adds 36
  sites.
- **boot_holder**: no rated load (at 1 fF and 2.5074 ns its rise is 0.18 V
  short of 80 % 2.5 ns after 20 %), and X's fall pulls bt 0.785 V below VDD.
- **boot_stiff**: rated load 3.445 pF and 0.612 and 0.825 ns into 1 pF at
  typ, the fastest rise of all, but X's fall pulls bt 0.563 V below VDD, X
  rebounds 0.335 of VDD, and at its rated use the high level is 0.9416 of
  VDD.
- Q1's reverse emitter-base bias, V(X) − V(b1) at its greatest, exceeds the
  drawn port's 1.287 V in every bootstrap: 1.334 V (boot_driven), 1.322 V
  (boot_holder), 1.312 V (boot_stiff), against the 1.6 V vbe_max of
  npn13G2's model card.  The binmos candidates have no Q1; Q2's greatest is
  0.183 V.
- The bootstraps bound the unloaded kick (1.3384 to 1.3617 V against the
  plan's spike at 1.47 to 1.48 V), but none of them bounds both the bt well
  and the rebound.

## The capacitor's form

A 200 fF cmim (1.5 fF/µm² in the kit's model) is 133 µm², an 11.55 µm
square, taller than the 10.92 µm row; within the row, with MIM.c's 0.60 µm
of Metal5 around it, it can be 9.7 × 13.8 µm over the two npn13G2, adding
no site but blocking Metal5 over its area.  The bootstrapped candidates use
a thick-oxide MOS capacitor instead, an sg13_hv_pmos in the bt well with its
gate on the driven node.  In the 2.6 µm of P+Activ that a bt well below the
VDD band allows (NW.b1's 1.80 µm to the band), its 24 or 45 µm² of gate at
L = 2 µm take 11.9 or 23.8 µm of the row, most of each bootstrap's added
sites.  With a MIM instead, boot_driven would add about 11 sites (65 sites,
340.70 µm²) and boot_stiff about 18.  binmos_md1 has no capacitor.

## Width and the tap pitch

Estimates from finger counts, not drawn: a PMOS finger with its contact
column takes 0.78 µm (L = 0.40 µm), an NMOS one 0.83 µm, as
jetclock/layout/fingers.py places them; an npn13G2 with the template's
keep-outs (2.20 µm to NWell on each side, then the NWell strip along the far
edge) about 9.9 µm.

- binmos_md1: 23 PMOS fingers in two islands (every one has its source on
  VDD, but the single fingers of MI1 and MM6 end an island at their
  drains), 19.0 µm, NW.c1's 0.62 µm, then one npn13G2, 9.9 µm: 29.5 µm, 62
  sites, 324.98 µm², within the area target by 0.5 µm² (the drawn cell's MOS
  take 7.9 µm and its two npn13G2 18.0 µm).  MI3 stays off the row, as in
  the drawn cell; in the row it makes 63 sites, 330.22 µm², 1.5 % past the
  target, so the channel that MP's fingers narrow must still hold it.  Its
  17 NMOS fingers in the row, about 16 µm with MM4's 2 µm gate, fit under
  the PMOS row.
- binmos: 22 PMOS fingers in two islands, 60 sites.
- boot_driven, boot_stiff, boot_holder: a bt well of 17.2, 30.5 and 32.0 µm
  with its enclosure, NW.b1's 1.80 µm from the PMOS row's NWell, and the MOS
  capacitor: 36, 67 and 69 added sites.

With binmos_md1, jc_bibuf_x4 is 62 sites and jc_dlat_x1 (its 7-site latch
core before it) 69, past the 62 free between taps 66 sites apart.  For unit
5b: the widest cell then needs a tap pitch of at least 73 sites (69 and the
4-site jc_tap), 35.04 µm; LU.a and LU.b (20 µm from any diffusion to its tie)
allow at most 84 sites, 40.32 µm, measured from where jc_tap draws its ties
(doc/template.md, "Taps"; this study first gave 83, taking half the pitch).
A pitch of 77 sites, 36.96 µm (18.48 µm midway), leaves jc_icg_x4 and
jc_clkmux2_x4 up to 73 sites: the output stage and 11 sites of latch and
gating.

## Not done here

- Every figure is on the schematic.  The redraw (unit 5b) judges the
  extracted cell against the locked rows, with benches/drive.sp and its goal
  rows (runs u5b-signoff-a and u5b-ci-2core).
- The +wiring figures took the extraction of the BCD-5 port (run u3-ci).
  Since unit 5b build/extracted/jc_bibuf_x4.spice is the redrawn cell's, so
  a +wiring rerun would add that cell's wiring; none was made.  The +wiring
  fall reads high against the extracted cells (design review U5b-5).
- No supply sweep, and no slow_hot or fast_cold point (plan:make:corners).
- The rebound is read at the Vce row's loads only (no load, 1 fF, the rated
  load), not at a flip-flop's.

## Every point

Vce, reverse VEB, X's extremes and rebound, and the bt well's forward bias
at every point of the Vce row, run u5a-pullup-f, as runs/u5a-pullup-f.md
prints them; that report also holds each candidate's delays, clock-load
slews, static current and swing by corner, and the +wiring runs' points.

### binmos

| corner | T | input slew | load | Q2 Vce | Q2 VEB | X lowest | X highest | X rebound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -40 °C | 18.6 ps | none | 1.3307 V | 0.1611 V | -0.1901 V | 1.3307 V | 0.000 |
| typ | -40 °C | 18.6 ps | 1 fF | 1.3307 V | 0.1598 V | -0.1883 V | 1.3307 V | 0.000 |
| typ | -40 °C | 18.6 ps | 2017 fF | 1.3251 V | 0.1157 V | -0.0089 V | 1.3251 V | 0.000 |
| typ | -40 °C | 2507 ps | none | 1.3251 V | 0.1051 V | -0.0275 V | 1.3251 V | 0.043 |
| typ | -40 °C | 2507 ps | 1 fF | 1.3251 V | 0.1051 V | -0.0275 V | 1.3251 V | 0.042 |
| typ | -40 °C | 2507 ps | 2017 fF | 1.3223 V | 0.1052 V | -0.0056 V | 1.3223 V | 0.000 |
| typ | 125 °C | 18.6 ps | none | 1.3310 V | 0.1310 V | -0.1703 V | 1.3310 V | 0.069 |
| typ | 125 °C | 18.6 ps | 1 fF | 1.3310 V | 0.1298 V | -0.1684 V | 1.3310 V | 0.068 |
| typ | 125 °C | 18.6 ps | 2017 fF | 1.3257 V | 0.0808 V | -0.0067 V | 1.3257 V | 0.000 |
| typ | 125 °C | 2507 ps | none | 1.3248 V | 0.0768 V | -0.0264 V | 1.3248 V | 0.216 |
| typ | 125 °C | 2507 ps | 1 fF | 1.3248 V | 0.0768 V | -0.0264 V | 1.3248 V | 0.216 |
| typ | 125 °C | 2507 ps | 2017 fF | 1.3223 V | 0.0769 V | -0.0039 V | 1.3223 V | 0.000 |
| slow | -40 °C | 18.6 ps | none | 1.3304 V | 0.1419 V | -0.1606 V | 1.3304 V | 0.000 |
| slow | -40 °C | 18.6 ps | 1 fF | 1.3304 V | 0.1409 V | -0.1595 V | 1.3304 V | 0.000 |
| slow | -40 °C | 18.6 ps | 2017 fF | 1.3250 V | 0.1046 V | -0.0087 V | 1.3250 V | 0.000 |
| slow | -40 °C | 2507 ps | none | 1.3260 V | 0.1007 V | -0.0319 V | 1.3260 V | 0.005 |
| slow | -40 °C | 2507 ps | 1 fF | 1.3260 V | 0.1007 V | -0.0319 V | 1.3260 V | 0.004 |
| slow | -40 °C | 2507 ps | 2017 fF | 1.3227 V | 0.1008 V | -0.0060 V | 1.3227 V | 0.000 |
| slow | 125 °C | 18.6 ps | none | 1.3312 V | 0.1211 V | -0.1527 V | 1.3312 V | 0.021 |
| slow | 125 °C | 18.6 ps | 1 fF | 1.3312 V | 0.1201 V | -0.1512 V | 1.3312 V | 0.020 |
| slow | 125 °C | 18.6 ps | 2017 fF | 1.3257 V | 0.0744 V | -0.0066 V | 1.3257 V | 0.000 |
| slow | 125 °C | 2507 ps | none | 1.3255 V | 0.0737 V | -0.0318 V | 1.3255 V | 0.095 |
| slow | 125 °C | 2507 ps | 1 fF | 1.3255 V | 0.0737 V | -0.0318 V | 1.3255 V | 0.095 |
| slow | 125 °C | 2507 ps | 2017 fF | 1.3226 V | 0.0738 V | -0.0043 V | 1.3226 V | 0.000 |
| fast | -40 °C | 18.6 ps | none | 1.3305 V | 0.1805 V | -0.2204 V | 1.3305 V | 0.000 |
| fast | -40 °C | 18.6 ps | 1 fF | 1.3305 V | 0.1789 V | -0.2181 V | 1.3305 V | 0.000 |
| fast | -40 °C | 18.6 ps | 2017 fF | 1.3250 V | 0.1275 V | -0.0092 V | 1.3250 V | 0.000 |
| fast | -40 °C | 2507 ps | none | 1.3245 V | 0.1080 V | -0.0240 V | 1.3245 V | 0.069 |
| fast | -40 °C | 2507 ps | 1 fF | 1.3245 V | 0.1080 V | -0.0240 V | 1.3245 V | 0.068 |
| fast | -40 °C | 2507 ps | 2017 fF | 1.3220 V | 0.1080 V | -0.0052 V | 1.3220 V | 0.000 |
| fast | 125 °C | 18.6 ps | none | 1.3306 V | 0.1427 V | -0.1914 V | 1.3306 V | 0.120 |
| fast | 125 °C | 18.6 ps | 1 fF | 1.3306 V | 0.1412 V | -0.1889 V | 1.3306 V | 0.119 |
| fast | 125 °C | 18.6 ps | 2017 fF | 1.3256 V | 0.0852 V | -0.0069 V | 1.3256 V | 0.000 |
| fast | 125 °C | 2507 ps | none | 1.3243 V | 0.0791 V | -0.0212 V | 1.3243 V | 0.000 |
| fast | 125 °C | 2507 ps | 1 fF | 1.3243 V | 0.0791 V | -0.0212 V | 1.3243 V | 0.000 |
| fast | 125 °C | 2507 ps | 2017 fF | 1.3220 V | 0.0792 V | -0.0034 V | 1.3220 V | 0.000 |

### binmos_md1

| corner | T | input slew | load | Q2 Vce | Q2 VEB | X lowest | X highest | X rebound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -40 °C | 18.6 ps | none | 1.3474 V | 0.1624 V | -0.1897 V | 1.3474 V | 0.000 |
| typ | -40 °C | 18.6 ps | 1 fF | 1.3474 V | 0.1610 V | -0.1879 V | 1.3474 V | 0.000 |
| typ | -40 °C | 18.6 ps | 2017 fF | 1.3310 V | 0.1154 V | -0.0089 V | 1.3310 V | 0.000 |
| typ | -40 °C | 2507 ps | none | 1.3290 V | 0.1049 V | -0.0277 V | 1.3290 V | 0.000 |
| typ | -40 °C | 2507 ps | 1 fF | 1.3290 V | 0.1049 V | -0.0277 V | 1.3290 V | 0.000 |
| typ | -40 °C | 2507 ps | 2017 fF | 1.3242 V | 0.1051 V | -0.0057 V | 1.3242 V | 0.000 |
| typ | 125 °C | 18.6 ps | none | 1.3489 V | 0.1325 V | -0.1704 V | 1.3489 V | 0.000 |
| typ | 125 °C | 18.6 ps | 1 fF | 1.3489 V | 0.1313 V | -0.1686 V | 1.3489 V | 0.000 |
| typ | 125 °C | 18.6 ps | 2017 fF | 1.3327 V | 0.0799 V | -0.0067 V | 1.3327 V | 0.000 |
| typ | 125 °C | 2507 ps | none | 1.3287 V | 0.0765 V | -0.0277 V | 1.3287 V | 0.000 |
| typ | 125 °C | 2507 ps | 1 fF | 1.3287 V | 0.0765 V | -0.0277 V | 1.3287 V | 0.000 |
| typ | 125 °C | 2507 ps | 2017 fF | 1.3244 V | 0.0767 V | -0.0039 V | 1.3244 V | 0.000 |
| slow | -40 °C | 18.6 ps | none | 1.3491 V | 0.1430 V | -0.1605 V | 1.3491 V | 0.000 |
| slow | -40 °C | 18.6 ps | 1 fF | 1.3490 V | 0.1420 V | -0.1593 V | 1.3490 V | 0.000 |
| slow | -40 °C | 18.6 ps | 2017 fF | 1.3308 V | 0.1041 V | -0.0087 V | 1.3308 V | 0.000 |
| slow | -40 °C | 2507 ps | none | 1.3319 V | 0.1003 V | -0.0321 V | 1.3319 V | 0.000 |
| slow | -40 °C | 2507 ps | 1 fF | 1.3319 V | 0.1003 V | -0.0320 V | 1.3319 V | 0.000 |
| slow | -40 °C | 2507 ps | 2017 fF | 1.3253 V | 0.1006 V | -0.0060 V | 1.3253 V | 0.000 |
| slow | 125 °C | 18.6 ps | none | 1.3511 V | 0.1225 V | -0.1534 V | 1.3511 V | 0.000 |
| slow | 125 °C | 18.6 ps | 1 fF | 1.3511 V | 0.1214 V | -0.1519 V | 1.3511 V | 0.000 |
| slow | 125 °C | 18.6 ps | 2017 fF | 1.3327 V | 0.0737 V | -0.0066 V | 1.3327 V | 0.000 |
| slow | 125 °C | 2507 ps | none | 1.3304 V | 0.0733 V | -0.0325 V | 1.3304 V | 0.000 |
| slow | 125 °C | 2507 ps | 1 fF | 1.3304 V | 0.0733 V | -0.0324 V | 1.3304 V | 0.000 |
| slow | 125 °C | 2507 ps | 2017 fF | 1.3250 V | 0.0736 V | -0.0044 V | 1.3250 V | 0.000 |
| fast | -40 °C | 18.6 ps | none | 1.3458 V | 0.1828 V | -0.2209 V | 1.3458 V | 0.000 |
| fast | -40 °C | 18.6 ps | 1 fF | 1.3458 V | 0.1812 V | -0.2185 V | 1.3458 V | 0.000 |
| fast | -40 °C | 18.6 ps | 2017 fF | 1.3311 V | 0.1271 V | -0.0092 V | 1.3311 V | 0.000 |
| fast | -40 °C | 2507 ps | none | 1.3274 V | 0.1078 V | -0.0244 V | 1.3274 V | 0.000 |
| fast | -40 °C | 2507 ps | 1 fF | 1.3274 V | 0.1078 V | -0.0244 V | 1.3274 V | 0.000 |
| fast | -40 °C | 2507 ps | 2017 fF | 1.3236 V | 0.1079 V | -0.0053 V | 1.3236 V | 0.000 |
| fast | 125 °C | 18.6 ps | none | 1.3473 V | 0.1444 V | -0.1917 V | 1.3473 V | 0.000 |
| fast | 125 °C | 18.6 ps | 1 fF | 1.3473 V | 0.1429 V | -0.1893 V | 1.3473 V | 0.000 |
| fast | 125 °C | 18.6 ps | 2017 fF | 1.3326 V | 0.0847 V | -0.0069 V | 1.3326 V | 0.000 |
| fast | 125 °C | 2507 ps | none | 1.3276 V | 0.0788 V | -0.0230 V | 1.3276 V | 0.000 |
| fast | 125 °C | 2507 ps | 1 fF | 1.3276 V | 0.0788 V | -0.0230 V | 1.3276 V | 0.000 |
| fast | 125 °C | 2507 ps | 2017 fF | 1.3239 V | 0.0791 V | -0.0035 V | 1.3239 V | 0.000 |

### boot_driven

| corner | T | input slew | load | Q1 Vce | Q2 Vce | Q1 VEB | Q2 VEB | X lowest | X highest | X rebound | well forward |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -40 °C | 18.6 ps | none | 1.3310 V | 1.3380 V | 1.3318 V | 0.0918 V | -0.0110 V | 1.3380 V | 0.398 | 0.1443 V |
| typ | -40 °C | 18.6 ps | 1 fF | 1.3310 V | 1.3375 V | 1.3313 V | 0.0917 V | -0.0110 V | 1.3375 V | 0.389 | 0.1443 V |
| typ | -40 °C | 2507 ps | none | 1.3221 V | 1.3289 V | 1.3114 V | 0.0717 V | -0.0021 V | 1.3289 V | 0.631 | 0.1262 V |
| typ | -40 °C | 2507 ps | 1 fF | 1.3221 V | 1.3285 V | 1.3111 V | 0.0717 V | -0.0021 V | 1.3285 V | 0.621 | 0.1262 V |
| typ | 125 °C | 18.6 ps | none | 1.3308 V | 1.3314 V | 1.3134 V | 0.0695 V | -0.0108 V | 1.3314 V | 0.360 | 0.1326 V |
| typ | 125 °C | 18.6 ps | 1 fF | 1.3308 V | 1.3310 V | 1.3131 V | 0.0695 V | -0.0108 V | 1.3310 V | 0.356 | 0.1326 V |
| typ | 125 °C | 2507 ps | none | 1.3223 V | 1.3196 V | 1.2531 V | 0.0538 V | -0.0023 V | 1.3196 V | 0.655 | 0.1412 V |
| typ | 125 °C | 2507 ps | 1 fF | 1.3223 V | 1.3193 V | 1.2533 V | 0.0538 V | -0.0023 V | 1.3193 V | 0.649 | 0.1412 V |
| slow | -40 °C | 18.6 ps | none | 1.3300 V | 1.3384 V | 1.3344 V | 0.0849 V | -0.0100 V | 1.3384 V | 0.436 | 0.1346 V |
| slow | -40 °C | 18.6 ps | 1 fF | 1.3300 V | 1.3380 V | 1.3339 V | 0.0849 V | -0.0100 V | 1.3380 V | 0.427 | 0.1346 V |
| slow | -40 °C | 2507 ps | none | 1.3224 V | 1.3343 V | 1.3272 V | 0.0743 V | -0.0024 V | 1.3343 V | 0.528 | 0.1117 V |
| slow | -40 °C | 2507 ps | 1 fF | 1.3224 V | 1.3339 V | 1.3267 V | 0.0743 V | -0.0024 V | 1.3339 V | 0.520 | 0.1117 V |
| slow | 125 °C | 18.6 ps | none | 1.3305 V | 1.3315 V | 1.3165 V | 0.0649 V | -0.0105 V | 1.3315 V | 0.372 | 0.1250 V |
| slow | 125 °C | 18.6 ps | 1 fF | 1.3305 V | 1.3311 V | 1.3162 V | 0.0648 V | -0.0105 V | 1.3311 V | 0.368 | 0.1250 V |
| slow | 125 °C | 2507 ps | none | 1.3226 V | 1.3230 V | 1.2850 V | 0.0555 V | -0.0026 V | 1.3230 V | 0.539 | 0.1305 V |
| slow | 125 °C | 2507 ps | 1 fF | 1.3226 V | 1.3226 V | 1.2849 V | 0.0554 V | -0.0026 V | 1.3226 V | 0.534 | 0.1305 V |
| fast | -40 °C | 18.6 ps | none | 1.3312 V | 1.3378 V | 1.3291 V | 0.0996 V | -0.0112 V | 1.3378 V | 0.302 | 0.1490 V |
| fast | -40 °C | 18.6 ps | 1 fF | 1.3312 V | 1.3372 V | 1.3285 V | 0.0996 V | -0.0112 V | 1.3372 V | 0.293 | 0.1490 V |
| fast | -40 °C | 2507 ps | none | 1.3216 V | 1.3215 V | 1.2633 V | 0.0690 V | -0.0016 V | 1.3215 V | 0.705 | 0.1480 V |
| fast | -40 °C | 2507 ps | 1 fF | 1.3216 V | 1.3213 V | 1.2633 V | 0.0690 V | -0.0016 V | 1.3213 V | 0.697 | 0.1479 V |
| fast | 125 °C | 18.6 ps | none | 1.3310 V | 1.3314 V | 1.3104 V | 0.0745 V | -0.0110 V | 1.3314 V | 0.334 | 0.1394 V |
| fast | 125 °C | 18.6 ps | 1 fF | 1.3310 V | 1.3310 V | 1.3101 V | 0.0745 V | -0.0110 V | 1.3310 V | 0.331 | 0.1394 V |
| fast | 125 °C | 2507 ps | none | 1.3221 V | 1.3188 V | 1.2037 V | 0.0527 V | -0.0022 V | 1.3188 V | 0.753 | 0.1543 V |
| fast | 125 °C | 2507 ps | 1 fF | 1.3221 V | 1.3188 V | 1.2040 V | 0.0527 V | -0.0022 V | 1.3188 V | 0.748 | 0.1541 V |

### boot_holder

| corner | T | input slew | load | Q1 Vce | Q2 Vce | Q1 VEB | Q2 VEB | X lowest | X highest | X rebound | well forward |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -40 °C | 18.6 ps | none | 1.3521 V | 1.3543 V | 1.3187 V | 0.0966 V | -0.0321 V | 1.3543 V | 0.124 | 0.6732 V |
| typ | -40 °C | 18.6 ps | 1 fF | 1.3520 V | 1.3542 V | 1.3185 V | 0.0966 V | -0.0320 V | 1.3542 V | 0.121 | 0.6727 V |
| typ | -40 °C | 2507 ps | none | 1.3339 V | 1.3287 V | 1.3170 V | 0.0810 V | -0.0139 V | 1.3287 V | 0.360 | 0.6871 V |
| typ | -40 °C | 2507 ps | 1 fF | 1.3339 V | 1.3287 V | 1.3168 V | 0.0810 V | -0.0139 V | 1.3287 V | 0.359 | 0.6867 V |
| typ | 125 °C | 18.6 ps | none | 1.3553 V | 1.3593 V | 1.3121 V | 0.0731 V | -0.0353 V | 1.3593 V | 0.053 | 0.7513 V |
| typ | 125 °C | 18.6 ps | 1 fF | 1.3552 V | 1.3592 V | 1.3119 V | 0.0731 V | -0.0352 V | 1.3592 V | 0.052 | 0.7512 V |
| typ | 125 °C | 2507 ps | none | 1.3382 V | 1.3286 V | 1.3089 V | 0.0593 V | -0.0182 V | 1.3286 V | 0.135 | 0.7580 V |
| typ | 125 °C | 2507 ps | 1 fF | 1.3382 V | 1.3286 V | 1.3088 V | 0.0593 V | -0.0182 V | 1.3286 V | 0.134 | 0.7577 V |
| slow | -40 °C | 18.6 ps | none | 1.3486 V | 1.3507 V | 1.3220 V | 0.0894 V | -0.0286 V | 1.3507 V | 0.171 | 0.6714 V |
| slow | -40 °C | 18.6 ps | 1 fF | 1.3486 V | 1.3506 V | 1.3217 V | 0.0894 V | -0.0286 V | 1.3506 V | 0.169 | 0.6710 V |
| slow | -40 °C | 2507 ps | none | 1.3335 V | 1.3300 V | 1.3209 V | 0.0810 V | -0.0135 V | 1.3300 V | 0.318 | 0.6773 V |
| slow | -40 °C | 2507 ps | 1 fF | 1.3335 V | 1.3300 V | 1.3207 V | 0.0809 V | -0.0135 V | 1.3300 V | 0.316 | 0.6767 V |
| slow | 125 °C | 18.6 ps | none | 1.3517 V | 1.3565 V | 1.3146 V | 0.0685 V | -0.0317 V | 1.3565 V | 0.052 | 0.7316 V |
| slow | 125 °C | 18.6 ps | 1 fF | 1.3517 V | 1.3564 V | 1.3143 V | 0.0685 V | -0.0317 V | 1.3564 V | 0.052 | 0.7314 V |
| slow | 125 °C | 2507 ps | none | 1.3387 V | 1.3297 V | 1.3124 V | 0.0604 V | -0.0187 V | 1.3297 V | 0.096 | 0.7351 V |
| slow | 125 °C | 2507 ps | 1 fF | 1.3387 V | 1.3297 V | 1.3123 V | 0.0604 V | -0.0187 V | 1.3297 V | 0.095 | 0.7348 V |
| fast | -40 °C | 18.6 ps | none | 1.3551 V | 1.3576 V | 1.3158 V | 0.1037 V | -0.0351 V | 1.3576 V | 0.098 | 0.6861 V |
| fast | -40 °C | 18.6 ps | 1 fF | 1.3550 V | 1.3576 V | 1.3156 V | 0.1036 V | -0.0350 V | 1.3576 V | 0.097 | 0.6856 V |
| fast | -40 °C | 2507 ps | none | 1.3340 V | 1.3273 V | 1.3148 V | 0.0791 V | -0.0140 V | 1.3273 V | 0.414 | 0.7107 V |
| fast | -40 °C | 2507 ps | 1 fF | 1.3340 V | 1.3273 V | 1.3147 V | 0.0791 V | -0.0140 V | 1.3273 V | 0.414 | 0.7103 V |
| fast | 125 °C | 18.6 ps | none | 1.3588 V | 1.3617 V | 1.3098 V | 0.0776 V | -0.0388 V | 1.3617 V | 0.046 | 0.7747 V |
| fast | 125 °C | 18.6 ps | 1 fF | 1.3587 V | 1.3615 V | 1.3096 V | 0.0776 V | -0.0387 V | 1.3615 V | 0.046 | 0.7746 V |
| fast | 125 °C | 2507 ps | none | 1.3380 V | 1.3280 V | 1.3057 V | 0.0572 V | -0.0180 V | 1.3280 V | 0.170 | 0.7852 V |
| fast | 125 °C | 2507 ps | 1 fF | 1.3379 V | 1.3280 V | 1.3056 V | 0.0572 V | -0.0179 V | 1.3280 V | 0.170 | 0.7850 V |

### boot_stiff

| corner | T | input slew | load | Q1 Vce | Q2 Vce | Q1 VEB | Q2 VEB | X lowest | X highest | X rebound | well forward |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -40 °C | 18.6 ps | none | 1.3508 V | 1.3343 V | 1.2084 V | 0.1097 V | -0.0308 V | 1.3343 V | 0.047 | 0.4066 V |
| typ | -40 °C | 18.6 ps | 1 fF | 1.3507 V | 1.3341 V | 1.2085 V | 0.1095 V | -0.0307 V | 1.3341 V | 0.046 | 0.4067 V |
| typ | -40 °C | 18.6 ps | 3445 fF | 1.3228 V | 1.3185 V | 1.3029 V | 0.0926 V | -0.0028 V | 1.3185 V | 0.000 | 0.1862 V |
| typ | -40 °C | 2507 ps | none | 1.3308 V | 1.3199 V | 1.2020 V | 0.0891 V | -0.0108 V | 1.3199 V | 0.151 | 0.4037 V |
| typ | -40 °C | 2507 ps | 1 fF | 1.3308 V | 1.3199 V | 1.2022 V | 0.0891 V | -0.0108 V | 1.3199 V | 0.150 | 0.4037 V |
| typ | -40 °C | 2507 ps | 3445 fF | 1.3218 V | 1.3182 V | 1.2823 V | 0.0790 V | -0.0018 V | 1.3182 V | 0.000 | 0.1813 V |
| typ | 125 °C | 18.6 ps | none | 1.3522 V | 1.3421 V | 1.2142 V | 0.0840 V | -0.0322 V | 1.3421 V | 0.115 | 0.5394 V |
| typ | 125 °C | 18.6 ps | 1 fF | 1.3521 V | 1.3418 V | 1.2144 V | 0.0839 V | -0.0321 V | 1.3418 V | 0.115 | 0.5395 V |
| typ | 125 °C | 18.6 ps | 3445 fF | 1.3228 V | 1.3195 V | 1.2971 V | 0.0691 V | -0.0028 V | 1.3195 V | 0.000 | 0.2480 V |
| typ | 125 °C | 2507 ps | none | 1.3349 V | 1.3231 V | 1.1566 V | 0.0669 V | -0.0149 V | 1.3231 V | 0.278 | 0.5478 V |
| typ | 125 °C | 2507 ps | 1 fF | 1.3349 V | 1.3231 V | 1.1569 V | 0.0669 V | -0.0149 V | 1.3231 V | 0.277 | 0.5478 V |
| typ | 125 °C | 2507 ps | 3445 fF | 1.3218 V | 1.3192 V | 1.2619 V | 0.0580 V | -0.0018 V | 1.3192 V | 0.000 | 0.2416 V |
| slow | -40 °C | 18.6 ps | none | 1.3476 V | 1.3346 V | 1.2137 V | 0.1004 V | -0.0276 V | 1.3346 V | 0.074 | 0.4141 V |
| slow | -40 °C | 18.6 ps | 1 fF | 1.3476 V | 1.3344 V | 1.2138 V | 0.1003 V | -0.0276 V | 1.3344 V | 0.074 | 0.4142 V |
| slow | -40 °C | 18.6 ps | 3445 fF | 1.3226 V | 1.3186 V | 1.3121 V | 0.0833 V | -0.0026 V | 1.3186 V | 0.000 | 0.1729 V |
| slow | -40 °C | 2507 ps | none | 1.3306 V | 1.3209 V | 1.2219 V | 0.0886 V | -0.0106 V | 1.3209 V | 0.125 | 0.4049 V |
| slow | -40 °C | 2507 ps | 1 fF | 1.3306 V | 1.3209 V | 1.2220 V | 0.0886 V | -0.0106 V | 1.3209 V | 0.124 | 0.4049 V |
| slow | -40 °C | 2507 ps | 3445 fF | 1.3218 V | 1.3185 V | 1.3069 V | 0.0769 V | -0.0018 V | 1.3185 V | 0.000 | 0.1707 V |
| slow | 125 °C | 18.6 ps | none | 1.3491 V | 1.3431 V | 1.2206 V | 0.0775 V | -0.0291 V | 1.3431 V | 0.117 | 0.5362 V |
| slow | 125 °C | 18.6 ps | 1 fF | 1.3490 V | 1.3428 V | 1.2208 V | 0.0774 V | -0.0290 V | 1.3428 V | 0.117 | 0.5362 V |
| slow | 125 °C | 18.6 ps | 3445 fF | 1.3226 V | 1.3196 V | 1.3053 V | 0.0625 V | -0.0026 V | 1.3196 V | 0.000 | 0.2263 V |
| slow | 125 °C | 2507 ps | none | 1.3348 V | 1.3241 V | 1.2128 V | 0.0667 V | -0.0148 V | 1.3241 V | 0.220 | 0.5358 V |
| slow | 125 °C | 2507 ps | 1 fF | 1.3348 V | 1.3241 V | 1.2130 V | 0.0666 V | -0.0147 V | 1.3241 V | 0.219 | 0.5357 V |
| slow | 125 °C | 2507 ps | 3445 fF | 1.3218 V | 1.3195 V | 1.2909 V | 0.0566 V | -0.0018 V | 1.3195 V | 0.000 | 0.2224 V |
| fast | -40 °C | 18.6 ps | none | 1.3532 V | 1.3346 V | 1.2001 V | 0.1195 V | -0.0332 V | 1.3346 V | 0.012 | 0.4004 V |
| fast | -40 °C | 18.6 ps | 1 fF | 1.3531 V | 1.3344 V | 1.2003 V | 0.1194 V | -0.0331 V | 1.3344 V | 0.012 | 0.4005 V |
| fast | -40 °C | 18.6 ps | 3445 fF | 1.3230 V | 1.3184 V | 1.2937 V | 0.1028 V | -0.0030 V | 1.3184 V | 0.000 | 0.2007 V |
| fast | -40 °C | 2507 ps | none | 1.3311 V | 1.3194 V | 0.9685 V | 0.0888 V | -0.0111 V | 1.3194 V | 0.182 | 0.4202 V |
| fast | -40 °C | 2507 ps | 1 fF | 1.3311 V | 1.3194 V | 0.9693 V | 0.0888 V | -0.0111 V | 1.3194 V | 0.181 | 0.4203 V |
| fast | -40 °C | 2507 ps | 3445 fF | 1.3218 V | 1.3180 V | 1.2178 V | 0.0802 V | -0.0018 V | 1.3180 V | 0.000 | 0.1919 V |
| fast | 125 °C | 18.6 ps | none | 1.3552 V | 1.3415 V | 1.2049 V | 0.0910 V | -0.0352 V | 1.3415 V | 0.105 | 0.5430 V |
| fast | 125 °C | 18.6 ps | 1 fF | 1.3552 V | 1.3413 V | 1.2051 V | 0.0909 V | -0.0351 V | 1.3413 V | 0.105 | 0.5432 V |
| fast | 125 °C | 18.6 ps | 3445 fF | 1.3229 V | 1.3194 V | 1.2860 V | 0.0763 V | -0.0029 V | 1.3194 V | 0.000 | 0.2712 V |
| fast | 125 °C | 2507 ps | none | 1.3352 V | 1.3224 V | 1.0253 V | 0.0675 V | -0.0152 V | 1.3224 V | 0.335 | 0.5628 V |
| fast | 125 °C | 2507 ps | 1 fF | 1.3351 V | 1.3224 V | 1.0258 V | 0.0674 V | -0.0151 V | 1.3224 V | 0.334 | 0.5628 V |
| fast | 125 °C | 2507 ps | 3445 fF | 1.3218 V | 1.3190 V | 1.2153 V | 0.0594 V | -0.0018 V | 1.3190 V | 0.000 | 0.2634 V |

### drawn

| corner | T | input slew | load | Q1 Vce | Q2 Vce | Q1 VEB | Q2 VEB | X lowest | X highest | X rebound |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ | -40 °C | 18.6 ps | none | 1.3539 V | 1.3572 V | 1.2751 V | 0.0931 V | -0.0340 V | 1.3572 V | 0.000 |
| typ | -40 °C | 18.6 ps | 1 fF | 1.3537 V | 1.3568 V | 1.2735 V | 0.0926 V | -0.0336 V | 1.3568 V | 0.000 |
| typ | -40 °C | 18.6 ps | 61.87 fF | 1.3396 V | 1.3407 V | 1.2873 V | 0.0778 V | -0.0196 V | 1.3407 V | 0.000 |
| typ | -40 °C | 2507 ps | none | 1.3275 V | 1.3374 V | 1.2838 V | 0.0847 V | -0.0075 V | 1.3374 V | 0.000 |
| typ | -40 °C | 2507 ps | 1 fF | 1.3275 V | 1.3373 V | 1.2814 V | 0.0844 V | -0.0075 V | 1.3373 V | 0.000 |
| typ | -40 °C | 2507 ps | 61.87 fF | 1.3259 V | 1.3316 V | 1.2760 V | 0.0731 V | -0.0059 V | 1.3316 V | 0.000 |
| typ | 125 °C | 18.6 ps | none | 1.3530 V | 1.3486 V | 1.2562 V | 0.0679 V | -0.0330 V | 1.3486 V | 0.000 |
| typ | 125 °C | 18.6 ps | 1 fF | 1.3527 V | 1.3484 V | 1.2552 V | 0.0673 V | -0.0327 V | 1.3484 V | 0.000 |
| typ | 125 °C | 18.6 ps | 61.87 fF | 1.3379 V | 1.3368 V | 1.2711 V | 0.0522 V | -0.0179 V | 1.3368 V | 0.000 |
| typ | 125 °C | 2507 ps | none | 1.3292 V | 1.3296 V | 1.2613 V | 0.0626 V | -0.0092 V | 1.3296 V | 0.000 |
| typ | 125 °C | 2507 ps | 1 fF | 1.3291 V | 1.3296 V | 1.2598 V | 0.0622 V | -0.0091 V | 1.3296 V | 0.000 |
| typ | 125 °C | 2507 ps | 61.87 fF | 1.3272 V | 1.3274 V | 1.2589 V | 0.0508 V | -0.0072 V | 1.3274 V | 0.000 |
| slow | -40 °C | 18.6 ps | none | 1.3532 V | 1.3597 V | 1.2673 V | 0.0900 V | -0.0332 V | 1.3597 V | 0.000 |
| slow | -40 °C | 18.6 ps | 1 fF | 1.3529 V | 1.3592 V | 1.2660 V | 0.0893 V | -0.0329 V | 1.3592 V | 0.000 |
| slow | -40 °C | 18.6 ps | 61.87 fF | 1.3390 V | 1.3412 V | 1.2874 V | 0.0729 V | -0.0190 V | 1.3412 V | 0.000 |
| slow | -40 °C | 2507 ps | none | 1.3295 V | 1.3439 V | 1.2829 V | 0.0853 V | -0.0095 V | 1.3439 V | 0.000 |
| slow | -40 °C | 2507 ps | 1 fF | 1.3294 V | 1.3436 V | 1.2805 V | 0.0848 V | -0.0094 V | 1.3436 V | 0.000 |
| slow | -40 °C | 2507 ps | 61.87 fF | 1.3271 V | 1.3342 V | 1.2824 V | 0.0715 V | -0.0071 V | 1.3342 V | 0.000 |
| slow | 125 °C | 18.6 ps | none | 1.3528 V | 1.3495 V | 1.2605 V | 0.0685 V | -0.0328 V | 1.3495 V | 0.000 |
| slow | 125 °C | 18.6 ps | 1 fF | 1.3525 V | 1.3492 V | 1.2592 V | 0.0679 V | -0.0325 V | 1.3492 V | 0.000 |
| slow | 125 °C | 18.6 ps | 61.87 fF | 1.3375 V | 1.3371 V | 1.2733 V | 0.0520 V | -0.0175 V | 1.3371 V | 0.000 |
| slow | 125 °C | 2507 ps | none | 1.3305 V | 1.3323 V | 1.2707 V | 0.0656 V | -0.0105 V | 1.3323 V | 0.000 |
| slow | 125 °C | 2507 ps | 1 fF | 1.3305 V | 1.3323 V | 1.2690 V | 0.0651 V | -0.0105 V | 1.3323 V | 0.000 |
| slow | 125 °C | 2507 ps | 61.87 fF | 1.3278 V | 1.3289 V | 1.2663 V | 0.0523 V | -0.0078 V | 1.3289 V | 0.000 |
| fast | -40 °C | 18.6 ps | none | 1.3534 V | 1.3545 V | 1.2731 V | 0.0960 V | -0.0334 V | 1.3545 V | 0.000 |
| fast | -40 °C | 18.6 ps | 1 fF | 1.3532 V | 1.3542 V | 1.2717 V | 0.0956 V | -0.0332 V | 1.3542 V | 0.000 |
| fast | -40 °C | 18.6 ps | 61.87 fF | 1.3399 V | 1.3398 V | 1.2851 V | 0.0818 V | -0.0199 V | 1.3398 V | 0.000 |
| fast | -40 °C | 2507 ps | none | 1.3257 V | 1.3319 V | 1.2744 V | 0.0831 V | -0.0057 V | 1.3319 V | 0.000 |
| fast | -40 °C | 2507 ps | 1 fF | 1.3256 V | 1.3318 V | 1.2724 V | 0.0828 V | -0.0057 V | 1.3318 V | 0.000 |
| fast | -40 °C | 2507 ps | 61.87 fF | 1.3249 V | 1.3289 V | 1.2674 V | 0.0727 V | -0.0049 V | 1.3289 V | 0.000 |
| fast | 125 °C | 18.6 ps | none | 1.3536 V | 1.3485 V | 1.2461 V | 0.0645 V | -0.0336 V | 1.3485 V | 0.000 |
| fast | 125 °C | 18.6 ps | 1 fF | 1.3533 V | 1.3483 V | 1.2455 V | 0.0639 V | -0.0333 V | 1.3483 V | 0.000 |
| fast | 125 °C | 18.6 ps | 61.87 fF | 1.3384 V | 1.3367 V | 1.2668 V | 0.0493 V | -0.0184 V | 1.3367 V | 0.000 |
| fast | 125 °C | 2507 ps | none | 1.3287 V | 1.3281 V | 1.2462 V | 0.0563 V | -0.0087 V | 1.3281 V | 0.000 |
| fast | 125 °C | 2507 ps | 1 fF | 1.3286 V | 1.3281 V | 1.2451 V | 0.0559 V | -0.0086 V | 1.3281 V | 0.000 |
| fast | 125 °C | 2507 ps | 61.87 fF | 1.3271 V | 1.3266 V | 1.2487 V | 0.0459 V | -0.0071 V | 1.3266 V | 0.000 |
