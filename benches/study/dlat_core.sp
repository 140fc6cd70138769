* dlat_core: jc_dlat_x1's schematic, a latch core before the extracted jc_bibuf_x4
* GATE's inverter makes gb; a transmission gate passes D to m while GATE = 1; a
* small inverter (mf) and a clocked inverter hold m while GATE = 0; jc_bibuf_x4
* drives Q from m.  D rises while GATE = 1 (transparent), falls while GATE = 0
* (held), and Q follows once GATE rises again.
.param vsup = {vdd}
.param cload = 50f
.param slew = 100p
.param tr = {slew / 0.6}
.param wng = 1u
.param wpg = 2u
.param wnt = 1u
.param wpt = 2u
.param wnf = 0.5u
.param wpf = 1u
.param wnk = 0.5u
.param wpk = 1u
.param lhvn = 0.45u
.param lhvp = 0.4u
Vdd vdd 0 {vsup}
Vg gate 0 pwl(0 {vsup} 10n {vsup} {10n + tr} 0 30n 0 {30n + tr} {vsup})
Vd d 0 pwl(0 0 2n 0 {2n + tr} {vsup} 15n {vsup} {15n + tr} 0)
XG0 gb gate 0 0 sg13_hv_nmos w={wng} l={lhvn}
XG1 gb gate vdd vdd sg13_hv_pmos w={wpg} l={lhvp}
XT0 m gate d 0 sg13_hv_nmos w={wnt} l={lhvn}
XT1 m gb d vdd sg13_hv_pmos w={wpt} l={lhvp}
XF0 mf m 0 0 sg13_hv_nmos w={wnf} l={lhvn}
XF1 mf m vdd vdd sg13_hv_pmos w={wpf} l={lhvp}
XK0 k0 mf 0 0 sg13_hv_nmos w={wnk} l={lhvn}
XK1 m gb k0 0 sg13_hv_nmos w={wnk} l={lhvn}
XK2 k1 mf vdd vdd sg13_hv_pmos w={wpk} l={lhvp}
XK3 m gate k1 vdd sg13_hv_pmos w={wpk} l={lhvp}
Xbuf m q vdd 0 jc_bibuf_x4
Cl q 0 {cload}
.control
set num_threads=1
* D rises at 2 ns (GATE high), GATE falls at 10 ns, D falls at 15 ns, GATE rises at 30 ns
tran 2p 45n
let vh = v(vdd)[0] / 2
meas tran tdq trig v(d) val=vh rise=1 targ v(q) val=vh rise=1
meas tran tgq trig v(gate) val=vh rise=1 targ v(q) val=vh fall=1
meas tran qheld find v(q) at=29n
meas tran qlate find v(q) at=44n
let d_q_rise_ps = tdq * 1e12
let gate_q_fall_ps = tgq * 1e12
let q_held_frac = qheld / v(vdd)[0]
let q_after_frac = qlate / v(vdd)[0]
echo "d_q_rise_ps = $&d_q_rise_ps"
echo "gate_q_fall_ps = $&gate_q_fall_ps"
echo "q_held_frac = $&q_held_frac"
echo "q_after_frac = $&q_after_frac"
.endc
.end
