* c1_ramp: C_1 of ids.sp by a charge ramp instead of AC
* The source on b1 of pu_drawn, the BCD-5 port's schematic (A = VDD, X at 0 V),
* ramps from vb1 - dv to vb1 + dv and back at rate (V/s); it sinks the static
* current less C dv/dt on the way up and plus it on the way down, so at vb1
* C = (i_down - i_up) / (2 rate).
* rate: 0.1 V/ns, a 0.5 ns leg, the time scale of ids.sp's 500 MHz; at 1 V/ns
* node an lags and the figure falls to 11.5 fF (typ, run u5b-kirk-a).
.param vsup = {vdd}
.param vb1 = 0.8
.param dv = 25m
.param rate = 1e8
.param tleg = {2 * dv / rate}
.param thold = 1n
.csparam vb1 = {vb1}
.csparam rate = {rate}
.csparam tstop = {2 * thold + 2 * tleg}
Vdd vdd 0 {vsup}
Va a 0 {vsup}
Vx x 0 0
Vb1 xdut.b1 0 pwl(0 {vb1 - dv} {thold} {vb1 - dv} {thold + tleg} {vb1 + dv} {thold + 2 * tleg} {vb1 - dv})
Xdut a x vdd 0 pu_drawn
.control
set num_threads=1
tran 1p $&tstop
meas tran iup find i(vb1) when v(xdut.b1)=$&vb1 rise=1
meas tran idn find i(vb1) when v(xdut.b1)=$&vb1 fall=1
let c_1_ff = (idn - iup) / (2 * rate) * 1e15
echo "c_1_ff = $&c_1_ff"
.endc
.end
