* rc: collector resistance of one npn13G2 (Nx=1) from the saturation slope
* XQS: a forced base current ib_sat, the collector current swept by a source;
* r_c_ohm = dVCE/dIC at ic_sat less the emitter resistance; it keeps the
* junctions' d(VBE - VBC)/dIC, under 1 ohm here.  XQR: the emitter
* resistance, from a second device in forward operation at VCB = 0 (base and
* collector at 0 V, emitter current ie_re drawn by a source): the terminal VBE
* less VBIC's internal vbe, over I_E.  The base resistance's share of that drop,
* I_B (R_BX + R_BI), is below 0.5 % at beta 800 and is left in.
.param ib_sat = 1m
.param ic_sat = 1m
.param ic_stop = 2m
.param ic_step = 10u
.param ie_re = 1m
.csparam ic_sat = {ic_sat}
.csparam ic_stop = {ic_stop}
.csparam ic_step = {ic_step}
.csparam ie_re = {ie_re}
Ib 0 b {ib_sat}
Ic 0 c 0
* isothermal (selft=0), as a pulsed measurement would be
XQS c b 0 0 npn13G2 Nx=1 selft=0
Ier er 0 {ie_re}
XQR 0 0 er 0 npn13G2 Nx=1 selft=0
.control
set num_threads=1
save v(c) v(er) @q.xqr.qnpn13g2[vbe]
dc ic 0 $&ic_stop $&ic_step
let rsat = deriv(v(c))
meas dc rs find rsat at=$&ic_sat
let r_e_ohm = (-v(er)[0] - @q.xqr.qnpn13g2[vbe][0]) / ie_re
let r_sat_ohm = rs
let r_c_ohm = rs - r_e_ohm
echo "r_c_ohm = $&r_c_ohm"
echo "r_e_ohm = $&r_e_ohm"
echo "r_sat_ohm = $&r_sat_ohm"
.endc
.end
