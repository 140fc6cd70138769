* bcd5_literal: BCD-5 of New BiCMOS Driver Circuit (section 2.2.2, Fig. 2.2) with the kit's devices at VDD
* Device roles as the thesis's netlist (Table 2.1): M1/M2 input inverter onto Q1's
* base b1; M3 from the output to Q2's base b2, gate at the input; M4 (gate VDD)
* and M5 (gate VSS) the shunts; Q1 pull-up, Q2 pull-down.
.param vsup = {vdd}
.param cload = 200f
.param wp1 = 4u
.param wn2 = 2u
.param wn3 = 4u
.param wn4 = 0.5u
.param wp5 = 0.5u
.param lhvn = 0.45u
.param lhvp = 0.4u
.param nx = 4
.param tedge = 50p
.param thalf = 10n
Vdd vdd 0 {vsup}
Vin in 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
XM1 b1 in vdd vdd sg13_hv_pmos w={wp1} l={lhvp}
XM2 b1 in 0 0 sg13_hv_nmos w={wn2} l={lhvn}
XM3 out in b2 0 sg13_hv_nmos w={wn3} l={lhvn}
XM4 b2 vdd 0 0 sg13_hv_nmos w={wn4} l={lhvn}
XM5 out 0 b1 vdd sg13_hv_pmos w={wp5} l={lhvp}
XQ1 vdd b1 out 0 npn13G2 Nx={nx}
XQ2 out b2 0 0 npn13G2 Nx={nx}
Cl out 0 {cload}
.control
* input rises at 1 ns and falls at 11 ns; levels read 10 ps before the next edge
tran 2p 21.1n
let vh = v(vdd)[0] / 2
meas tran tpf trig v(in) val=vh rise=1 targ v(out) val=vh fall=1
meas tran tpr trig v(in) val=vh fall=1 targ v(out) val=vh rise=1
meas tran vlo find v(out) at=10.99n
meas tran vhi find v(out) at=20.99n
meas tran vb2 max v(b2) from=1n to=11n
let tpd_fall_ps = tpf * 1e12
let tpd_rise_ps = tpr * 1e12
let vol_v = vlo
let voh_v = vhi
let vb2_max_v = vb2
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "vol_v = $&vol_v"
echo "voh_v = $&voh_v"
echo "vb2_max_v = $&vb2_max_v"
.endc
.end
