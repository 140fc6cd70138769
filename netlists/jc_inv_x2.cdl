* jc_inv_x2: Y = !A, thick-oxide CMOS (written by hand; see doc/template.md)
.SUBCKT jc_inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MN1 Y A VSS VSS sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
MP0 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
MP1 Y A VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
.ENDS
