* side_by_side: jc_bibuf_x4, the kit's sg13g2_buf_16 and a thick-oxide CMOS buffer, each into cload
* Each buffer has an input source and a supply of its own, the same waveforms,
* so that its input charge and its energy are read apart.  The CMOS buffer
* (cmos) is a schematic of ncol gate columns of wpcol PMOS over wncol NMOS,
* ncol1 of them in the first stage: the columns jc_bibuf_x4's 62 sites hold
* at run u3-study-g's density (24 in 54 sites, 1.08 um a column), split for
* the least delay into 1 pF at typ, the greater of rise and fall, from this
* deck's own input (doc/study.md).
.param vsup = {vdd}
.param cload = 0.1p
.param slew = 100p
.param tedge = {slew / 0.6}
.param thalf = 100n
.param tcin = 2n
.csparam tr0 = 1n
.csparam tr1 = {1n + tedge + tcin}
.csparam tf0 = {1n + tedge + thalf}
.csparam tf1 = {1n + 2 * tedge + thalf + tcin}
.param ncol = 27
.param ncol1 = 12
.param wpcol = 5.5u
.param wncol = 2.4u
.param wp1 = {ncol1 * wpcol}
.param wn1 = {ncol1 * wncol}
.param wp2 = {(ncol - ncol1) * wpcol}
.param wn2 = {(ncol - ncol1) * wncol}
.param lhvn = 0.45u
.param lhvp = 0.4u
Vabi a_bi 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
Vakit a_kit 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
Vacm a_cm 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
Vbi vbi 0 {vsup}
Vkit vkit 0 {vsup}
Vcm vcm 0 {vsup}
Xbi a_bi x_bi vbi 0 jc_bibuf_x4
Xkit x_kit a_kit vkit 0 sg13g2_buf_16
XP1 m a_cm vcm vcm sg13_hv_pmos w={wp1} l={lhvp}
XN1 m a_cm 0 0 sg13_hv_nmos w={wn1} l={lhvn}
XP2 x_cm m vcm vcm sg13_hv_pmos w={wp2} l={lhvp}
XN2 x_cm m 0 0 sg13_hv_nmos w={wn2} l={lhvn}
Cbi x_bi 0 {cload}
Ckit x_kit 0 {cload}
Ccm x_cm 0 {cload}
.control
set num_threads=1
* A rises at 1 ns and falls at 101 ns; energy over the whole period, per edge its half;
* input capacitance: the charge of A's source over its edge and tcin more, over VDD
tran 5p 201n
let vh = v(vbi)[0] / 2
let v2 = v(vbi)[0] * 0.2
let v8 = v(vbi)[0] * 0.8
let vs = v(vbi)[0]
meas tran tpr trig v(a_bi) val=vh rise=1 targ v(x_bi) val=vh rise=1
meas tran tpf trig v(a_bi) val=vh fall=1 targ v(x_bi) val=vh fall=1
meas tran sr trig v(x_bi) val=v2 rise=1 targ v(x_bi) val=v8 rise=1
meas tran sf trig v(x_bi) val=v8 fall=1 targ v(x_bi) val=v2 fall=1
meas tran q integ i(vbi) from=0.5n to=200.5n
meas tran qar integ i(vabi) from=$&tr0 to=$&tr1
meas tran qaf integ i(vabi) from=$&tf0 to=$&tf1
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
let cr_ff = abs(qar) / vs * 1e15
let cf_ff = abs(qaf) / vs * 1e15
echo "bi_cin_rise_ff = $&cr_ff"
echo "bi_cin_fall_ff = $&cf_ff"
meas tran tpr trig v(a_kit) val=vh rise=1 targ v(x_kit) val=vh rise=1
meas tran tpf trig v(a_kit) val=vh fall=1 targ v(x_kit) val=vh fall=1
meas tran sr trig v(x_kit) val=v2 rise=1 targ v(x_kit) val=v8 rise=1
meas tran sf trig v(x_kit) val=v8 fall=1 targ v(x_kit) val=v2 fall=1
meas tran q integ i(vkit) from=0.5n to=200.5n
meas tran qar integ i(vakit) from=$&tr0 to=$&tr1
meas tran qaf integ i(vakit) from=$&tf0 to=$&tf1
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
let cr_ff = abs(qar) / vs * 1e15
let cf_ff = abs(qaf) / vs * 1e15
echo "kit_cin_rise_ff = $&cr_ff"
echo "kit_cin_fall_ff = $&cf_ff"
meas tran tpr trig v(a_cm) val=vh rise=1 targ v(x_cm) val=vh rise=1
meas tran tpf trig v(a_cm) val=vh fall=1 targ v(x_cm) val=vh fall=1
meas tran sr trig v(x_cm) val=v2 rise=1 targ v(x_cm) val=v8 rise=1
meas tran sf trig v(x_cm) val=v8 fall=1 targ v(x_cm) val=v2 fall=1
meas tran q integ i(vcm) from=0.5n to=200.5n
meas tran qar integ i(vacm) from=$&tr0 to=$&tr1
meas tran qaf integ i(vacm) from=$&tf0 to=$&tf1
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
let cr_ff = abs(qar) / vs * 1e15
let cf_ff = abs(qaf) / vs * 1e15
echo "cm_cin_rise_ff = $&cr_ff"
echo "cm_cin_fall_ff = $&cf_ff"
.endc
.end
