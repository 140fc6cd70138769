# Run u5c-tail-c

`python -m jetclock study npn_qbcx --corner typ --set step=S --set qco_x=Q`
for S in 4p, 1p, 0.25p, 0.0625p and Q in 1, 0, 2; deck
benches/study/npn_qbcx.sp of commit 66adb6d, code of 607dbfb; corner typ;
ngspice-45, one thread, one run at a time; 2026-12-23.

The kit's npn13G2 (Nx = 1, selft = 0) alone, collector held at 0.21 V and
base at 0.97 V by ideal sources, emitter and substrate at 0: Q2's
collector and base in run u5c-tail-a at 18.55 ns.  The base ramps from 0
over 10 ps, then is held 400 ps; the terminal currents at the end are set
against `op` at the same bias.  Constant sources and a settled transient
should give the operating point's currents at any step.

| step | Q = 1: base, collector shift | Q = 0 | Q = 2: base, collector shift |
|---|---|---|---|
| 4 ps | +11.36, −12.85 µA | under 1e-8 µA | +27.83, −35.72 µA |
| 1 ps | +42.15, −48.66 µA | under 1e-8 µA | +77.31, −90.52 µA |
| 0.25 ps | +136.3, −170.4 µA | under 1e-8 µA | +215.0, −274.3 µA |
| 0.0625 ps | +302.1, −395.0 µA | under 1e-8 µA | +401.3, −538.9 µA |

At the operating point the device draws 14.45 µA at its base and 1797.09 µA
at its collector (the same for every Q).  With the card's qco the transient
draws more at the base and less at the collector, by more at each finer
step: a current from base to collector inside the device, which the
operating point does not have.  With qco = 0 the transient gives the
operating point at every step; with twice the card's qco the shift grows.
cbcx, Qbcx's capacitance (qco·Kbcx alone), is 36.64 aF at this bias (73.28
aF at Q = 2); cbc, the intrinsic charge's, is 118.66 fF, of which qco's part
is 0.09 fF (118.569 fF at Q = 0).

A hand estimate: a conductance ag0·cbcx between base and collector, ag0 =
1.5/h for gear of order 2, is 13.7 µS at 4 ps and 55 µS at 1 ps; across the
0.76 V between the held base and collector (the device's internal Vbcx was
not read) it passes 10.4 and 41.8 µA, against 11.4 and 42.1 µA shifted.  At
0.25 and 0.0625 ps the shift falls short of that estimate (136 against 167,
302 against 668 µA).

## Source read

src/spicelib/devices/vbic/vbicload.c of imr/ngspice, two versions in the
stored index (one at commit 0b61e6b, with excess phase and self-heating;
one earlier): every charge is loaded as its integrated current plus its
companion conductance geq, with the right-hand side holding the current
less geq times the charge's voltage (Qbe, Qbex, Qbc, Qbep, Qbcp through
Ibe, Ibex, Ibc, Ibep, Ibcp; Qbeo and Qbco as `cqbeo - Vbe * gqbeo`), except
Qbcx: `gbcx = geq; cbcx = *(ckt->CKTstate0 + here->VBICcqbcx);`, then
`CKTrhs[baseBI] += -cbcx; CKTrhs[collCX] += cbcx` and gbcx stamped between
baseBI and collCX, with no `- gbcx * Vbcx`.  A Newton step so loaded
converges to a current cbcx + gbcx·Vbcx from baseBI to collCX instead of
cbcx: an extra gbcx·Vbcx, gbcx = ag0·cbcx growing as 1/h.  The source of the
installed ngspice-45 is not on the machine; its
behaviour above is that of these lines.

