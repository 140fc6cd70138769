# BCD-5 at the locked supply

The BiCMOS driver BCD-5 of *New BiCMOS Driver Circuit with Improved Analytical
Delay Model* (section 2.2.2, Fig. 2.2; its SPICE netlist in Table 2.1) with the
kit's sg13_hv_nmos, sg13_hv_pmos and npn13G2 (Nx = 1) at VDD = 1.20 V
(1.08 V to 1.32 V).  Every figure here is from run u3-study-a
(runs/u3-study-a.md): schematic decks benches/study/bcd5_literal.sp and
bcd5_port.sp, 200 fF load, 50 ps input edges, 10 ns half periods, delays at
50 % of VDD, levels 10 ps before the next edge.  Sections 1 to 6 study the
schematic, section 6 ending on the redrawn cell; section 7 holds the drawn
and extracted BCD-5 port, section 8 the block's power-up.

## 1. The literal circuit fails

M3 (gate at the input, source at Q2's base) needs VGS above its threshold with
its source at VBE: VDD − VBE − VTH = 1.20 − 0.85 − 0.7 < 0.  Q1, an emitter
follower, lifts the output only to about VDD − VBE.

| corner | fall | rise | level after the low half | after the high half | Q2's base at most |
|---|---|---|---|---|---|
| typ | 5618 ps | 3816 ps | 0.239 V | 0.796 V | 0.342 V |
| slow | 10066 ps | (no 50 % fall to start from) | 0.557 V | 0.701 V | 0.218 V |
| fast | 3987 ps | 380 ps | 0.122 V | 1.154 V | 0.480 V |

Q2 never turns on (its base stays under 0.5 V), and the output stays far from
both rails: swing_low and swing_high would fail at every corner.

## 2. The port

Each device keeps its role: M1/M2 the input inverter onto Q1's base b1, Q1
the pull-up, Q2 the pull-down, M4 (gate at VDD) and M5 (gate at VSS) the
full-swing shunts, M3 from the output into Q2's base.  What changes:

- M6, a PMOS from the output into Q2's base, gated by b1: on while the input
  is high and the output still high, so it feeds Q2 from the charge it
  removes, and it stops by itself as the output falls (no DC path, design
  review R2).  Q2's base now reaches 0.85 V at typ.
- M4 is weak (0.3/2 µm), so that it clamps Q2's base when idle without
  taking M6's current.
- M7 (PMOS, VDD to the output) and M8 (NMOS, output to VSS), both gated by
  the input, finish the swing: Q1 stops near VDD − VBE, and M5 alone, in
  series with M1, is slow.

| corner | fall | rise | low level | high level | static current, output high / low |
|---|---|---|---|---|---|
| typ | 579 ps | 923 ps | 0.000 V | 1.200 V | 0.005 / 0.004 nA |
| slow | 1791 ps | 2985 ps | 0.000 V | 1.073 V (0.994 VDD) | 0.004 / 0.003 nA |
| fast | 250 ps | 309 ps | 0.000 V | 1.320 V | 1.5 / 1.4 nA |

The static currents are junction and channel leakage: no state has a DC path.

## 3. Supply and temperature

Supply sweep at typ, 25 °C:

| VDD | 1.00 V | 1.10 V | 1.20 V | 1.30 V | 1.40 V |
|---|---|---|---|---|---|
| fall | 1950 ps | 1144 ps | 579 ps | 347 ps | 261 ps |
| rise | 2380 ps | 1435 ps | 923 ps | 621 ps | 429 ps |
| Q2's base at most | 0.706 V | 0.797 V | 0.849 V | 0.888 V | 0.924 V |

A higher supply buys speed mostly through Q2: from 1.2 V to 1.4 V the fall
is 2.2 times faster.  The locked Vce limit (1.40 V at 1.32 V) forbids using it.

Temperature at each corner's process, HBT, R, C and supply:

| corner | fall −40 / 25 / 125 °C | rise −40 / 25 / 125 °C |
|---|---|---|
| typ | 854 / 579 / 425 ps | 1145 / 923 / 581 ps |
| slow | 1791 / **2119** / 1001 ps | **2985** / 2191 / 1241 ps |
| fast | 277 / **247** / 250 ps | 553 / 463 / **309** ps |

Worst (slowest) temperature at the slow corner: the rise at −40 °C, as locked,
but the fall at 25 °C (2119 ps, 18 % over the locked −40 °C).  Fastest at the
fast corner: the rise at 125 °C, as locked, but the fall at 25 °C (247 ps
against 250 ps at the locked 125 °C).  So the locked slow corner is not the
worst for the port's fall; signoff/pending: plan:corner:not_extreme.  For
jc_inv_x2 the same question is answered in run u2-s3-inverter.

## 4. The whole cell: input inverter and port

jc_bibuf_x4's schematic (benches/study/bcd5_cell.sp: an input inverter of
4/0.4 and 2/0.45 µm before the port above), run u3-study-b
(runs/u3-study-b.md), at the table's least and greatest input slew:

