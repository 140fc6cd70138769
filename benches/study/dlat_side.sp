* dlat_side: jc_dlat_x1 beside the kit's sg13g2_dlhq_1, each into cload from its own supply
* Delays at 50 %: D to Q with GATE held high, GATE to Q with D set while GATE is
* low.  Setup and hold of D against GATE falling, each by bisection to 1 ps: a
* setup passes if Q keeps the new D after GATE falls and D to Q stays within
* 5 % of its relaxed value; a hold passes if Q never leaves 10 % of its level
* after D changes.  Energy: both supplies over the delay run's whole pattern.
.param vsup = {vdd}
.param cload = 20f
.param slew = 100p
.param tr = {slew / 0.6}
.param tg = 20n
.param ds = 10n
.param dh = 10n
Vbi vbi 0 {vsup}
Vkit vkit 0 {vsup}
* GATE high, falls at tg, rises at tg + 20 ns; D rises at tg - ds, falls at tg + dh
Vg gate 0 pwl(0 {vsup} {tg} {vsup} {tg + tr} 0 {tg + 20n} 0 {tg + 20n + tr} {vsup})
Vd d 0 pwl(0 0 {tg - ds} 0 {tg - ds + tr} {vsup} {tg + dh} {vsup} {tg + dh + tr} 0)
Xbi d gate q_bi vbi 0 jc_dlat_x1
Xkit q_kit d gate vkit 0 sg13g2_dlhq_1
Cbi q_bi 0 {cload}
Ckit q_kit 0 {cload}
.control
set num_threads=1
* relaxed: D rises 10 ns before GATE falls and falls 10 ns after it
tran 2p 60n
let vsup0 = v(vbi)[0]
let vhalf = vsup0 / 2
set vs = "$&vsup0"
set vh = "$&vhalf"
meas tran bi_dq trig v(d) val=$vh rise=1 targ v(q_bi) val=$vh rise=1
meas tran kit_dq trig v(d) val=$vh rise=1 targ v(q_kit) val=$vh rise=1
meas tran bi_gq trig v(gate) val=$vh rise=1 targ v(q_bi) val=$vh fall=1
meas tran kit_gq trig v(gate) val=$vh rise=1 targ v(q_kit) val=$vh fall=1
meas tran qb integ i(vbi) from=0 to=60n
meas tran qk integ i(vkit) from=0 to=60n
let bi_d_q_ps = bi_dq * 1e12
let kit_d_q_ps = kit_dq * 1e12
let bi_gate_q_ps = bi_gq * 1e12
let kit_gate_q_ps = kit_gq * 1e12
let bi_energy_pj = -qb * vsup0 * 1e12
let kit_energy_pj = -qk * vsup0 * 1e12
echo "bi_d_q_ps = $&bi_d_q_ps"
echo "kit_d_q_ps = $&kit_d_q_ps"
echo "bi_gate_q_ps = $&bi_gate_q_ps"
echo "kit_gate_q_ps = $&kit_gate_q_ps"
echo "bi_energy_pj = $&bi_energy_pj"
echo "kit_energy_pj = $&kit_energy_pj"
set bi_ref = "$&bi_dq"
set kit_ref = "$&kit_dq"
destroy all
* 13 halvings take the 5 ns and 6 ns brackets within 1 ps
set nbis = 13
* setup of D rising for bi: passes at hi, fails at lo
set lo = -1e-9
set hi = 4e-9
repeat $nbis
  let mid = ($lo + $hi) / 2
  alterparam ds = $&mid
  alterparam dh = 10n
  reset
  tran 5p 40n
  meas tran dq trig v(d) val=$vh rise=1 targ v(q_bi) val=$vh rise=1
  meas tran qend find v(q_bi) at=39n
  let ok = (qend gt 0.9 * $vs) * (dq lt 1.05 * $bi_ref)
  if ok
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let setup_ps = $hi * 1e12
echo "bi_setup_ps = $&setup_ps"
* setup of D rising for kit: passes at hi, fails at lo
set lo = -1e-9
set hi = 4e-9
repeat $nbis
  let mid = ($lo + $hi) / 2
  alterparam ds = $&mid
  alterparam dh = 10n
  reset
  tran 5p 40n
  meas tran dq trig v(d) val=$vh rise=1 targ v(q_kit) val=$vh rise=1
  meas tran qend find v(q_kit) at=39n
  let ok = (qend gt 0.9 * $vs) * (dq lt 1.05 * $kit_ref)
  if ok
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let setup_ps = $hi * 1e12
echo "kit_setup_ps = $&setup_ps"
* hold of D falling for bi: passes at hi, fails at lo
set lo = -3e-9
set hi = 3e-9
repeat $nbis
  let mid = ($lo + $hi) / 2
  alterparam ds = 10n
  alterparam dh = $&mid
  reset
  tran 5p 40n
  meas tran qmin min v(q_bi) from=20n to=39n
  if qmin gt 0.9 * $vs
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let hold_ps = $hi * 1e12
echo "bi_hold_ps = $&hold_ps"
* hold of D falling for kit: passes at hi, fails at lo
set lo = -3e-9
set hi = 3e-9
repeat $nbis
  let mid = ($lo + $hi) / 2
  alterparam ds = 10n
  alterparam dh = $&mid
  reset
  tran 5p 40n
  meas tran qmin min v(q_kit) from=20n to=39n
  if qmin gt 0.9 * $vs
    set hi = "$&mid"
  else
    set lo = "$&mid"
  end
  destroy all
end
let hold_ps = $hi * 1e12
echo "kit_hold_ps = $&hold_ps"
.endc
.end
