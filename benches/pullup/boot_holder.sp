* boot_holder: bootstrapped pull-up, capacitor from X to bt, holder on bt once X is high
* MC (gate X, bt well) lifts bt, and with it b1, as X rises; MH ties bt to VDD once
* X is high, gated by hg = !X from an inverter supplied from bt.  MP holds bt at
* VDD while A is low; its gate pg swings 0 to bt.  MM5 of drawn.sp is left out.
* Hazard: X's fall pulls bt 0.79 V below VDD (p+ at VDD in the bt well).
* added sites: 69 (the bt well, 32.0 um with its NWell enclosure, and NW.b1's
* 1.80 um beside the PMOS row: MC alone is 23.8 um of it)
* wiring: bt as b1
* wiring: pg as g
.subckt pu_boot_holder A X VDD VSS
* input inverter, and the shunts' slow second inverter
XMI0 an A VSS VSS sg13_hv_nmos w=2.0u l=0.45u
XMI1 an A VDD VDD sg13_hv_pmos w=4.0u l=0.40u
XMI2 an2 A VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XMI3 an2 A VDD VDD sg13_hv_pmos w=0.5u l=0.40u
* port: MM1 (bt well) / MM2 onto Q1's base
XMM1 b1 an bt bt sg13_hv_pmos w=4.0u l=0.40u ng=2
XMM2 b1 an VSS VSS sg13_hv_nmos w=2.0u l=0.45u ng=2
XMM3 X an2 b2 VSS sg13_hv_nmos w=1.0u l=0.45u
XMM4 b2 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.0u
* bootstrap: capacitor, precharge and its gate, holder and its inverter (bt well)
XMC bt X bt bt sg13_hv_pmos w=22.5u l=2.0u ng=5
XMP bt pg VDD bt sg13_hv_pmos w=8.0u l=0.40u
XMG5 pg an bt bt sg13_hv_pmos w=1.0u l=0.40u
XMG6 pg an VSS VSS sg13_hv_nmos w=1.0u l=0.45u
* MH small: a strong holder drags an unloaded X down with bt during the rise
XMH bt hg VDD bt sg13_hv_pmos w=1.0u l=0.40u
XMHP hg X bt bt sg13_hv_pmos w=0.5u l=0.40u
XMHN hg X VSS VSS sg13_hv_nmos w=1.0u l=0.45u
* Q2's base feed, and g = NAND(an, X)
XMM6 b2 g VDD VDD sg13_hv_pmos w=4.0u l=0.40u
XMG1 g an VDD VDD sg13_hv_pmos w=1.0u l=0.40u
XMG2 g X VDD VDD sg13_hv_pmos w=1.0u l=0.40u
XMG3 g an ng VSS sg13_hv_nmos w=2.0u l=0.45u
XMG4 ng X VSS VSS sg13_hv_nmos w=2.0u l=0.45u
* full-swing shunts
XMM7 X an2 VDD VDD sg13_hv_pmos w=12.0u l=0.40u
XMM8 X an2 VSS VSS sg13_hv_nmos w=4.0u l=0.45u
* Q1 pull-up, Q2 pull-down (collector, base, emitter, substrate)
XQ1 VDD b1 X VSS npn13G2 Nx=1
XQ2 X b2 VSS VSS npn13G2 Nx=1
.ends
