* jc_fill1: one site of filler; no device (written by hand)
.SUBCKT jc_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
