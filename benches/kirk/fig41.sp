* fig41: the circuit of the model (New BiCMOS Driver Circuit with Improved Analytical Delay Model, figure 4.1) on npn13G2
* Q1 as in the BCD-5 port (collector at VDD, self-heating on), its base fed from
* t1 by a constant current ids with no limit on its voltage, its emitter into
* the load.  As in the thesis's section 4.3 the turn-on time is left out: the
* delay runs from V_BE reaching vbe_on to V(X) reaching half of vs, the swing
* the cell delivers into the same load.  The 1 Gohm resistors only set the
* starting levels to 0 V.
.param cl = 1p
.param ids = 0.1m
.param vs = 0.4
.param vbe_on = 0.8
.param t1 = 10p
.param tstop = 4n
.csparam t1 = {t1}
.csparam tstop = {tstop}
.csparam tmax = {tstop / 2000}
.csparam vs = {vs}
.csparam vbe_on = {vbe_on}
Vdd vdd 0 {vdd}
Ib vdd b pwl(0 0 {t1} 0 {t1 + 1p} {ids})
Rb b 0 1g
XQ1 vdd b x 0 npn13G2 Nx=1
Cl x 0 {cl}
Rx x 0 1g
.control
set num_threads=1
save b x @q.xq1.qnpn13g2[ic]
tran 1p $&tstop 0 $&tmax
let vbe = v(b) - v(x)
let icq1 = @q.xq1.qnpn13g2[ic]
let vhalf = 0.5 * vs
meas tran t_on when vbe=$&vbe_on rise=1
meas tran t_half when v(x)=$&vhalf rise=1
meas tran vb_half find v(b) when v(x)=$&vhalf rise=1
let vb_half_v = vb_half
meas tran ic_peak max icq1
let tpd_body_ps = (t_half - t_on) * 1e12
let t_on_ps = (t_on - t1) * 1e12
let ic_peak_ma = ic_peak * 1e3
echo "tpd_body_ps = $&tpd_body_ps"
echo "t_on_ps = $&t_on_ps"
echo "ic_peak_ma = $&ic_peak_ma"
echo "vb_half_v = $&vb_half_v"
.endc
.end
