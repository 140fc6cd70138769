# jc_bibuf_x4 beside the kit's buffer

Run u3-study-g (runs/u3-study-g.md): benches/study/side_by_side.sp at typ
(tt, 1.20 V, 25 °C), one input with a 100 ps (20–80 %) straight ramp driving
three buffers, each into its own load and from its own supply.  A comparison,
not a pass mark.

- jc_bibuf_x4: the library cell (54 sites, 26 tracks), extracted by `signoff
  extract`, 283.05 µm².
- sg13g2_buf_16: the kit's thin-oxide buffer, extracted by `signoff extract`,
  45.36 µm² (12 × 3.78).
- CMOS: a thick-oxide two-stage buffer, a schematic sized to what
  jc_bibuf_x4's 54 sites hold in the 26-track row (first stage 22/0.4 and
  9.6/0.45 µm, second 110/0.4 and 48/0.45 µm); its area is jc_bibuf_x4's by
  that construction, not drawn.

Delays at 50 % of VDD, slews 20–80 %, energy per edge: the supply's energy
over a whole period, halved (the load's CV² included).

| load | cell | rise | fall | rise slew | fall slew | energy per edge |
|---|---|---|---|---|---|---|
| 0.1 pF | jc_bibuf_x4 | 1089 ps | 989 ps | 1338 ps | 56 ps | 0.149 pJ |
| 0.1 pF | sg13g2_buf_16 | 101 ps | 106 ps | 36 ps | 32 ps | 0.136 pJ |
| 0.1 pF | CMOS | 844 ps | 977 ps | 211 ps | 206 ps | 0.368 pJ |
| 0.2 pF | jc_bibuf_x4 | 1365 ps | 1008 ps | 2176 ps | 72 ps | 0.222 pJ |
| 0.2 pF | sg13g2_buf_16 | 119 ps | 121 ps | 60 ps | 50 ps | 0.209 pJ |
| 0.2 pF | CMOS | 917 ps | 1038 ps | 269 ps | 245 ps | 0.444 pJ |
| 0.5 pF | jc_bibuf_x4 | 2196 ps | 1052 ps | 4739 ps | 121 ps | 0.441 pJ |
| 0.5 pF | sg13g2_buf_16 | 171 ps | 164 ps | 134 ps | 104 ps | 0.427 pJ |
| 0.5 pF | CMOS | 1089 ps | 1175 ps | 423 ps | 351 ps | 0.670 pJ |
| 1 pF | jc_bibuf_x4 | 3640 ps | 1114 ps | 9085 ps | 204 ps | 0.804 pJ |
| 1 pF | sg13g2_buf_16 | 257 ps | 233 ps | 259 ps | 196 ps | 0.788 pJ |
| 1 pF | CMOS | 1321 ps | 1355 ps | 662 ps | 522 ps | 1.039 pJ |
| 2 pF | jc_bibuf_x4 | 6603 ps | 1225 ps | 17858 ps | 370 ps | 1.529 pJ |
| 2 pF | sg13g2_buf_16 | 430 ps | 370 ps | 508 ps | 381 ps | 1.509 pJ |
| 2 pF | CMOS | 1731 ps | 1667 ps | 1134 ps | 868 ps | 1.768 pJ |

Energy against a hand calculation: at 2 pF the load alone takes C·VDD²/2 =
1.44 pJ an edge; the three draw 1.53, 1.51 and 1.77 pJ, the rest being each
buffer's own capacitance and, for the CMOS buffer, its crowbar current.

## What it shows

- The fall is the bipolar's.  Q2, fed from VDD through M6 while
  NAND(input, output) is low, empties 2 pF in 1.2 ns with a 370 ps slew:
  faster than the CMOS buffer of the same area (1.7 ns, 868 ps) and, in
  slew, level with sg13g2_buf_16.  From 0.1 to 2 pF the fall delay grows by
  only 236 ps.
- The rise is the MOS paths'.  Q1 follows b1 only to VDD − VBE, so M7
  (4/0.4 µm, gated by the slow second inverter) finishes it: 6.6 ns into
  2 pF, against 1.7 ns for the CMOS buffer.  A larger M7 would buy rise
  time with the gate charge that kicks the unloaded output (doc/supply.md,
  section 6).
- Energy per edge is the kit's within 10 % from 0.2 pF up, and under the
  CMOS buffer's at every load.
- Area: 6.2 times sg13g2_buf_16.  Thick oxide and the 26-track row
  (doc/template.md) cost most of it.

## Earlier

Run u3-study-c compared the first draft at 21 tracks, whose Q2 feed turned
off above 50 %: 15 ns fall into 2 pF.  Its figures stand in
runs/u3-study-c.md.

# jc_dlat_x1 beside the kit's latch

Run u4-study-a (runs/u4-study-a.md): benches/study/dlat_side.sp at typ, the
extracted jc_dlat_x1 and sg13g2_dlhq_1 (the kit's thin-oxide latch,
`signoff extract`) driven by the same D and GATE, 100 ps (20–80 %) ramps,
20 fF each, each from its own supply.  Setup and hold of D against GATE
falling by bisection to 1 ps in the deck, with one criterion for both cells:
a setup passes if Q keeps the new D after GATE falls and D to Q stays within
5 % of its relaxed value (second review, case 1), a hold if Q never leaves
10 % of its level after D changes.  Setup for D rising and hold for D falling
only.  Energy: the supply over the whole 60 ns pattern (D up and down, GATE
down and up, Q up and down once).

| figure | jc_dlat_x1 | sg13g2_dlhq_1 |
|---|---|---|
| D to Q (GATE high, D rising) | 1284 ps | 265 ps |
| GATE to Q (GATE rising, Q falling) | 1321 ps | 254 ps |
| setup, D rising | 487 ps | 123 ps |
| hold, D falling | −322 ps | −27 ps |
| energy over the pattern | 0.195 pJ | 0.085 pJ |
| area | 319.74 µm² (61 sites × 10.92) | 30.84 µm² |

Hand check of the energy: the 20 fF load alone takes C·VDD² = 0.029 pJ for
one rise and one fall; the rest is each cell's own capacitance.

- jc_dlat_x1 is five times slower than the kit's latch into 20 fF: its D to
  Q is the latch core's delay and jc_bibuf_x4's in series (jc_bibuf_x4 alone:
  937 ps rising into 50 fF at typ, run u3-study-f), and the output stage earns
  its place only with heavy loads (above: a 1.2 ns fall into 2 pF).
- Its hold is far negative: a change of D 0.3 ns before GATE falls upsets the
  latch node m only briefly, and the slow output stage never shows it.
- Ten times the area: the output stage is 54 of its 61 sites.

# The thesis's delay model on npn13G2

Run u5-kirk-b (runs/u5-kirk-b.md) made every figure here; doc/kirk-model.md
holds them all, with the parameters and how each was measured.  The model is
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
