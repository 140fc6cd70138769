* drive: jc_bibuf_x4's 50 % delays into 1 pF, its 20-80 % output slew into 0.5 pF under the rated-load rule, and into four flip-flops' clock pins
* Inputs are straight ramps as the characteriser's (jetclock/char/deck.py): a
* 20-80 % slew s is a 0-to-VDD ramp of s / 0.6.  Each load has its own
* jc_bibuf_x4, whose input rises at tlead and falls thalf later.
* 0.5 pF: the rated-load rule of jetclock/char/cells.py, an input of
* RATED_SLEW_NS (the tables' greatest slew) and the worse of rise and fall;
* its goal takes the slow corner, the rule's.
* Clock load: a flip-flop puts a slave GATE and its master's jc_inv_x2 A on
* the clock net (architecture, section 2a).
.param vsup = {vdd}
* the tables' second slew: a driving gate's edge, near the 100 ps input of section 2a's figures, and on the grid
.param slew_user = 0.0966n
.param slew_rated = 2.5074n
.param tr_user = {slew_user / 0.6}
.param tr_rated = {slew_rated / 0.6}
.param cl_delay = 1p
.param cl_rated = 0.5p
.param c_gate = 7.34f
.param c_inv_a = 8.92f
.param nff = 4
.param c_wire = 10f
.param cl_clk = {nff * (c_gate + c_inv_a) + c_wire}
.param tlead = 1n
* jc_bibuf_x4 settles into 2 pF at slow within 9 ns (its rated half periods)
.param thalf = 20n
.param tstep = 10p
.param tstop = {tlead + 2 * thalf}
.param lo = 0.2
.param hi = 0.8
.csparam vmid = {vsup / 2}
.csparam vlo = {lo * vsup}
.csparam vhi = {hi * vsup}
.csparam tstep = {tstep}
.csparam tstop = {tstop}
Vdd vdd 0 {vsup}
Va_delay a_delay 0 pulse(0 {vsup} {tlead} {tr_user} {tr_user} {thalf - tr_user} {2 * thalf})
Xdelay a_delay x_delay vdd 0 jc_bibuf_x4
C_delay x_delay 0 {cl_delay}
Va_rated a_rated 0 pulse(0 {vsup} {tlead} {tr_rated} {tr_rated} {thalf - tr_rated} {2 * thalf})
Xrated a_rated x_rated vdd 0 jc_bibuf_x4
C_rated x_rated 0 {cl_rated}
Va_clk a_clk 0 pulse(0 {vsup} {tlead} {tr_user} {tr_user} {thalf - tr_user} {2 * thalf})
Xclk a_clk x_clk vdd 0 jc_bibuf_x4
C_clk x_clk 0 {cl_clk}
.save v(a_delay) v(x_delay) v(x_rated) v(x_clk)
.control
set num_threads=1
tran $&tstep $&tstop 0 $&tstep
meas tran tpd_rise_s trig v(a_delay) val=$&vmid rise=1 targ v(x_delay) val=$&vmid rise=1
meas tran tpd_fall_s trig v(a_delay) val=$&vmid fall=1 targ v(x_delay) val=$&vmid fall=1
meas tran slew_05p_rise_s trig v(x_rated) val=$&vlo rise=1 targ v(x_rated) val=$&vhi rise=1
meas tran slew_05p_fall_s trig v(x_rated) val=$&vhi fall=1 targ v(x_rated) val=$&vlo fall=1
meas tran slew_clk4_rise_s trig v(x_clk) val=$&vlo rise=1 targ v(x_clk) val=$&vhi rise=1
meas tran slew_clk4_fall_s trig v(x_clk) val=$&vhi fall=1 targ v(x_clk) val=$&vlo fall=1
let tpd_rise = tpd_rise_s * 1e9
let tpd_fall = tpd_fall_s * 1e9
let slew_05p = slew_05p_rise_s * 1e9
if slew_05p_fall_s * 1e9 > slew_05p
  let slew_05p = slew_05p_fall_s * 1e9
end
let slew_clk4 = slew_clk4_rise_s * 1e12
if slew_clk4_fall_s * 1e12 > slew_clk4
  let slew_clk4 = slew_clk4_fall_s * 1e12
end
echo "tpd_rise_ns = $&tpd_rise"
echo "tpd_fall_ns = $&tpd_fall"
echo "slew_05p_ns = $&slew_05p"
echo "slew_clk4_ps = $&slew_clk4"
.endc
.end
