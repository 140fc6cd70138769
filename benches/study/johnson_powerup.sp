* johnson_powerup: jc_johnson as `make block` maps it (jetclock/powerup.py
* writes its subcircuit from Yosys's netlist), on the extracted cells, started
* by VDD rising from 0 V over {ramp} with no initial condition.  The clock
* comes from an ideal edge through two jc_inv_x2, as flow/jc_johnson.sdc's
* driving cell, and rises first {start} after the ramp ends.  Each q is read
* {ahead} before each of the source's rising 50 % crossings; clk_rise is the
* block's clk at its first rising 50 % crossing.
.param vsup = {vdd}
.param ramp = 100n
.param start = 60n
.param period = 20n
* a table slew, 20 % to 80 %
.param slew = 96.6p
.param ahead = 100p
.param samples = 10
* flow/jc_johnson.sdc's set_load
.param cq = 10f
* the samples read the same with 12.5p at a 100n ramp, 50p at 2u (run i26-powerup-a)
.param tmax = 100p
.param rc = {slew / 0.6}
.param tfirst = {ramp + start}
.csparam tfirst = {tfirst}
.csparam period = {period}
.csparam ahead = {ahead}
.csparam samples = {samples}
.csparam tmax = {tmax}
.csparam tstop = {tfirst + (samples - 1) * period + ahead}
Vdd vdd 0 pwl(0 0 {ramp} {vsup})
Vck ck0 0 pulse(0 {vsup} {tfirst - rc / 2} {rc} {rc} {period / 2 - rc} {period})
Xdrv1 ck0 ck1 vdd 0 jc_inv_x2
Xdrv2 ck1 clk vdd 0 jc_inv_x2
Xblock clk q0 q1 q2 q3 vdd 0 jc_johnson
Cq0 q0 0 {cq}
Cq1 q1 0 {cq}
Cq2 q2 0 {cq}
Cq3 q3 0 {cq}
.control
set num_threads=1
tran $&tmax $&tstop 0 $&tmax
let vh = v(vdd)[length(v(vdd)) - 1] / 2
let tc = -1
let tfrom = tfirst - period / 2
meas tran tc when v(clk)=vh rise=1 from=$&tfrom
echo "clk_rise = $&tc"
let k = 0
while k < samples
  let ts = tfirst + k * period - ahead
  echo "t_$&k = $&ts"
  * a failed read leaves -1 V, which no rail band holds
  let v0 = -1
  let v1 = -1
  let v2 = -1
  let v3 = -1
  meas tran v0 find v(q0) at=$&ts
  meas tran v1 find v(q1) at=$&ts
  meas tran v2 find v(q2) at=$&ts
  meas tran v3 find v(q3) at=$&ts
  echo "q0_$&k = $&v0"
  echo "q1_$&k = $&v1"
  echo "q2_$&k = $&v2"
  echo "q3_$&k = $&v3"
  let k = k + 1
end
.endc
.end
