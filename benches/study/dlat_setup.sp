* dlat_setup: jc_dlat_x1's setup of D rising against GATE falling, one trial
* D rises while GATE = 1; GATE falls, its 50 % crossing x after D's (the
* setup).  Q's delay is from D's 50 % crossing to Q's last rising 50 %
* crossing; it is read over the characteriser's window (jetclock/char/latch.py:
* the later of D's 50 % + 1.05 rel and GATE's ramp end, then the tail) and over
* the whole run, which goes on settle past that window.  Inside the cell: m,
* the latch node that drives jc_bibuf_x4's A, and gb, GATE's inverse, which
* closes the transmission gate's PMOS.
.param vsup = {vdd}
.param cload = 1f
.param dslew = 18.6p
.param gslew = 640.8p
* the setup, GATE's 50 % less D's
.param x = 2n
* the relaxed D to Q rise of the Liberty, GATE held at 1, at this D slew and 1 fF
.param rel = 3176.42p
.param pushout = 0.05
.param band = 0.1
.param tail = 1.5n
.param settle = 20n
.param tmax = 1p
.param td50 = 6n
.param rd = {dslew / 0.6}
.param rg = {gslew / 0.6}
.param tg50 = {td50 + x}
.param tchar = {max(td50 + (1 + pushout) * rel, tg50 + rg / 2) + tail}
.csparam x_s = {x}
.csparam rel_s = {rel}
.csparam pushout = {pushout}
.csparam band = {band}
.csparam tmax = {tmax}
.csparam td50 = {td50}
.csparam tgend = {tg50 + rg / 2}
.csparam tchar = {tchar}
.csparam tstop = {tchar + settle}
Vdd vdd 0 {vsup}
Vd d 0 pwl(0 0 {td50 - rd / 2} 0 {td50 + rd / 2} {vsup})
Vg gate 0 pwl(0 {vsup} {tg50 - rg / 2} {vsup} {tg50 + rg / 2} 0)
Xdut d gate q vdd 0 jc_dlat_x1
Cl q 0 {cload}
.control
set num_threads=1
set numdgt=10
tran $&tmax $&tstop 0 $&tmax
let vs = v(vdd)[0]
let vh = vs / 2
let tqc = -1
let tqa = -1
meas tran tqc when v(q)=vh rise=LAST to=$&tchar
meas tran tqa when v(q)=vh rise=LAST
let tcm = tchar - 1e-12
let tam = tstop - 1e-12
meas tran qc find v(q) at=$&tcm
meas tran qa find v(q) at=$&tam
let tg = -1
let tb = -1
let tm = -1
let gm = -1
meas tran tg when v(gate)=vh fall=1
meas tran tb when v(xdut.gb)=vh rise=1
meas tran tm when v(xdut.m)=vh rise=1
meas tran gm find v(gate) when v(xdut.m)=vh rise=1
meas tran mg find v(xdut.m) at=$&tgend
meas tran mc find v(xdut.m) at=$&tcm
meas tran ma find v(xdut.m) at=$&tam
let setup_ps = x_s * 1e12
let relaxed_ps = rel_s * 1e12
let char_delay_ps = (tqc - td50) * 1e12
let char_q_end_v = qc
let delay_ps = (tqa - td50) * 1e12
let q_end_v = qa
let gb_lag_ps = (tb - tg) * 1e12
let m_half_ps = (tm - td50) * 1e12
let gate_at_m_half_v = gm
let m_gate_low_v = mg
let m_char_end_v = mc
let m_end_v = ma
echo "setup_ps = $&setup_ps"
echo "relaxed_ps = $&relaxed_ps"
echo "char_delay_ps = $&char_delay_ps"
echo "char_q_end_v = $&char_q_end_v"
echo "delay_ps = $&delay_ps"
echo "q_end_v = $&q_end_v"
echo "gb_lag_ps = $&gb_lag_ps"
echo "m_half_ps = $&m_half_ps"
echo "gate_at_m_half_v = $&gate_at_m_half_v"
echo "m_gate_low_v = $&m_gate_low_v"
echo "m_char_end_v = $&m_char_end_v"
echo "m_end_v = $&m_end_v"
.endc
.end
