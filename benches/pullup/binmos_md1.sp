* binmos_md1: binmos with MD1 doubled, so that MP lets go before the NAND stops Q2's feed
* X = A.  MP pulls X up all the way to VDD; its gate gp = !A comes from an inverter
* on A itself (MD0/MD1), so the rise is one stage from the input.  Q2 pulls X down,
* its base b2 fed from VDD through MM6 while g = NAND(an, X) is low, as in pu_drawn.
* The shunts MM3 and MM8 keep the slow second inverter an2.
* Hazard: as gp rises, MP's gate-drain and channel charge kick an unloaded X above
* VDD (Q2's Vce), so gp rises slower than it falls (MD1 two 5.5 um fingers against
* MD0's 16 um) and MP lets go while Q2 already pulls X down.  With one finger
* (binmos) MP still conducts after the NAND has stopped Q2's feed, and after a slow
* input X falls and comes back.  gp's fast fall kicks X below VSS instead; with Q1
* dropped, no npn13G2 sees that as Vce.
* added sites: 8 (23 PMOS fingers in two islands, 19.0 um, NW.c1's 0.62 um, then
* one npn13G2 with its keep-outs, 9.9 um: 62 sites; MI3 off the row)
* wiring: gp as an
.subckt pu_binmos_md1 A X VDD VSS
* input inverter, and the shunts' slow second inverter
XMI0 an A VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XMI1 an A VDD VDD sg13_hv_pmos w=5.5u l=0.40u
XMI2 an2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMI3 an2 A VDD VDD sg13_hv_pmos w=0.5u l=0.40u
* MP's pre-driver; MD0 sets the rise and most of A's capacitance
XMD0 gp A VSS VSS sg13_hv_nmos w=16.0u l=0.45u ng=8
XMD1 gp A VDD VDD sg13_hv_pmos w=11.0u l=0.40u ng=2
* pull-up, 17 fingers of 5.5 um
XMP X gp VDD VDD sg13_hv_pmos w=93.5u l=0.40u ng=17
* Q2's base: MM3 from X, MM4 bleed, MM6 from VDD
XMM3 X an2 b2 VSS sg13_hv_nmos w=1.0u l=0.45u
XMM4 b2 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.0u
XMM6 b2 g VDD VDD sg13_hv_pmos w=5.5u l=0.40u
* g = NAND(an, X)
XMG1 g an VDD VDD sg13_hv_pmos w=2.0u l=0.40u
XMG2 g X VDD VDD sg13_hv_pmos w=1.0u l=0.40u
XMG3 g an ng VSS sg13_hv_nmos w=3.0u l=0.45u ng=2
XMG4 ng X VSS VSS sg13_hv_nmos w=3.0u l=0.45u ng=2
* full-swing shunt, sized for the tail of the fall at the rated load
XMM8 X an2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u ng=2
* pull-down (collector, base, emitter, substrate)
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ends
