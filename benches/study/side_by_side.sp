* side_by_side: jc_bibuf_x4, the kit's sg13g2_buf_16 and a thick-oxide CMOS buffer, each into cload
* One input drives all three; each has a supply of its own, so that its energy
* is read apart.  The CMOS buffer (cmos) is a schematic sized to what jc_bibuf_x4's
* 54 sites hold in the 26-track row: 24 gate columns of 5.5 um PMOS over 2.4 um
* NMOS, 4 of them in the first stage and 20 in the second.
.param vsup = {vdd}
.param cload = 0.1p
.param slew = 100p
.param tedge = {slew / 0.6}
.param thalf = 100n
.param wp1 = 22u
.param wn1 = 9.6u
.param wp2 = 110u
.param wn2 = 48u
.param lhvn = 0.45u
.param lhvp = 0.4u
Va a 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
Vbi vbi 0 {vsup}
Vkit vkit 0 {vsup}
Vcm vcm 0 {vsup}
Xbi a x_bi vbi 0 jc_bibuf_x4
Xkit x_kit a vkit 0 sg13g2_buf_16
XP1 m a vcm vcm sg13_hv_pmos w={wp1} l={lhvp}
XN1 m a 0 0 sg13_hv_nmos w={wn1} l={lhvn}
XP2 x_cm m vcm vcm sg13_hv_pmos w={wp2} l={lhvp}
XN2 x_cm m 0 0 sg13_hv_nmos w={wn2} l={lhvn}
Cbi x_bi 0 {cload}
Ckit x_kit 0 {cload}
Ccm x_cm 0 {cload}
.control
* A rises at 1 ns and falls at 101 ns; energy over the whole period, per edge its half
tran 5p 201n
let vh = v(vbi)[0] / 2
let v2 = v(vbi)[0] * 0.2
let v8 = v(vbi)[0] * 0.8
let vs = v(vbi)[0]
meas tran tpr trig v(a) val=vh rise=1 targ v(x_bi) val=vh rise=1
meas tran tpf trig v(a) val=vh fall=1 targ v(x_bi) val=vh fall=1
meas tran sr trig v(x_bi) val=v2 rise=1 targ v(x_bi) val=v8 rise=1
meas tran sf trig v(x_bi) val=v8 fall=1 targ v(x_bi) val=v2 fall=1
meas tran q integ i(vbi) from=0.5n to=200.5n
let tpr_ps = tpr * 1e12
let tpf_ps = tpf * 1e12
let sr_ps = sr * 1e12
let sf_ps = sf * 1e12
let e_pj = -q * vs / 2 * 1e12
echo "bi_tpd_rise_ps = $&tpr_ps"
echo "bi_tpd_fall_ps = $&tpf_ps"
echo "bi_slew_rise_ps = $&sr_ps"
echo "bi_slew_fall_ps = $&sf_ps"
echo "bi_energy_per_edge_pj = $&e_pj"
meas tran tpr trig v(a) val=vh rise=1 targ v(x_kit) val=vh rise=1
meas tran tpf trig v(a) val=vh fall=1 targ v(x_kit) val=vh fall=1
meas tran sr trig v(x_kit) val=v2 rise=1 targ v(x_kit) val=v8 rise=1
meas tran sf trig v(x_kit) val=v8 fall=1 targ v(x_kit) val=v2 fall=1
meas tran q integ i(vkit) from=0.5n to=200.5n
let tpr_ps = tpr * 1e12
let tpf_ps = tpf * 1e12
let sr_ps = sr * 1e12
let sf_ps = sf * 1e12
let e_pj = -q * vs / 2 * 1e12
echo "kit_tpd_rise_ps = $&tpr_ps"
echo "kit_tpd_fall_ps = $&tpf_ps"
echo "kit_slew_rise_ps = $&sr_ps"
echo "kit_slew_fall_ps = $&sf_ps"
echo "kit_energy_per_edge_pj = $&e_pj"
meas tran tpr trig v(a) val=vh rise=1 targ v(x_cm) val=vh rise=1
meas tran tpf trig v(a) val=vh fall=1 targ v(x_cm) val=vh fall=1
meas tran sr trig v(x_cm) val=v2 rise=1 targ v(x_cm) val=v8 rise=1
meas tran sf trig v(x_cm) val=v8 fall=1 targ v(x_cm) val=v2 fall=1
meas tran q integ i(vcm) from=0.5n to=200.5n
let tpr_ps = tpr * 1e12
let tpf_ps = tpf * 1e12
let sr_ps = sr * 1e12
let sf_ps = sf * 1e12
let e_pj = -q * vs / 2 * 1e12
echo "cm_tpd_rise_ps = $&tpr_ps"
echo "cm_tpd_fall_ps = $&tpf_ps"
echo "cm_slew_rise_ps = $&sr_ps"
echo "cm_slew_fall_ps = $&sf_ps"
echo "cm_energy_per_edge_pj = $&e_pj"
.endc
.end