| corner | input slew | load | fall | rise | fall slew | rise slew | Q2's base at most |
|---|---|---|---|---|---|---|---|
| typ | 18.6 ps | 50 fF | 985 ps | 848 ps | 506 ps | 642 ps | 0.295 V |
| typ | 18.6 ps | 200 fF | 1187 ps | 1305 ps | 1080 ps | 1954 ps | 0.854 V |
| slow | 18.6 ps | 50 fF | 1862 ps | 1815 ps | 794 ps | 1571 ps | 0.187 V |
| slow | 18.6 ps | 200 fF | 3154 ps | 3534 ps | 2430 ps | 5038 ps | 0.445 V |
| slow | 2507 ps | 200 fF | 4701 ps | 5053 ps | 2430 ps | 5038 ps | 0.443 V |
| fast | 18.6 ps | 50 fF | 710 ps | 547 ps | 439 ps | 374 ps | 0.478 V |
| fast | 18.6 ps | 200 fF | 667 ps | 650 ps | 357 ps | 1029 ps | 0.839 V |

- Q2 conducts only with a heavy load at typ and fast (its base near 0.85 V
  at 200 fF, under 0.5 V at 50 fF): with a light load M8 pulls the output
  down before M6 has raised Q2's base.  So the fall at fast is faster into
  200 fF than into 50 fF (667 against 710 ps): the delay table will fall
  with load there.
- At the slow corner (ss, 1.08 V, −40 °C) Q2's base stays under 0.45 V, far
  below the VBE npn13G2 needs cold: neither bipolar drives, and the cell's
  slow timing is that of its MOS paths.  Its rise slew reaches the table's
  greatest input slew (2.5 ns) near 100 fF, so its rated load under the
  characteriser's rule would be about that (jc_inv_x2's is 91.7 fF).

The port as sized here does not earn its area at the locked slow corner.
What would: a pre-driver that lifts Q2's base faster than M8 discharges the
output, or a higher supply (section 3), which the Vce limit forbids.

## 5. A base feed that lasts: M6 from VDD, gated by NAND(input, output)

Sections 2 to 4 feed Q2 through M6 from the output, gated by b1; it turns
off once the output falls below the PMOS threshold, about 0.7 V, before
50 %.  benches/study/bcd5_feed.sp feeds Q2's base from VDD instead, through
M6 (4/0.4 µm) gated by g = NAND(input, output) (PMOS 1/0.4 µm, NMOS
2/0.45 µm): g is low only while the port's input is high and the output is
still above the NAND's threshold, so there is no DC path in either state.
Run u3-study-d (runs/u3-study-d.md), the whole cell as in section 4:

| corner | input slew | load | fall | rise | fall slew | rise slew | Q2's base at most | static current, high / low |
|---|---|---|---|---|---|---|---|---|
| typ | 18.6 ps | 50 fF | 1030 ps | 813 ps | 211 ps | 650 ps | 0.877 V | 0.006 / 0.005 nA |
| typ | 18.6 ps | 200 fF | 1050 ps | 1267 ps | 75 ps | 1963 ps | 0.960 V | 0.006 / 0.005 nA |
| slow | 18.6 ps | 50 fF | 2139 ps | 1744 ps | 744 ps | 1549 ps | 0.868 V | 0.004 / 0.003 nA |
| slow | 18.6 ps | 200 fF | 2152 ps | 3417 ps | 146 ps | 5040 ps | 0.956 V | 0.004 / 0.003 nA |
| slow | 2507 ps | 200 fF | 3700 ps | 4943 ps | 146 ps | 5040 ps | 0.956 V | 0.004 / 0.003 nA |
| fast | 18.6 ps | 50 fF | 683 ps | 526 ps | 106 ps | 394 ps | 0.813 V | 1.7 / 2.1 nA |
| fast | 18.6 ps | 200 fF | 708 ps | 631 ps | 57 ps | 1046 ps | 0.903 V | 1.7 / 2.1 nA |

Q2 now conducts at every corner, cold included, and the fall hardly depends
on the load: from 50 to 200 fF it grows by 20 ps at typ and 13 ps at slow,
and the fall slew shrinks (the bipolar takes over).  What is left of the fall
delay is the chain before Q2's base (input inverter, NAND, M6), about 1 ns at
typ, which sizing can shorten.  The rise is unchanged: Q1 stops near VDD −
VBE and the MOS paths finish it, so the rise still grows with the load.  The
vce bench has not been run on this circuit.

## 6. The kick past the rails, and a second input inverter

