* jc_bibuf_x4: X = A.  MP pulls X up, gated by gp = !A from MD0 and MD1; Q2
* pulls it down, its base b2 fed from VDD through MM6 while g = NAND(an, X) is
* low; MM8 finishes the fall, gated with MM3 by an2, the slow second inverter
* (doc/pullup.md, binmos_md1).  Written by hand; the devices of
* jetclock/layout/jc_bibuf_x4.py, DEVICES and NPNS
.SUBCKT jc_bibuf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* input inverter, and the shunts' slow second inverter
MI0 an A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MI1 an A VDD VDD sg13_hv_pmos w=5.5u l=0.40u ng=1 m=1
MI2 an2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MI3 an2 A VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* MP's pre-driver
MD0 gp A VSS VSS sg13_hv_nmos w=16.0u l=0.45u ng=8 m=1
MD1 gp A VDD VDD sg13_hv_pmos w=11.0u l=0.40u ng=2 m=1
* pull-up, 16 fingers of 5.84 um
MP X gp VDD VDD sg13_hv_pmos w=93.44u l=0.40u ng=16 m=1
* Q2's base: MM3 from X, MM4 bleed, MM6 from VDD while g is low
MM3 X an2 b2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MM4 b2 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.0u ng=1 m=1
MM6 b2 g VDD VDD sg13_hv_pmos w=5.5u l=0.40u ng=1 m=1
* g = NAND(an, X), its NMOS as two stacks of one finger each
MG1 g an VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MG2 g X VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MG3A g an ng1 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
MG3B g an ng2 VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
MG4A ng1 X VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
MG4B ng2 X VSS VSS sg13_hv_nmos w=1.5u l=0.45u ng=1 m=1
* full-swing shunt
MM8 X an2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
* pull-down (collector, base, emitter, substrate)
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ENDS
