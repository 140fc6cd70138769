# jc_bibuf_x4 beside the kit's buffer

Run u5b-study-b (runs/u5b-study-b.md): benches/study/side_by_side.sp at typ
(tt, 1.20 V, 25 °C) on the redrawn jc_bibuf_x4 (doc/pullup.md,
binmos_md1), the same 100 ps (20–80 %) straight ramp into each of three
buffers from a source of its own, each into its own load and from its own
supply.  A comparison, not a pass mark.

- jc_bibuf_x4: the library cell, MP pulling X up and Q2 down (62 sites, 26
  tracks), extracted by `make cells`, 324.98 µm².  A: 52.1 fF.
- sg13g2_buf_16: the kit's thin-oxide buffer, extracted by `signoff
  extract`, 45.36 µm² (12 × 3.78).  A: 17.7 fF.
- CMOS 12 + 15: a thick-oxide two-stage buffer, a schematic of the gate
  columns (5.5 µm PMOS over 2.4 µm NMOS) that jc_bibuf_x4's 62 sites hold at
  run u3-study-g's density (24 in 54 sites, 1.08 µm a column): 27, split for
  the least delay into 1 pF, the greater of rise and fall, with the bench's
  own input.  Run u5b-study-a swept the first stage from 2 to 16 columns:
  the least is 1013 ps at 12 (1018 ps at 11, 1016 ps at 13).  Its area is
  jc_bibuf_x4's by that construction, not drawn.  A: 161 fF.  By
  jetclock/layout/fingers.py's pitch alone (0.83 µm) the row would hold more
  columns; the earlier density leaves the stage gap, wiring and edges, and
  is kept.
- CMOS 4 + 23: the same 27 columns split as in run u3-study-g (4 in the
  first stage), run u5b-study-c: its A, 53.5 fF, is about jc_bibuf_x4's.

Delays at 50 % of VDD, slews 20–80 %, energy per edge: the supply's energy
over a whole period, halved (the load's CV² included; the charge of A,
C·VDD²/2 from the driver, is not: 0.037 pJ an edge for jc_bibuf_x4,
0.116 pJ for CMOS 12 + 15).  Input capacitance: the charge of A's source
over its edge and 2 ns more, over VDD, the same at every load.

| load | cell | rise | fall | rise slew | fall slew | energy per edge |
|---|---|---|---|---|---|---|
| 0.1 pF | jc_bibuf_x4 | 275 ps | 605 ps | 108 ps | 52 ps | 0.281 pJ |
| 0.1 pF | sg13g2_buf_16 | 101 ps | 106 ps | 36 ps | 32 ps | 0.136 pJ |
| 0.1 pF | CMOS 12 + 15 | 515 ps | 556 ps | 159 ps | 125 ps | 0.348 pJ |
| 0.1 pF | CMOS 4 + 23 | 926 ps | 1063 ps | 225 ps | 227 ps | 0.409 pJ |
| 0.2 pF | jc_bibuf_x4 | 323 ps | 621 ps | 162 ps | 68 ps | 0.352 pJ |
| 0.2 pF | sg13g2_buf_16 | 119 ps | 121 ps | 60 ps | 50 ps | 0.209 pJ |
| 0.2 pF | CMOS 12 + 15 | 581 ps | 608 ps | 225 ps | 171 ps | 0.425 pJ |
| 0.2 pF | CMOS 4 + 23 | 999 ps | 1122 ps | 280 ps | 263 ps | 0.484 pJ |
| 0.5 pF | jc_bibuf_x4 | 455 ps | 660 ps | 321 ps | 117 ps | 0.566 pJ |
| 0.5 pF | sg13g2_buf_16 | 171 ps | 164 ps | 134 ps | 104 ps | 0.427 pJ |
| 0.5 pF | CMOS 12 + 15 | 752 ps | 738 ps | 418 ps | 307 ps | 0.650 pJ |
| 0.5 pF | CMOS 4 + 23 | 1168 ps | 1256 ps | 423 ps | 358 ps | 0.709 pJ |
| 1 pF | jc_bibuf_x4 | 668 ps | 717 ps | 589 ps | 199 ps | 0.929 pJ |
| 1 pF | sg13g2_buf_16 | 257 ps | 233 ps | 259 ps | 196 ps | 0.788 pJ |
| 1 pF | CMOS 12 + 15 | 1013 ps | 933 ps | 737 ps | 541 ps | 1.015 pJ |
| 1 pF | CMOS 4 + 23 | 1390 ps | 1428 ps | 636 ps | 507 ps | 1.079 pJ |
| 2 pF | jc_bibuf_x4 | 1093 ps | 823 ps | 1134 ps | 361 ps | 1.654 pJ |
| 2 pF | sg13g2_buf_16 | 430 ps | 370 ps | 508 ps | 381 ps | 1.509 pJ |
| 2 pF | CMOS 12 + 15 | 1521 ps | 1308 ps | 1382 ps | 1018 ps | 1.738 pJ |
| 2 pF | CMOS 4 + 23 | 1766 ps | 1715 ps | 1047 ps | 807 ps | 1.810 pJ |

Checks (run u5b-study-f): benches/drive.sp, a second simulation at a
96.6 ps input, gives 666 and 715 ps into 1 pF (668 and 717 ps here).
benches/study/bibuf_cin.sp gives A 45.4 fF on the schematic with drawn
overlaps; A's extracted wiring, 3.56 fF to the rails and 1.55 fF to nets
that swing against it (counted twice), makes that 52.07 fF, against 52.08
fF read.  The same charge gives sg13g2_buf_16 17.70 fF; the kit's typ
Liberty states 17.34 fF rising, 16.76 fF falling.  Energy against a hand
calculation: at 2 pF the load alone takes C·VDD²/2 = 1.44 pJ an edge; the
three draw 1.654, 1.509 and 1.738 pJ.  jc_bibuf_x4's own share is about
0.21 pJ an edge at every load (0.209 at 0.1 pF, 0.214 at 2 pF).

## What it shows

- Against CMOS 12 + 15, of its area, it wins on every figure from 0.5 pF up;
  at 0.1 and 0.2 pF only its fall is slower, by 9 and 2 % (605 and 621
  against 556 and 608 ps).  Into 1 pF it is 34 % faster rising and 23 %
  falling (668 and 717 against 1013 and 933 ps), its fall slew is 2.7 times
  sharper (199 against 541 ps) and its rise slew 20 % (589 against 737 ps),
  it draws 8 % less energy an edge, and A loads its driver with a third of
  the capacitance (52 against 161 fF).  Against CMOS 4 + 23, whose A equals
  its own, it is twice as fast into 1 pF.
- Against sg13g2_buf_16 it loses on delay, rise slew, area, input
  capacitance and energy.  Into 1 pF it is 2.6 times slower rising and 3.1
  times falling (668 and 717 against 257 and 233 ps), 2.5 and 2.2 times into
  2 pF; its rise slew is 2.3 times the kit's (589 against 259 ps).  Its fall
  slew is within 12 % of the kit's from 0.5 pF up, level at 1 pF and sharper
  at 2 pF (361 against 381 ps).  Area 7.2 times (324.98 against 45.36 µm²),
  A 2.9 times (52.1 against 17.7 fF), energy 18 % more at 1 pF and 2.1 times
  at 0.1 pF, its own 0.21 pJ an edge against the kit's 0.07 pJ.  Of that, gp
  alone, MP's 37.4 µm² of gate at about 5 fF/µm² (the kit's sg13_hv_pmos
  oxide, 6.9 nm), takes about 0.13 pJ an edge.
- The fall is Q2's: from 0.1 to 2 pF it grows by 218 ps.  At light loads it
  is the slower edge (605 ps at 0.1 pF): the chain before Q2's base, the
  input inverter, the NAND and MM6.  The rise is MP's, 275 ps at 0.1 pF and
  1.09 ns at 2 pF.
- Into 1 pF both edges are within the 1.0 ns target of architecture, section
  2a.

## Earlier

Run u3-study-g (runs/u3-study-g.md) compared the BCD-5 port, 54 sites,
283.05 µm², whose rise Q1 left near VDD − VBE for the small MM7 to finish:
3640 and 1114 ps into 1 pF, a 9.1 ns rise slew, against 1321 and 1355 ps for
the CMOS buffer of its 24 columns split 4 + 20.  Run u3-study-c compared the
first draft at 21 tracks (15 ns fall into 2 pF).

# jc_dlat_x1 beside the kit's latch

Run u5b-study-d (runs/u5b-study-d.md): benches/study/dlat_side.sp at typ,
the extracted jc_dlat_x1 (69 sites, the redrawn jc_bibuf_x4 driven from the
latch node m) and sg13g2_dlhq_1 (the kit's thin-oxide latch, `signoff
extract`) driven by the same D and GATE, 100 ps (20–80 %) ramps, 20 fF
each, each from its own supply.  Setup and hold of D against GATE falling
by bisection to 1 ps in the deck, with one criterion for both cells: a
setup passes if Q keeps the new D after GATE falls and D to Q stays within
5 % of its relaxed value (second review, case 1), a hold if Q never leaves
10 % of its level after D changes.  Setup for D rising and hold for D
falling only.  Energy: the supply over the whole 60 ns pattern (D up and
down, GATE down and up, Q up and down once).

| figure | jc_dlat_x1 | sg13g2_dlhq_1 |
|---|---|---|
| D to Q (GATE high, D rising) | 1474 ps | 265 ps |
| GATE to Q (GATE rising, Q falling) | 1620 ps | 254 ps |
| setup, D rising | 1051 ps | 123 ps |
| hold, D falling | −835 ps | −27 ps |
| energy over the pattern | 0.578 pJ | 0.085 pJ |
| area | 361.67 µm² (69 sites × 0.48 × 10.92) | 30.84 µm² |

Hand check of the energy: jc_bibuf_x4's own 0.21 pJ an edge (above) for
Q's two edges and the 20 fF load's C·VDD² = 0.029 pJ make 0.45 pJ; m's
52 fF takes C·VDD² = 0.075 pJ more, and the latch core and its slow edge on
m the rest.

- jc_dlat_x1 is now slower than with the old output stage (run u4-study-a:
  1284 ps D to Q, 1321 ps GATE to Q, 487 ps setup, 0.195 pJ), although that
  stage alone is faster.  m, the stage's A, now holds 52 fF against about
  12 to 14 fF before (run u5a-pullup-f, the drawn port with and without its
  wiring), and the latch core, unchanged, drives it through its 1.0/2.0 µm
  transmission gate: m's edge is slow, and the stage's delay grows with it
  (run u5b-study-e: unloaded at 1.32 V, typ, −40 °C, the stage rises in
  822 ps after a 2.5 ns input edge, 122 ps after an 18.6 ps one).
  doc/pullup.md asked for the core to be resized with the stage; it has not
  been.
- Its setup doubles to 1.05 ns: Q's push-out criterion waits on the same
  slow m.  Its hold is far negative (−835 ps): a late change of D reaches m
  too slowly to upset Q.
- Twelve times the kit's area (the output stage is 62 of its 69 sites),
  5.6 and 6.4 times its delays, 6.8 times its energy.

# jc_dlat_x1's setup against GATE slew

Architecture, section 10 (Step): a table whose shape is not monotonic is
checked by a second simulation.  The setup_falling rise_constraint at D
slew 0.0186 ns falls from GATE slew 0.0186 to 0.6408 ns and rises again to
2.5074 ns at both corners.  benches/study/dlat_setup.sp runs one trial on
the extracted cell with its own sources, a 1 ps longest step and 20 ns past
the characteriser's window; `python -m jetclock setup cIrJ --corner C`
(jetclock/setupstudy.py) sweeps the characteriser's whole bracket in 100 ps
steps and bisects each change of verdict to under 1 ps, under the
characteriser's rule (Q within 10 % of VDD at the end, D→Q within 5 % of
the Liberty's relaxed figure), under the capture band alone, and under the
full rule read at the end of the characteriser's window.

| corner | GATE slew | Liberty, 77abe3e | Liberty, 6ac227a | second simulation | capture alone | gb after GATE |
|---|---|---|---|---|---|---|
| slow | 0.0186 ns | 2588 ps | 2560 ps | 2587.0 ps | 2312.8 ps | 336 ps |
| slow | 0.6408 ns | 2109 ps | 2126 ps | 2108.6 ps | 1893.0 ps | 704 ps |
| slow | 2.5074 ns | 2115 ps | 2094 ps | 2114.5 ps | 1584.8 ps | 1825 ps |
| typ | 0.0186 ns | 1099 ps | 1087 ps | 1098.7 ps | 959.6 ps | 166 ps |
| typ | 0.6408 ns | 861 ps | 865 ps | 860.2 ps | 732.8 ps | 478 ps |
| typ | 2.5074 ns | 1912 ps | 1885 ps | 1913.0 ps | 716.9 ps | 1104 ps |

Second simulation and capture alone: runs u5c-setup-a (slow) and
u5c-setup-b (typ), each the passing end of a last bracket of 0.78 ps; gb
after GATE (50 % to 50 %) at the figure: run u5c-setup-d.

- The Liberty of 77abe3e (each trial's longest step a 500th of its
  window) is confirmed: within 1.03 ps at every point (its resolution is
  1 ps), 1.1 ps with the step halved (run u5c-setup-c, no change moves by
  more than 0.7 ps).
- The Liberty of 6ac227a (the step Q's table slew over 2: 87 ps at slow,
  56 ps at typ) is corrected by +27, −17 and +21 ps at slow and +12, −5 and
  +28 ps at typ.  The step alone moves it: the deck at those steps gives
  2125.2 ps (slow, 0.6408 ns) and 1885.5 ps (typ, 2.5074 ns), that Liberty's
  figures within 1 ps (run u5c-setup-f).  Commit 61ff82b restores the 500th.
- Each rule changes verdict once
  over the whole bracket at each point: no pass region reopens, and the
  window's verdict is the whole run's at every trial.  The shape is the
  circuit's.
- The push-out rule sets every figure: 139 and 127 ps above capture alone
  at typ, 274 and 216 ps at slow, at the two faster GATE slews; 1196 ps
  (typ) and 530 ps (slow) at 2.5074 ns.  Capture alone falls with GATE slew
  at both corners.
- From 0.0186 to 0.6408 ns: the transmission gate's PMOS closes when gb
  rises, and gb's 50 % comes later after GATE's on the slower ramp (166 to
  478 ps at typ, 336 to 704 ps at slow).  The setup, counted to GATE's 50 %,
  falls by a like amount: 238 ps (typ) and 478 ps (slow); capture alone by
  227 and 420 ps.  At both slews GATE closes with m at 0.81 to 0.85 V, which
  already switches jc_bibuf_x4; the keeper takes m to the rail nanoseconds
  later (run u5c-setup-d).
- At 2.5074 ns the ramp lasts 4.18 ns, and at the figure GATE starts to fall
  177 ps before D's 50 % (typ; 25 ps after it at slow).  m is not left
  between the rails: it is at 1.19 V (typ) and 0.91 V (slow) when GATE's
  ramp ends.  Q is late because GATE is already down, at 0.94 V (typ) and
  0.71 V (slow), when m crosses VDD/2, and MT0, the transmission gate's
  NMOS, has lost most of its drive.  m takes 739 ps to VDD/2 against
  665 ps relaxed (typ), and 1473 against 1367 ps (slow).  Below the figure
  Q is captured but later still: at 717 ps (typ) it arrives 1236 ps past
  its relaxed delay, and m stands at 0.66 V when GATE's ramp ends.
- At slow, trials just past the capture-alone change leave m between the
  rails: 0.644 V 20 ns past the window, 0.612 V after 200 ns, with Q at
  0.98 and 1.04 V (run u5c-setup-d).  The capture-alone figures at slow are
  therefore not settled ones.  This does not touch the Liberty, whose
  figures lie 216 to 530 ps higher, where m reaches the rail within the run.
- tests/test_setup_second.py runs the deck at slow, GATE slew 0.6408 ns,
  5 ps either side of liberty/jc_slow.lib's figure: against 77abe3e's
  2109 ps, 2104 ps fails and 2114 ps passes (run u5c-setup-e); against
  6ac227a's 2126 ps both pass (run u5c-setup-f).  Run u5c-char-b wrote the
  Liberty again with the trials at a 500th of their window (2109 ps), and
  the test passes in run u5c-ci-2core-b.

# The thesis's delay model on npn13G2

Run u5-kirk-b (runs/u5-kirk-b.md) made every figure here, on jc_bibuf_x4 as
drawn before unit 5b (the BCD-5 port, with Q1).  The redrawn cell has no Q1;
run u5b-kirk-a sets the model against the port's schematic instead, and
doc/kirk-model.md holds its figures (53 to 58 % short at typ, 37 to 68 % at
slow), with the parameters and how each was measured.  The model is
that of *New BiCMOS Driver Circuit with Improved Analytical Delay Model*,
chapter 4, which reports under 10 % against SPICE at 5 V and 5 to 20 pF.

- Against its own circuit (the thesis's figure 4.1 on npn13G2: a constant base
  current with no bound on the base's voltage), (4.19) and (4.20) are within
  10 % at slow from 10 to 100 pF (+1.4 to −5.4 %), and 14.5 to 18.3 % short
  at typ from 3 to 100 pF.  Below τ0/τ* of about 0.5 (0.068 to 1 pF) they are
  25 to 57 % short, on rises of 11 to 56 ps.  (4.17), which they approximate,
  is 10 to 54 % short there.  From 30 pF up it gives the same delays as
  (4.19).  Near τ0/τ* = 1 (3 and 10 pF) it differs from them by up to 18
  points (slow, 3 pF: +3.7 % against −14.6 %).
- Against the extracted jc_bibuf_x4, the model and (4.1) are short at every
  load, by 51 to 59 % at typ and 32 to 69 % at slow.  At 100 pF, Q1's base
  stands at 1.173 V when X passes half its swing at typ (1.066 V at slow).  In
  the model's circuit it stands at 1.411 V (1.335 V).  The cell feeds the base
  from VDD through MM1, so it cannot rise past VDD, and Q1 peaks at 6.80 mA
  (2.75 mA).  The model's circuit reaches 9.14 mA (6.52 mA), and (4.12) gives
  11.26 mA (7.08 mA).  The model has no such bound.
- To give the cell's delay at 100 pF, the constant A of (4.1) would have to
  be 1.20 at typ and 1.87 at slow, not 0.5.  At small loads the turn-on and
  the cell's own capacitances dominate, and no A fits.
- Parameters that differ from the card, each with its test in
  tests/test_kirk_params.py:
  - I_KF is 1.41 mA against the card's ikf of 2.25 mA.  The half-slope
    asymptote is reached only near 9 mA, past the card's stated range of
    3 mA at Nx = 1, so the line is drawn through 3 mA.  The test computes the
    same point from the card's equations.
  - τ_F is 0.43 ps against the card's tf of 0.21 ps.  The f_T intercept also
    holds the capacitances times the resistances their charge sees.
  - R_C is 55 Ω, the card's rcx alone.  The card's rci, another 52 Ω, does
    not show in the saturation slope.  This is kept as a listed miss (strict
    xfail).
- The library is timed by its characterised Liberty, not by this model.  The
  table grows with jc_bibuf_n_x4 in unit 6 and with the x2 and x8 drives in
  unit 10.

# jc_bibuf_x4's fall tail against the time step

benches/study/bibuf_tail.sp is the characteriser's point of jc_bibuf_x4 at
typ with the fastest input (18.6 ps) and the rated load (2.03 pF), the step
the transient's longest.  The fall slew (20–80 %) with the kit's card
(run u5c-tail-a) and with Q2's qco set to 0 (run u5c-tail-b):

| step | kit's card | qco = 0 |
|---|---|---|
| 23.4564 ps | 365.95 ps | 365.73 ps |
| 17.481 ps | 365.73 ps | 365.44 ps |
| 7.44 ps | 365.92 ps | 365.29 ps |
| 5.86185 ps | 366.06 ps | 365.28 ps |
| 1.86 ps | 367.68 ps | 365.26 ps |
| 0.465 ps | 374.51 ps | 366.07 ps |
| 0.116 ps | 389.39 ps | 366.10 ps |

- The characteriser's figure, 365.948 ps in liberty/jc_typ.lib of 6ac227a,
  is the 23.4564 ps run: the step that the characteriser's own session
  printed for this point under `jetclock converge` on main (26e2990's rule),
  with the same 365.948 and 789.189 ps; the deck prints 365.95 and 789.189
  ps (run u5c-tail-a).  The check's step, 5.86185 ps, gives 366.06 ps in
  both.  The Liberty before, at 607dbfb, is the 17.481 ps run (365.73
  ps).  365.95 ps lies 23.4 ps (6.0 %) below the finest run with the kit's
  card and 0.15 ps (0.04 %) below the finest with qco = 0.
- The growth is in the tail: the 80 % crossing moves 1.8 ps over all steps,
  the 20 % crossing 23 ps.  There Q2 (npn13G2) is saturated, X at 0.21 to
  0.23 V and its base 0.71 to 0.79 V above it, and carries 98 % of the
  cell's VSS current; MM8 carries 28 µA of 2028 µA at 18.55 ns (run
  u5c-tail-b).
- It goes with qco, the epi charge of Q2's VBIC card (1e-18 C): gone at qco
  = 0, larger at ten times the card's (371.2 to 403.3 ps from 7.44 to 0.465
  ps).  It stays with the schematic's devices and no wiring (358.0 to 381.0
  ps from 7.44 to 0.116 ps), with the extraction's 48 wiring capacitors
  deleted (358.4 to 381.5 ps), with abstol, chgtol, reltol, maxord, trap, no
  self-heating (rth = 0), no substrate junction (cjcp = 0) and no Csub at s1
  (run u5c-tail-b).
- npn13G2 alone, held at the tail's bias by ideal sources (run u5c-tail-c):
  the transient draws 11.4, 42.1, 136 and 302 µA more base current than the
  operating point at steps of 4, 1, 0.25 and 0.0625 ps, and less collector
  current; with qco = 0 it draws the operating point's currents at every
  step.  At 4 and 1 ps the shift is a conductance 1.5/h times Qbcx's
  capacitance (36.6 aF) across the held base and collector, within 9 and 1 %.
- Cause: ngspice's VBIC load (src/spicelib/devices/vbic/vbicload.c of
  imr/ngspice, two versions read) stamps the extrinsic base-collector charge
  Qbcx = qco·Kbcx with its companion conductance but without the conductance
  times its voltage on the right-hand side, which every other charge of the
  device has.  Each time point then carries a current ag0·cbcx·Vbcx from
  internal base to collector that no circuit has, growing as the step
  shrinks; in the cell it takes Q2's base drive in saturation and slows the
  tail (b2 at 18.55 ns: 997 mV at 23.4564 ps, 946 mV at 0.116 ps).  A
  simulator issue, brought out by the kit's nonzero qco; the card and the
  extraction are not its cause.  The installed ngspice-45's own source was
  not read; its behaviour is that of these lines.
- Not established: the figure without the defect.  qco = 0 also drops qco's
  share of the intrinsic charge, 0.09 of 118.66 fF at the tail's bias (run
  u5c-tail-c).  Lighter loads, other corners and other cells were not run
  here.  A step check at small steps sees the defect more than the
  integration: from 7.44 to 1.86 ps the figure moves 0.48 % with the kit's
  card (0.01 % with qco = 0), from 1.86 to 0.465 ps 1.86 % (0.22 %).