Design review R6: with no load and the fastest input edge, the gate-drain
charge of the shunts on the output (M3, M7 and M8, all gated by the input
inverter's output) kicks the output past the rails, while neither bipolar
holds it.  Q1's Vce is then VDD − V(out) at the output's lowest, Q2's V(out)
at its highest.  benches/study/bcd5_kick.sp puts M3, M7 and M8 on an input
inverter of their own (an2); sized as the first (4/0.4 and 2/0.45 µm) it is
the circuit of section 5.  Run u3-study-e (runs/u3-study-e.md), at 1.32 V,
input slew 18.6 ps, 0.1 fF:

| inverter of the shunts | Q1's Vce at most | Q2's Vce at most | where |
|---|---|---|---|
| 4 / 2 µm (section 5) | 1.544 V | 1.458 V | fast −40 °C, slow −40 °C |
| 1 / 0.5 µm | 1.378 V | 1.399 V | slow −40 °C |
| 0.5 / 0.3 µm | 1.354 V | 1.361 V | fast 125 °C, slow −40 °C |

The locked limit is 1.40 V.  With one inverter the kick reaches 1.54 V; the
slow edge of a small second inverter (0.5/0.4 and 0.3/0.45 µm) turns the
shunts over gently while the first still drives M1, M2 and the NAND fast,
and every corner stays 39 mV or more under the limit.  Its price, at 50 fF
and the corner's own supply: typ rise 966 against 693 ps, fall 897 against
680 ps; slow rise 2097 against 1560 ps, fall 1828 against 1213 ps.  With
1/0.5 µm Q2 keeps only 1 mV, too little for the extracted cell.  These are
schematic figures; benches/vce.sp judges the drawn cell.

On the redrawn cell (doc/pullup.md, binmos_md1), MP pulls X up and Q1,
MM1, MM2, MM5 and MM7 are gone, so bcd5_kick.sp, the BCD-5 port's
schematic, no longer applies.  benches/study/bibuf_kick.sp drives the extracted jc_bibuf_x4
unloaded (0.1 fF) at 1.32 V, at the table's least and greatest input slew,
run u5b-study-e (runs/u5b-study-e.md).  Q2 is the cell's only npn13G2; its
Vce is X's highest, and X's lowest forward-biases Q2's collector-substrate
junction and MM8's drain.

| corner | T | 18.6 ps: X highest, lowest | 2507 ps: X highest, lowest |
|---|---|---|---|
| typ | −40 °C | 1.3636, −0.139 V | 1.3330, −0.019 V |
| typ | 125 °C | 1.3618, −0.123 V | 1.3311, −0.016 V |
| slow | −40 °C | **1.3734**, −0.125 V | 1.3387, −0.022 V |
| slow | 125 °C | 1.3691, −0.113 V | 1.3340, −0.019 V |
| fast | −40 °C | 1.3588, **−0.156 V** | 1.3303, −0.016 V |
| fast | 125 °C | 1.3572, −0.134 V | 1.3293, −0.013 V |

The kick is the fast edge's: X rises 37 to 53 mV past VDD and falls 113 to
156 mV below VSS with an 18.6 ps input, 9 to 19 mV and 13 to 22 mV with a
2.5 ns one.  Q2's Vce is 1.3734 V at worst (slow, −40 °C), 26.6 mV under
the locked 1.40 V.  Second simulations (run u5b-study-f): benches/vce.sp's
unloaded points on the same extraction read the same at slow and fast to
within 1.1 mV; run u5a-pullup-f's schematic with the old cell's wiring read
1.3700 V at the same worst point, and without wiring 1.3511 V.  That run's
vce.sp, still written for the BCD-5 port, read 1.4458 V at slow and
1.4765 V at fast: its generator counted VDD − X's lowest as Q1's Vce, and
this cell has no Q1.  The generator now reads each npn13G2 between the pins
its collector and emitter lie on (design review U5b-3); run u5b-signoff-a
reads 1.3734 V, Q2's Vce above.

## 7. The drawn cell

jc_bibuf_x4 as the library drew it before the redraw of commit 72fb014 (the
port of section 5 with the shunts' inverter of section 6), extracted by
`signoff extract` with its wells on the rails, into 50 fF with a 100 ps input
slew (benches/study/bibuf_temp.sp, run u3-study-f); the literal circuit of
section 1 at the same load and edge beside it (run u3-study-h).

| corner | drawn cell: rise, fall | drawn cell: levels | literal: rise, fall | literal: high level |
|---|---|---|---|---|
| typ | 937, 978 ps | 0.000, 1.000 VDD | 1596, 1467 ps | 0.967 VDD |
| slow | 2046, 2039 ps | 0.000, 1.000 VDD | 7109, 2628 ps | 0.594 VDD |
| fast | 490, 649 ps | 0.000, 1.000 VDD | 334, 1081 ps | 0.997 VDD |

Q2's base in the literal circuit stays at or under 0.47 V at every corner:
its fall is M3 and M4's alone, and at the slow corner its output never rises
past 0.64 V.

Temperature at each corner's process, HBT, R, C and supply (run u3-study-f):

| corner | rise −40 / 25 / 125 °C | fall −40 / 25 / 125 °C |
|---|---|---|
| typ | 929 / 937 / 810 ps | 961 / 978 / 977 ps |
| slow | **2046** / 1924 / 1554 ps | **2039** / 1890 / 1672 ps |
| fast | 549 / 562 / **490** ps | **571** / 608 / 649 ps |

At the slow corner −40 °C, as locked, is the slowest for both arcs.  At the
fast corner the rise is fastest at the locked 125 °C, but the fall at
−40 °C (571 ps against 649 ps at 125 °C, 12 % faster): the locked fast corner
is not the drawn cell's fastest fall (signoff/pending:
plan:corner:not_extreme).

Supply at typ, 25 °C (run u3-study-f):

| VDD | 1.00 V | 1.10 V | 1.20 V | 1.30 V | 1.40 V |
|---|---|---|---|---|---|
| rise | 1892 ps | 1284 ps | 937 ps | 716 ps | 561 ps |
| fall | 1803 ps | 1280 ps | 978 ps | 785 ps | 654 ps |

From 1.2 to 1.4 V the drawn cell is 1.5 to 1.7 times faster; the Vce limit
(1.40 V at the highest rated supply, 1.32 V) forbids it.

Rated use and the locked rows, on the extracted cell (run u3-ci): the rated
load is 68.2 fF (max_capacitance, the slew rule at the slow corner), the
rated half periods 8.259 ns high and 7.332 ns low (min_pulse_width on A:
within 2 % of the rail at the slow corner, rated load, greatest input slew).
benches/swing.sp then reads 0.017 and 0.980 of VDD at the slow corner
(swing_low ≤ 0.05, swing_high ≥ 0.95), and benches/vce.sp 1.372 V at most
(vce_max ≤ 1.40).  Second simulation of the rated half period: swing.sp, a
deck apart from the rule's, reads the high level at 0.97996 of VDD where the
rule put 0.98.

Static current (design review R2): benches/bibuf_static.sp holds the output
high, then low, and its rows bibuf_idd_high and bibuf_idd_low bound the
supply current to 100 nA at every corner.  `signoff sim signoff/jetclock.toml
bibuf_static` on the extracted cell: 5.61 and 4.57 pA at typ, 4.33 and
3.25 pA at slow, 1.92 and 2.24 nA at fast.  The Liberty's leakage, which
signoff's arcs simulate again, gives the same (6.73 pW / 1.2 V = 5.61 pA at
typ with A high; 2956.8 pW / 1.32 V = 2.24 nA at fast with A low), and the
schematic of section 5 drew 5.53 and 4.54 pA at typ (run u3-study-d).  No
state has a DC path; the fault bibuf_feed_held_on, which ties MM6's gate to
VSS, draws 123 µA with the output low and fails the row.

