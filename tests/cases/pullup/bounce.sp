* bounce: a stand-in candidate whose X, after its first fall, bumps back to 0.3 VDD at 30 ns
* added sites: 0
.subckt pu_bounce A X VDD VSS
B1 X VSS V = V(VDD) * (0.5 + 0.5 * tanh(200 * (V(A) - 0.5 * V(VDD)))) + 0.3 * V(VDD) * exp(-((time - 30n) / 1n) ** 2)
XQ2 X VSS VSS VSS npn13G2 Nx=1
.ends
