* inv_temp: jc_inv_x2 50 % delays into a fixed load (second review, case 3)
* inv_fall_ps is the input-rise to output-fall delay: the master latch's GATE
* inverter closing the master when CLK rises.
.param vsup = {vdd}
.param cload = 50f
.param slew = 100p
.param tr = {slew / 0.6}
.param t1 = 1n
.param t2 = 6n
Vdd vdd 0 {vsup}
Va a 0 pwl(0 0 {t1} 0 {t1 + tr} {vsup} {t2} {vsup} {t2 + tr} 0)
Xinv a y vdd 0 jc_inv_x2
Cl y 0 {cload}
.control
* 5 ns after each edge settles the slowest corner's edge into 50 fF
tran 1p 11n
let vh = v(vdd)[0] / 2
meas tran tpdf trig v(a) val=vh rise=1 targ v(y) val=vh fall=1
meas tran tpdr trig v(a) val=vh fall=1 targ v(y) val=vh rise=1
let tf_ps = tpdf * 1e12
let tr_ps = tpdr * 1e12
echo "inv_fall_ps = $&tf_ps"
echo "inv_rise_ps = $&tr_ps"
.endc
.end
