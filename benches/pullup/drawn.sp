* drawn: jc_bibuf_x4 as drawn before unit 5b, the BCD-5 port (netlists/jc_bibuf_x4.cdl
* at run u5a-pullup-f), the baseline
* Q1's base b1 is fed from VDD through MM1, so Q1 stops near VDD - VBE and MM7,
* gated by the slow second inverter an2, finishes the rise.  Q2's base b2 is
* fed from VDD through MM6 while g = NAND(an, X) is low.
* added sites: 0
.subckt pu_drawn A X VDD VSS
* input inverter, and the shunts' slow second inverter
XMI0 an A VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XMI1 an A VDD VDD sg13_hv_pmos w=4.0u l=0.40u
XMI2 an2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMI3 an2 A VDD VDD sg13_hv_pmos w=0.5u l=0.40u
* port: MM1/MM2 onto Q1's base
XMM1 b1 an VDD VDD sg13_hv_pmos w=8.0u l=0.40u ng=2
XMM2 b1 an VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
XMM3 X an2 b2 VSS sg13_hv_nmos w=1.0u l=0.45u
XMM4 b2 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.0u
XMM5 X VSS b1 VDD sg13_hv_pmos w=0.5u l=0.40u
* Q2's base feed, and g = NAND(an, X)
XMM6 b2 g VDD VDD sg13_hv_pmos w=4.0u l=0.40u
XMG1 g an VDD VDD sg13_hv_pmos w=1.0u l=0.40u
XMG2 g X VDD VDD sg13_hv_pmos w=1.0u l=0.40u
XMG3 g an ng VSS sg13_hv_nmos w=2.0u l=0.45u
XMG4 ng X VSS VSS sg13_hv_nmos w=2.0u l=0.45u
* full-swing shunts
XMM7 X an2 VDD VDD sg13_hv_pmos w=4.0u l=0.40u
XMM8 X an2 VSS VSS sg13_hv_nmos w=2.0u l=0.45u
* Q1 pull-up, Q2 pull-down (collector, base, emitter, substrate)
XQ1 VDD b1 X VSS npn13G2 Nx=1
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ends
