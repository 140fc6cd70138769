* bibuf_temp: jc_bibuf_x4 50 % delays and levels into a fixed load (design review R7)
* bibuf_rise_ps is the input-rise to output-rise delay; the levels are read at
* the end of each 10 ns half period, as a share of VDD.
.param vsup = {vdd}
.param cload = 50f
.param slew = 100p
.param tr = {slew / 0.6}
.param t1 = 1n
.param t2 = 11n
Vdd vdd 0 {vsup}
Va a 0 pwl(0 0 {t1} 0 {t1 + tr} {vsup} {t2} {vsup} {t2 + tr} 0)
Xbuf a x vdd 0 jc_bibuf_x4
Cl x 0 {cload}
.control
set num_threads=1
* levels at t2 (11 ns) and at the end of the second half period (21 ns)
tran 2p 21n
let vh = v(vdd)[0] / 2
meas tran tpdr trig v(a) val=vh rise=1 targ v(x) val=vh rise=1
meas tran tpdf trig v(a) val=vh fall=1 targ v(x) val=vh fall=1
meas tran vhi find v(x) at=11n
meas tran vlo find v(x) at=21n
let tr_ps = tpdr * 1e12
let tf_ps = tpdf * 1e12
let voh_frac = vhi / v(vdd)[0]
let vol_frac = vlo / v(vdd)[0]
echo "bibuf_rise_ps = $&tr_ps"
echo "bibuf_fall_ps = $&tf_ps"
echo "voh_frac = $&voh_frac"
echo "vol_frac = $&vol_frac"
.endc
.end
