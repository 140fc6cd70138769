* rise: the BCD-5 port's rise, 0 to 50 % of the swing its pull-up npn13G2 delivers
* pu_drawn (benches/pullup/drawn.sp): jc_bibuf_x4 as drawn before unit 5b, the
* schematic; the library's jc_bibuf_x4 has no Q1 since.
* t = 0 of the delay is an, Q1's pre-driver gate, falling through VDD/2.  The
* swing V_S is V(X) when Q1's collector current falls back through ion after
* its peak: the end of the first section of the rise (New BiCMOS Driver Circuit
* with Improved Analytical Delay Model, section 2.4.3).
.param cl = 1p
.param tr = 20p
.param t1 = 0.1n
.param tstop = 4n
.param ion = 100u
.csparam tstop = {tstop}
.csparam tmax = {tstop / 2000}
.csparam t1 = {t1}
.csparam ion = {ion}
Vdd vdd 0 {vdd}
Va a 0 pwl(0 0 {t1} 0 {t1 + tr} {vdd})
Xdut a x vdd 0 pu_drawn
Cl x 0 {cl}
.control
set num_threads=1
save vdd a x xdut.an xdut.b1 @q.xdut.xq1.qnpn13g2[ic]
tran 1p $&tstop 0 $&tmax
let vh = 0.5 * v(vdd)[0]
let icq1 = @q.xdut.xq1.qnpn13g2[ic]
meas tran x0 find v(x) at=$&t1
meas tran ic_peak max icq1
meas tran t_an when v(xdut.an)=vh fall=1
meas tran t_off when icq1=$&ion fall=1
meas tran v_s find v(x) when icq1=$&ion fall=1
let vs_half = x0 + 0.5 * (v_s - x0)
meas tran t_half when v(x)=vs_half rise=1
meas tran vb1_half find v(xdut.b1) when v(x)=vs_half rise=1
let vb1_half_v = vb1_half
let tpd_rise_ps = (t_half - t_an) * 1e12
let v_s_v = v_s - x0
let x0_v = x0
let ic_peak_ma = ic_peak * 1e3
let t_off_ps = (t_off - t_an) * 1e12
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "v_s_v = $&v_s_v"
echo "x0_v = $&x0_v"
echo "ic_peak_ma = $&ic_peak_ma"
echo "t_off_ps = $&t_off_ps"
echo "vb1_half_v = $&vb1_half_v"
.endc
.end
