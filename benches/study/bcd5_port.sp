* bcd5_port: the BCD-5 port at the locked supply (New BiCMOS Driver Circuit, section 2.2.2, Fig. 2.2)
* Roles kept: M1/M2 input inverter onto Q1's base b1, Q1 pull-up, Q2 pull-down,
* M4 and M5 the full-swing shunts, M3 from the output into Q2's base.  Added:
* M6, a PMOS from the output into Q2's base gated by b1, which stops by itself
* as the output falls; M7 and M8, MOS paths that finish the swing.
.param vsup = {vdd}
.param cload = 200f
.param wp1 = 8u
.param wn2 = 4u
.param wn3 = 1u
.param wn4 = 0.3u
.param l4 = 2u
.param wp5 = 0.5u
.param wp6 = 8u
.param wp7 = 4u
.param wn8 = 2u
.param lhvn = 0.45u
.param lhvp = 0.4u
.param tedge = 50p
.param thalf = 10n
Vdd vdd 0 {vsup}
Vin in 0 dc 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
XM1 b1 in vdd vdd sg13_hv_pmos w={wp1} l={lhvp}
XM2 b1 in 0 0 sg13_hv_nmos w={wn2} l={lhvn}
XM3 out in b2 0 sg13_hv_nmos w={wn3} l={lhvn}
XM4 b2 vdd 0 0 sg13_hv_nmos w={wn4} l={l4}
XM5 out 0 b1 vdd sg13_hv_pmos w={wp5} l={lhvp}
XM6 b2 b1 out vdd sg13_hv_pmos w={wp6} l={lhvp}
XM7 out in vdd vdd sg13_hv_pmos w={wp7} l={lhvp}
XM8 out in 0 0 sg13_hv_nmos w={wn8} l={lhvn}
XQ1 vdd b1 out 0 npn13G2
XQ2 out b2 0 0 npn13G2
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
* static supply current in each state (design review R2): input low, then high
op
let idd_high_na = -i(vdd) * 1e9
echo "idd_high_na = $&idd_high_na"
let vs = v(vdd)
alter vin dc = $&vs
op
let idd_low_na = -i(vdd) * 1e9
echo "idd_low_na = $&idd_low_na"
.endc
.end
