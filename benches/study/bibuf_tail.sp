* bibuf_tail: jc_bibuf_x4's fall into its rated load against the time step
* The characteriser's point at the fastest input and the rated load
* (jetclock/char/spice.py, arc_circuit and point_lines): A a straight ramp
* rising at t1 and falling at t2, X's fall the second edge, the step the
* transient's longest.  Q2 pulls X down; at tread X is in the fall's tail:
* Q2's emitter current there (its static branches, @q[ie]), the cell's VSS
* current, and Q2's extrinsic base-collector capacitance (the qco charge).
* sch = 1 runs netlists/jc_bibuf_x4.cdl's devices (copied here as
* sch_bibuf_x4, as bibuf_cin.sp) instead of the extracted cell; prel is the
* kit's pre_layout switch of its MOS.  qco_x scales the qco (epi charge) of
* Q2's VBIC card, 1 leaving the kit's card as it is.
.param step = 1.86p
.param qco_x = 1
.param sch = 0
.param prel = 0
.param vsup = {vdd}
.param cload = 2.03p
.param slew = 18.6p
.param tedge = {slew / 0.6}
.param t1 = 0.02n
.param t2 = 17.491n
.param tread = 18.55n
.csparam tstep = {step}
.csparam tstop = 34.962n
.csparam tat = {tread}
.csparam qx = {qco_x}
.csparam vhi = {0.8 * vsup}
.csparam vlo = {0.2 * vsup}
.csparam vmid = {0.5 * vsup}
.subckt sch_bibuf_x4 A X VDD VSS
XMI0 an A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 pre_layout={prel}
XMI1 an A VDD VDD sg13_hv_pmos w=5.5u l=0.40u ng=1 pre_layout={prel}
XMI2 an2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 pre_layout={prel}
XMI3 an2 A VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 pre_layout={prel}
XMD0 gp A VSS VSS sg13_hv_nmos w=16.0u l=0.45u ng=8 pre_layout={prel}
XMD1 gp A VDD VDD sg13_hv_pmos w=11.0u l=0.40u ng=2 pre_layout={prel}
XMP X gp VDD VDD sg13_hv_pmos w=93.44u l=0.40u ng=16 pre_layout={prel}
XMM3 X an2 b2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 pre_layout={prel}
XMM4 b2 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.0u ng=1 pre_layout={prel}
XMM6 b2 g VDD VDD sg13_hv_pmos w=5.5u l=0.40u ng=1 pre_layout={prel}
XMG1 g an VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 pre_layout={prel}
XMG2 g X VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 pre_layout={prel}
XMG3A g an ng1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 pre_layout={prel}
XMG3B g an ng2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 pre_layout={prel}
XMG4A ng1 X VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 pre_layout={prel}
XMG4B ng2 X VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 pre_layout={prel}
XMM8 X an2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 pre_layout={prel}
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ends
Vdd vdd 0 {vsup}
Vss vss 0 0
Va a 0 pwl(0 0 {t1} 0 {t1 + tedge} {vsup} {t2} {vsup} {t2 + tedge} 0)
.if (sch == 1)
Xdut a x vdd vss sch_bibuf_x4
.else
Xdut a x vdd vss jc_bibuf_x4
.endif
Cl x 0 {cload}
.control
set num_threads=1
if qx ne 1
  let qco_kit = @xdut.xq2:npn13g2_nx_vbic[qco]
  let qco_set = qco_kit * qx
  altermod xdut.xq2:npn13g2_nx_vbic qco = $&qco_set
end
save all @q.xdut.xq2.qnpn13g2[ie] @q.xdut.xq2.qnpn13g2[cbcx]
tran $&tstep $&tstop 0 $&tstep
meas tran s80 when v(x)=$&vhi fall=1
meas tran s20 when v(x)=$&vlo fall=1
meas tran tpf trig v(a) val=$&vmid fall=1 targ v(x) val=$&vmid fall=1
meas tran vx find v(x) at=$&tat
meas tran vb find v(xdut.b2) at=$&tat
meas tran ie find @q.xdut.xq2.qnpn13g2[ie] at=$&tat
meas tran iss find i(vss) at=$&tat
meas tran cx find @q.xdut.xq2.qnpn13g2[cbcx] at=$&tat
let fall_slew_ps = (s20 - s80) * 1e12
let x80_fall_ns = s80 * 1e9
let x20_fall_ns = s20 * 1e9
let tpd_fall_ps = tpf * 1e12
let v_at_18p55_mv = vx * 1e3
let b2_at_18p55_mv = vb * 1e3
let q2_ie_at_18p55_ua = -ie * 1e6
let vss_at_18p55_ua = iss * 1e6
let q2_cbcx_at_18p55_af = cx * 1e18
let tran_points = length(time)
echo "fall_slew_ps = $&fall_slew_ps"
echo "x80_fall_ns = $&x80_fall_ns"
echo "x20_fall_ns = $&x20_fall_ns"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "v_at_18p55_mv = $&v_at_18p55_mv"
echo "b2_at_18p55_mv = $&b2_at_18p55_mv"
echo "q2_ie_at_18p55_ua = $&q2_ie_at_18p55_ua"
echo "vss_at_18p55_ua = $&vss_at_18p55_ua"
echo "q2_cbcx_at_18p55_af = $&q2_cbcx_at_18p55_af"
echo "tran_points = $&tran_points"
.endc
.end
