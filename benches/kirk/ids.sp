* ids: drain current of the BCD-5 port's pre-driver PMOS MM1 and the capacitance of Q1's base node b1
* pu_drawn (benches/pullup/drawn.sp), the schematic, with A = VDD (an low, MM1 on,
* MM2 off) and X held at 0 V; a source on the internal node b1 holds it at vb1
* and sinks MM1's current, less Q1's base current and MM5's (MM5 runs from b1
* to X, its gate at VSS).  i_mm1_ma is the drain current of XMM1 itself: on a
* circuit without XMM1 and XQ1 the deck prints neither, and the source on b1
* alone would sink nothing.
* c_1_ff: AC on the same source, the imaginary part of its current over 2 pi f.
* fmeas lies above the pole of Q1's self-heating (selft is on in the port; rth
* cth is about 5 ns), which adds some 2 fF at 10 MHz, and below that of node an,
* held through the input inverter's NMOS, which takes about 2 fF off by 3 GHz
* (typ, run u5b-kirk-a).
.param vsup = {vdd}
.param vb1 = 0.8
.param fmeas = 500meg
.csparam fmeas = {fmeas}
Vdd vdd 0 {vsup}
Va a 0 {vsup}
Vx x 0 0
Vb1 xdut.b1 0 dc {vb1} ac 1
Xdut a x vdd 0 pu_drawn
.control
set num_threads=1
op
let i_ds_ma = i(vb1) * 1e3
let i_mm1_ma = @n.xdut.xmm1.nsg13_hv_pmos[ids] * 1e3
let ib_q1_ua = @q.xdut.xq1.qnpn13g2[ib] * 1e6
echo "i_ds_ma = $&i_ds_ma"
echo "i_mm1_ma = $&i_mm1_ma"
echo "ib_q1_ua = $&ib_q1_ua"
ac lin 1 $&fmeas $&fmeas
let c1 = -imag(i(vb1)) / (2 * pi * fmeas)
let c_1_ff = real(c1) * 1e15
echo "c_1_ff = $&c_1_ff"
.endc
.end
