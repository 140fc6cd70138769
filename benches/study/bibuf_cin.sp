* bibuf_cin: jc_bibuf_x4's input capacitance, extracted and from its schematic
* A second simulation of side_by_side.sp's bi_cin figures: the extracted cell
* beside netlists/jc_bibuf_x4.cdl's devices, copied here as sch_bibuf_x4, each
* driven as side_by_side.sp drives it, into cload.  prel is the kit's
* pre_layout switch of the schematic's MOS (1: the overlaps a schematic
* assumes, as doc/pullup.md's figures; 0: those of a drawn device, as the
* extraction writes).  Input capacitance: the charge of A's source over its
* edge and tcin more, over VDD.
.param vsup = {vdd}
.param cload = 1p
.param slew = 100p
.param tedge = {slew / 0.6}
.param thalf = 20n
.param tcin = 2n
.param prel = 0
.csparam tr0 = 1n
.csparam tr1 = {1n + tedge + tcin}
.csparam tf0 = {1n + tedge + thalf}
.csparam tf1 = {1n + 2 * tedge + thalf + tcin}
.csparam tstop = {1n + 2 * tedge + 2 * thalf}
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
Vabi a_bi 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
Vasch a_sch 0 pulse(0 {vsup} 1n {tedge} {tedge} {thalf} {2 * thalf})
Xbi a_bi x_bi vdd 0 jc_bibuf_x4
Xsch a_sch x_sch vdd 0 sch_bibuf_x4
Cbi x_bi 0 {cload}
Csch x_sch 0 {cload}
.control
set num_threads=1
tran 5p $&tstop
let vs = v(vdd)[0]
meas tran qbr integ i(vabi) from=$&tr0 to=$&tr1
meas tran qbf integ i(vabi) from=$&tf0 to=$&tf1
meas tran qsr integ i(vasch) from=$&tr0 to=$&tr1
meas tran qsf integ i(vasch) from=$&tf0 to=$&tf1
let bi_cin_rise_ff = abs(qbr) / vs * 1e15
let bi_cin_fall_ff = abs(qbf) / vs * 1e15
let sch_cin_rise_ff = abs(qsr) / vs * 1e15
let sch_cin_fall_ff = abs(qsf) / vs * 1e15
echo "bi_cin_rise_ff = $&bi_cin_rise_ff"
echo "bi_cin_fall_ff = $&bi_cin_fall_ff"
echo "sch_cin_rise_ff = $&sch_cin_rise_ff"
echo "sch_cin_fall_ff = $&sch_cin_fall_ff"
.endc
.end
