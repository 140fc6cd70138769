* rc: a stand-in candidate, an ideal buffer through 1 kOhm with a leak of 1.2 MOhm
* Hand figures: tau = 1 kOhm x C; delay tau ln 2, slew tau ln 4, settling to 2 %
* tau ln 50 from A's 50 %.  Q1 and Q2 have base on emitter (off); Q3's collector is
* ct = 1.5 A, off the rails; MW's body bt = 0.75 VDD, so its drain on VDD is
* forward-biased by 0.25 VDD.  A carries 10 fF.
* added sites: 3
.subckt pu_rc A X VDD VSS
B1 n VSS V = V(VDD) * (0.5 + 0.5 * tanh(200 * (V(A) - 0.5 * V(VDD))))
R1 n X 1k
Cin A VSS 10f
Rleak VDD VSS 1.2meg
XQ1 VDD X X VSS npn13G2 Nx=1
XQ2 X VSS VSS VSS npn13G2 Nx=1
Ect ct VSS A VSS 1.5
XQ3 ct VSS VSS VSS npn13G2 Nx=1
Ebt bt VSS VDD VSS 0.75
XMW VDD VSS VDD bt sg13_hv_pmos w=1u l=0.4u
.ends
