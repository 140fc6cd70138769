# jc_bibuf_x4 beside the kit's buffer

Run u3-study-c (runs/u3-study-c.md): benches/study/side_by_side.sp at typ
(tt, 1.20 V, 25 °C), one input with a 100 ps (20–80 %) straight ramp driving
three buffers, each into its own load and from its own supply.  A comparison,
not a pass mark.

- jc_bibuf_x4: the draft as drawn (first sizing, extracted by `signoff
  extract`; signoff/pending: plan:cell:jc_bibuf_x4), 232.85 µm².
- sg13g2_buf_16: the kit's thin-oxide buffer, extracted by `signoff extract`,
  45.36 µm² (12 × 3.78).
- CMOS: a thick-oxide two-stage buffer, a schematic sized to what
  jc_bibuf_x4's 55 sites hold (first stage 15.2/0.4 and 9.6/0.45 µm, second
  76/0.4 and 48/0.45 µm); its area is jc_bibuf_x4's by that construction,
  not drawn.

Delays at 50 % of VDD, slews 20–80 %, energy per edge: the supply's energy
over a whole period, halved (the load's CV² included).

| load | cell | rise | fall | rise slew | fall slew | energy per edge |
|---|---|---|---|---|---|---|
| 0.1 pF | jc_bibuf_x4 | 1426 ps | 1343 ps | 1818 ps | 2244 ps | 0.105 pJ |
| 0.1 pF | sg13g2_buf_16 | 101 ps | 106 ps | 36 ps | 32 ps | 0.136 pJ |
| 0.1 pF | CMOS | 742 ps | 1082 ps | 203 ps | 216 ps | 0.311 pJ |
| 0.2 pF | jc_bibuf_x4 | 1931 ps | 1190 ps | 3335 ps | 3630 ps | 0.177 pJ |
| 0.2 pF | sg13g2_buf_16 | 119 ps | 121 ps | 59 ps | 50 ps | 0.209 pJ |
| 0.2 pF | CMOS | 821 ps | 1148 ps | 275 ps | 256 ps | 0.388 pJ |
| 0.5 pF | jc_bibuf_x4 | 3439 ps | 2073 ps | 7891 ps | 9104 ps | 0.393 pJ |
| 0.5 pF | sg13g2_buf_16 | 171 ps | 164 ps | 134 ps | 104 ps | 0.427 pJ |
| 0.5 pF | CMOS | 1019 ps | 1293 ps | 482 ps | 364 ps | 0.613 pJ |
| 1 pF | jc_bibuf_x4 | 5962 ps | 5694 ps | 15510 ps | 20332 ps | 0.753 pJ |
| 1 pF | sg13g2_buf_16 | 257 ps | 233 ps | 259 ps | 196 ps | 0.788 pJ |
| 1 pF | CMOS | 1312 ps | 1478 ps | 825 ps | 535 ps | 0.981 pJ |
| 2 pF | jc_bibuf_x4 | 11029 ps | 15119 ps | 30785 ps | 45052 ps | 1.472 pJ |
| 2 pF | sg13g2_buf_16 | 430 ps | 370 ps | 508 ps | 381 ps | 1.509 pJ |
| 2 pF | CMOS | 1870 ps | 1791 ps | 1522 ps | 879 ps | 1.708 pJ |

Energy against a hand calculation: at 2 pF the load alone takes C·VDD²/2 =
1.44 pJ an edge; the three draw 1.47, 1.51 and 1.71 pJ, the rest being each
buffer's own capacitance.

## What it shows

- The drawn jc_bibuf_x4 loses to both, and the more the heavier the load: 11
  to 15 ns into 2 pF against 1.8 ns for the CMOS buffer of its area and
  0.4 ns for sg13g2_buf_16.
- Neither bipolar reaches the 50 % point at 1.2 V.  Q1 follows b1 only to
  VDD − VBE (about 0.35 V); Q2's base feed, the PMOS M6 from the output gated
  by b1, turns off once the output falls below its threshold (about 0.7 V),
  before 50 % (0.6 V).  Past those points the output moves on the MOS paths
  alone (M5, M7 for the rise; M3 with M4, M8 for the fall), which the first
  sizing keeps small: hence the long tails (fall slew 45 ns at 2 pF).
- The schematic studies of doc/supply.md, sections 2 to 4, with larger MOS
  paths, come closer to the CMOS buffer at typ, but not past it.

The BCD-5 port at the locked supply needs a base feed for Q2 that lasts below
the PMOS threshold (a feed held on from VDD is ruled out: design review R2).
doc/supply.md, section 5, has one on the schematic: a PMOS from VDD gated by
NAND(input, output), with which the fall hardly depends on the load.  The
rise stays the MOS paths' at 1.2 V.  Unit 3 redraws the cell with it, with
the row height (signoff/pending), and makes this comparison again.
