* jc_bibuf_x4: X = A, input inverter and the BCD-5 port with Q2's base fed from
* VDD through MM6, gated by g = NAND(an, X) (doc/supply.md, section 5), its
* shunts on X gated by a second inverter (section 6); written by hand; the
* devices of jetclock/layout/jc_bibuf_x4.py, DEVICES and NPNS
.SUBCKT jc_bibuf_x4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
* input inverter
MI0 an A VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MI1 an A VDD VDD sg13_hv_pmos w=4.0u l=0.40u ng=1 m=1
* second input inverter: an2 gates the shunts MM3, MM7 and MM8 alone; its slow
* edge keeps their gate charge from kicking X past the rails (section 6)
MI2 an2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 m=1
MI3 an2 A VDD VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* BCD-5 port: MM1/MM2 drive Q1's base b1
MM1 b1 an VDD VDD sg13_hv_pmos w=8.0u l=0.40u ng=2 m=1
MM2 b1 an VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2 m=1
MM3 X an2 b2 VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MM4 b2 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.0u ng=1 m=1
MM5 X VSS b1 VDD sg13_hv_pmos w=0.5u l=0.40u ng=1 m=1
* MM6 feeds Q2's base b2 from VDD while g is low
MM6 b2 g VDD VDD sg13_hv_pmos w=4.0u l=0.40u ng=1 m=1
* g = NAND(an, X)
MG1 g an VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MG2 g X VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MG3 g an ng VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
MG4 ng X VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
* full-swing shunts, gated by an2 as MM3 is
MM7 X an2 VDD VDD sg13_hv_pmos w=4.0u l=0.40u ng=1 m=1
MM8 X an2 VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=1 m=1
* Q1 pull-up, Q2 pull-down (collector, base, emitter, substrate)
XQ1 VDD b1 X VSS npn13G2 Nx=1
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ENDS
