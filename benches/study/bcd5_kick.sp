* bcd5_kick: the unloaded port's excursions past the rails at the fastest input edge
* The port of bcd5_feed.sp with the output's shunts (M3, M7, M8) on their own
* input inverter (an2); with wpi2 and wni2 as large as the first inverter's
* (4 and 2 um) this is bcd5_feed.sp's circuit.  Q1's Vce is VDD - V(out) at
* its lowest, Q2's V(out) at its highest.
.param vsup = {vdd}
.param cload = 0.1f
.param wpi = 4u
.param wni = 2u
.param wpi2 = 0.5u
.param wni2 = 0.3u
.param wp1 = 8u
.param wn2 = 4u
.param wn3 = 1u
.param wn4 = 0.3u
.param l4 = 2u
.param wp5 = 0.5u
.param wp6 = 4u
.param wp7 = 4u
.param wn8 = 2u
.param wpg = 1u
.param wng = 2u
.param lhvn = 0.45u
.param lhvp = 0.4u
.param slew = 18.6p
.param tedge = {slew / 0.6}
.param thalf = 10n
Vdd vdd 0 {vsup}
Va a 0 dc 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
XI1 an a vdd vdd sg13_hv_pmos w={wpi} l={lhvp}
XI0 an a 0 0 sg13_hv_nmos w={wni} l={lhvn}
XI3 an2 a vdd vdd sg13_hv_pmos w={wpi2} l={lhvp}
XI2 an2 a 0 0 sg13_hv_nmos w={wni2} l={lhvn}
XM1 b1 an vdd vdd sg13_hv_pmos w={wp1} l={lhvp}
XM2 b1 an 0 0 sg13_hv_nmos w={wn2} l={lhvn}
XM3 out an2 b2 0 sg13_hv_nmos w={wn3} l={lhvn}
XM4 b2 vdd 0 0 sg13_hv_nmos w={wn4} l={l4}
XM5 out 0 b1 vdd sg13_hv_pmos w={wp5} l={lhvp}
XM6 b2 g vdd vdd sg13_hv_pmos w={wp6} l={lhvp}
XG1 g an vdd vdd sg13_hv_pmos w={wpg} l={lhvp}
XG2 g out vdd vdd sg13_hv_pmos w={wpg} l={lhvp}
XG3 g an ng 0 sg13_hv_nmos w={wng} l={lhvn}
XG4 ng out 0 0 sg13_hv_nmos w={wng} l={lhvn}
XM7 out an2 vdd vdd sg13_hv_pmos w={wp7} l={lhvp}
XM8 out an2 0 0 sg13_hv_nmos w={wn8} l={lhvn}
XQ1 vdd b1 out 0 npn13G2
XQ2 out b2 0 0 npn13G2
Cl out 0 {cload}
.control
set num_threads=1
* A rises at 1 ns and falls at 11 ns; the excursions are read from 0.5 ns on
tran 2p 21n
meas tran vmin min v(out) from=0.5n
meas tran vmax max v(out) from=0.5n
let vh = 0.5 * v(vdd)[0]
meas tran tpr trig v(a) val=vh rise=1 targ v(out) val=vh rise=1
meas tran tpf trig v(a) val=vh fall=1 targ v(out) val=vh fall=1
let q1_vce_v = v(vdd)[0] - vmin
let q2_vce_v = vmax
let tpd_rise_ps = tpr * 1e12
let tpd_fall_ps = tpf * 1e12
echo "q1_vce_v = $&q1_vce_v"
echo "q2_vce_v = $&q2_vce_v"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
.endc
.end
