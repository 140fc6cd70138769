* bcd5_feed: bcd5_cell.sp with Q2's base fed from VDD through M6, gated by g = NAND(in, out)
* M6 conducts only while the port's input is high and the output still above the
* NAND's threshold, so it feeds Q2 past the point where bcd5_cell.sp's M6 (from
* the output, gated by b1) turns off, and it leaves no DC path in either state.
.param vsup = {vdd}
.param cload = 200f
.param wp1 = 8u
.param wn2 = 4u
.param wn3 = 1u
.param wn4 = 0.3u
.param l4 = 2u
.param wp5 = 0.5u
.param wp6 = 4u
.param wp7 = 4u
.param wn8 = 2u
.param lhvn = 0.45u
.param lhvp = 0.4u
.param slew = 50p
.param tedge = {slew / 0.6}
.param wpi = 4u
.param wpg = 1u
.param wng = 2u
.param wni = 2u
.param thalf = 20n
Vdd vdd 0 {vsup}
Va a 0 dc {vsup} pulse({vsup} 0 1n {tedge} {tedge} {thalf} {2 * thalf})
XI1 in a vdd vdd sg13_hv_pmos w={wpi} l={lhvp}
XI0 in a 0 0 sg13_hv_nmos w={wni} l={lhvn}
XM1 b1 in vdd vdd sg13_hv_pmos w={wp1} l={lhvp}
XM2 b1 in 0 0 sg13_hv_nmos w={wn2} l={lhvn}
XM3 out in b2 0 sg13_hv_nmos w={wn3} l={lhvn}
XM4 b2 vdd 0 0 sg13_hv_nmos w={wn4} l={l4}
XM5 out 0 b1 vdd sg13_hv_pmos w={wp5} l={lhvp}
XM6 b2 g vdd vdd sg13_hv_pmos w={wp6} l={lhvp}
* g = NAND(in, out): low only while the input is high and the output still high
XG1 g in vdd vdd sg13_hv_pmos w={wpg} l={lhvp}
XG2 g out vdd vdd sg13_hv_pmos w={wpg} l={lhvp}
XG3 g in ng 0 sg13_hv_nmos w={wng} l={lhvn}
XG4 ng out 0 0 sg13_hv_nmos w={wng} l={lhvn}
XM7 out in vdd vdd sg13_hv_pmos w={wp7} l={lhvp}
XM8 out in 0 0 sg13_hv_nmos w={wn8} l={lhvn}
XQ1 vdd b1 out 0 npn13G2
XQ2 out b2 0 0 npn13G2
Cl out 0 {cload}
.control
* A falls at 1 ns and rises at 21 ns; levels read 10 ps before the next edge
tran 2p 41.1n
let vh = v(vdd)[0] / 2
meas tran tpf trig v(a) val=vh fall=1 targ v(out) val=vh fall=1
meas tran tpr trig v(a) val=vh rise=1 targ v(out) val=vh rise=1
meas tran vlo find v(out) at=20.99n
meas tran vhi find v(out) at=40.99n
meas tran vb2 max v(b2) from=1n to=21n
let v2 = v(vdd)[0] * 0.2
let v8 = v(vdd)[0] * 0.8
meas tran sf trig v(out) val=v8 fall=1 targ v(out) val=v2 fall=1
meas tran sr trig v(out) val=v2 rise=1 targ v(out) val=v8 rise=1
let tpd_fall_ps = tpf * 1e12
let tpd_rise_ps = tpr * 1e12
let vol_v = vlo
let voh_v = vhi
let vb2_max_v = vb2
let slew_fall_ps = sf * 1e12
let slew_rise_ps = sr * 1e12
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "vol_v = $&vol_v"
echo "voh_v = $&voh_v"
echo "vb2_max_v = $&vb2_max_v"
echo "slew_fall_ps = $&slew_fall_ps"
echo "slew_rise_ps = $&slew_rise_ps"
* static supply current in each state (design review R2): A high, then low
op
let idd_high_na = -i(vdd) * 1e9
echo "idd_high_na = $&idd_high_na"
alter va dc = 0
op
let idd_low_na = -i(vdd) * 1e9
echo "idd_low_na = $&idd_low_na"
.endc
.end