```
npn_qbcx typ step=4p qco_x=1: ic_op_ua = 1797.09
npn_qbcx typ step=4p qco_x=1: ib_op_ua = 14.4485
npn_qbcx typ step=4p qco_x=1: cbcx_op_af = 36.6419
npn_qbcx typ step=4p qco_x=1: cbc_op_ff = 118.66
npn_qbcx typ step=4p qco_x=1: ic_tran_ua = 1784.24
npn_qbcx typ step=4p qco_x=1: ib_tran_ua = 25.8121
npn_qbcx typ step=4p qco_x=1: ic_shift_ua = -12.8498
npn_qbcx typ step=4p qco_x=1: ib_shift_ua = 11.3636
npn_qbcx typ step=1p qco_x=1: ic_op_ua = 1797.09
npn_qbcx typ step=1p qco_x=1: ib_op_ua = 14.4485
npn_qbcx typ step=1p qco_x=1: cbcx_op_af = 36.6419
npn_qbcx typ step=1p qco_x=1: cbc_op_ff = 118.66
npn_qbcx typ step=1p qco_x=1: ic_tran_ua = 1748.43
npn_qbcx typ step=1p qco_x=1: ib_tran_ua = 56.596
npn_qbcx typ step=1p qco_x=1: ic_shift_ua = -48.6648
npn_qbcx typ step=1p qco_x=1: ib_shift_ua = 42.1475
npn_qbcx typ step=0.25p qco_x=1: ic_op_ua = 1797.09
npn_qbcx typ step=0.25p qco_x=1: ib_op_ua = 14.4485
npn_qbcx typ step=0.25p qco_x=1: cbcx_op_af = 36.6419
npn_qbcx typ step=0.25p qco_x=1: cbc_op_ff = 118.66
npn_qbcx typ step=0.25p qco_x=1: ic_tran_ua = 1626.66
npn_qbcx typ step=0.25p qco_x=1: ib_tran_ua = 150.792
npn_qbcx typ step=0.25p qco_x=1: ic_shift_ua = -170.436
npn_qbcx typ step=0.25p qco_x=1: ib_shift_ua = 136.343
npn_qbcx typ step=0.0625p qco_x=1: ic_op_ua = 1797.09
npn_qbcx typ step=0.0625p qco_x=1: ib_op_ua = 14.4485
npn_qbcx typ step=0.0625p qco_x=1: cbcx_op_af = 36.6419
npn_qbcx typ step=0.0625p qco_x=1: cbc_op_ff = 118.66
npn_qbcx typ step=0.0625p qco_x=1: ic_tran_ua = 1402.07
npn_qbcx typ step=0.0625p qco_x=1: ib_tran_ua = 316.575
npn_qbcx typ step=0.0625p qco_x=1: ic_shift_ua = -395.021
npn_qbcx typ step=0.0625p qco_x=1: ib_shift_ua = 302.127
npn_qbcx typ step=4p qco_x=0: ic_op_ua = 1797.09
npn_qbcx typ step=4p qco_x=0: ib_op_ua = 14.4485
npn_qbcx typ step=4p qco_x=0: cbcx_op_af = 0
npn_qbcx typ step=4p qco_x=0: cbc_op_ff = 118.569
npn_qbcx typ step=4p qco_x=0: ic_tran_ua = 1797.09
npn_qbcx typ step=4p qco_x=0: ib_tran_ua = 14.4485
npn_qbcx typ step=4p qco_x=0: ic_shift_ua = -8.20137e-09
npn_qbcx typ step=4p qco_x=0: ib_shift_ua = 1.52657e-10
npn_qbcx typ step=1p qco_x=0: ic_op_ua = 1797.09
npn_qbcx typ step=1p qco_x=0: ib_op_ua = 14.4485
npn_qbcx typ step=1p qco_x=0: cbcx_op_af = 0
npn_qbcx typ step=1p qco_x=0: cbc_op_ff = 118.569
npn_qbcx typ step=1p qco_x=0: ic_tran_ua = 1797.09
npn_qbcx typ step=1p qco_x=0: ib_tran_ua = 14.4485
npn_qbcx typ step=1p qco_x=0: ic_shift_ua = -8.18704e-09
npn_qbcx typ step=1p qco_x=0: ib_shift_ua = 9.71454e-11
npn_qbcx typ step=0.25p qco_x=0: ic_op_ua = 1797.09
npn_qbcx typ step=0.25p qco_x=0: ib_op_ua = 14.4485
npn_qbcx typ step=0.25p qco_x=0: cbcx_op_af = 0
npn_qbcx typ step=0.25p qco_x=0: cbc_op_ff = 118.569
npn_qbcx typ step=0.25p qco_x=0: ic_tran_ua = 1797.09
npn_qbcx typ step=0.25p qco_x=0: ib_tran_ua = 14.4485
npn_qbcx typ step=0.25p qco_x=0: ic_shift_ua = -8.06449e-09
npn_qbcx typ step=0.25p qco_x=0: ib_shift_ua = 2.98373e-10
npn_qbcx typ step=0.0625p qco_x=0: ic_op_ua = 1797.09
npn_qbcx typ step=0.0625p qco_x=0: ib_op_ua = 14.4485
npn_qbcx typ step=0.0625p qco_x=0: cbcx_op_af = 0
npn_qbcx typ step=0.0625p qco_x=0: cbc_op_ff = 118.569
npn_qbcx typ step=0.0625p qco_x=0: ic_tran_ua = 1797.09
npn_qbcx typ step=0.0625p qco_x=0: ib_tran_ua = 14.4485
npn_qbcx typ step=0.0625p qco_x=0: ic_shift_ua = -8.1659e-09
npn_qbcx typ step=0.0625p qco_x=0: ib_shift_ua = -5.55112e-11
npn_qbcx typ step=4p qco_x=2: ic_op_ua = 1797.09
npn_qbcx typ step=4p qco_x=2: ib_op_ua = 14.4485
npn_qbcx typ step=4p qco_x=2: cbcx_op_af = 73.2838
npn_qbcx typ step=4p qco_x=2: cbc_op_ff = 118.751
npn_qbcx typ step=4p qco_x=2: ic_tran_ua = 1761.37
npn_qbcx typ step=4p qco_x=2: ib_tran_ua = 42.2795
npn_qbcx typ step=4p qco_x=2: ic_shift_ua = -35.7245
npn_qbcx typ step=4p qco_x=2: ib_shift_ua = 27.831
npn_qbcx typ step=1p qco_x=2: ic_op_ua = 1797.09
npn_qbcx typ step=1p qco_x=2: ib_op_ua = 14.4485
npn_qbcx typ step=1p qco_x=2: cbcx_op_af = 73.2838
npn_qbcx typ step=1p qco_x=2: cbc_op_ff = 118.751
npn_qbcx typ step=1p qco_x=2: ic_tran_ua = 1706.57
npn_qbcx typ step=1p qco_x=2: ib_tran_ua = 91.7615
npn_qbcx typ step=1p qco_x=2: ic_shift_ua = -90.5166
npn_qbcx typ step=1p qco_x=2: ib_shift_ua = 77.313
npn_qbcx typ step=0.25p qco_x=2: ic_op_ua = 1797.09
npn_qbcx typ step=0.25p qco_x=2: ib_op_ua = 14.4485
npn_qbcx typ step=0.25p qco_x=2: cbcx_op_af = 73.2838
npn_qbcx typ step=0.25p qco_x=2: cbc_op_ff = 118.751
npn_qbcx typ step=0.25p qco_x=2: ic_tran_ua = 1522.79
npn_qbcx typ step=0.25p qco_x=2: ib_tran_ua = 229.414
npn_qbcx typ step=0.25p qco_x=2: ic_shift_ua = -274.306
npn_qbcx typ step=0.25p qco_x=2: ib_shift_ua = 214.966
npn_qbcx typ step=0.0625p qco_x=2: ic_op_ua = 1797.09
npn_qbcx typ step=0.0625p qco_x=2: ib_op_ua = 14.4485
npn_qbcx typ step=0.0625p qco_x=2: cbcx_op_af = 73.2838
npn_qbcx typ step=0.0625p qco_x=2: cbc_op_ff = 118.751
npn_qbcx typ step=0.0625p qco_x=2: ic_tran_ua = 1258.22
npn_qbcx typ step=0.0625p qco_x=2: ib_tran_ua = 415.7
npn_qbcx typ step=0.0625p qco_x=2: ic_shift_ua = -538.869
npn_qbcx typ step=0.0625p qco_x=2: ib_shift_ua = 401.251
```
