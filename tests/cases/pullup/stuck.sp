* stuck: a stand-in candidate whose X stays at VDD whatever A does
* added sites: 0
.subckt pu_stuck A X VDD VSS
R1 VDD X 1k
XQ2 X VSS VSS VSS npn13G2 Nx=1
.ends
