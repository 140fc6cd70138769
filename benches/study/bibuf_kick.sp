* bibuf_kick: the extracted jc_bibuf_x4's unloaded excursions past the rails
* doc/supply.md, section 6, on the redrawn cell: bcd5_kick.sp is the BCD-5
* port's schematic, with Q1 and M7, which the redrawn cell no longer has.
* Q2 has its collector on X and its emitter on VSS, so its Vce is X's highest;
* X's lowest forward-biases Q2's collector-substrate junction and MM8's drain.
.param vsup = {vdd}
.param cload = 0.1f
.param slew = 18.6p
.param tedge = {slew / 0.6}
.param tlead = 1n
.param thalf = 20n
.csparam tstep = 5p
.param tread = 0.5n
.csparam tstop = {tlead + 2 * tedge + 2 * thalf}
.csparam tfrom = {tread}
Vdd vdd 0 {vsup}
Va a 0 pulse(0 {vsup} {tlead} {tedge} {tedge} {thalf} {2 * thalf})
Xbi a x vdd 0 jc_bibuf_x4
Cl x 0 {cload}
.control
set num_threads=1
* A rises at tlead and falls thalf later; the excursions are read from tread on
tran $&tstep $&tstop 0 $&tstep
meas tran vmin min v(x) from=$&tfrom
meas tran vmax max v(x) from=$&tfrom
let vh = 0.5 * v(vdd)[0]
meas tran tpr trig v(a) val=vh rise=1 targ v(x) val=vh rise=1
meas tran tpf trig v(a) val=vh fall=1 targ v(x) val=vh fall=1
let x_highest_v = vmax
let x_lowest_v = vmin
let x_over_vdd_mv = (vmax - v(vdd)[0]) * 1e3
let tpd_rise_ps = tpr * 1e12
let tpd_fall_ps = tpf * 1e12
echo "x_highest_v = $&x_highest_v"
echo "x_lowest_v = $&x_lowest_v"
echo "x_over_vdd_mv = $&x_over_vdd_mv"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
.endc
.end