## 8. Power-up

jc_dlat_x1 has no reset.  At the slow corner the thick-oxide devices barely
conduct near mid-rail, so a latch that powers up between the rails stays
there until it is written.  In the block's counter every latch's D comes
from another latch, which may be between the rails too.  Run
i26-powerup-a (runs/i26-powerup-a.md): `python -m jetclock powerup`, the
counter as `make block` maps it (flow/jc_johnson.v through flow/techmap.v)
on the extracted cells at the slow corner, VDD rising from 0 V with no
initial condition, the clock of flow/jc_johnson.sdc (20 ns) from a 96.6 ps
edge through two jc_inv_x2, rising first 60 ns after the ramp, 10 fF on
each q (benches/study/johnson_powerup.sp).  Each q is read 0.1 ns before
each rising clock edge; the state before the first edge is undefined, and
the block starts when every later state is at the rails (within 0.10 VDD)
and follows the one before it.

| supply ramp | q0 to q3 |
|---|---|
| 100 ns | 0.616 to 0.626 V (0.57 to 0.58 VDD) before the first edge and still after the third; from the fourth edge one more q reaches its rail at each edge; the block counts from the seventh edge: **fails** |
| 2 us | at the rails before the first edge, and counting from it: passes |

So the block starts from its first rising clock edge after a supply ramp of
2 us, and not after one of 100 ns; ramps between and mismatch samples were
not run.  The samples read the same with the longest step cut from 100 to
12.5 ps at 100 ns, and to 50 ps at 2 us.  tests/test_powerup.py runs both
ramps; the 100 ns one is a listed miss (signoff/pending:
plan:review:powerup_ramp).

## Not done yet

The slow_hot and fast_cold corners that would bound the arcs above come with
`make corners` (signoff/pending: plan:make:corners).
