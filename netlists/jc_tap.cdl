* jc_tap: NWell tie to VDD, substrate tie to VSS; no device (written by hand)
.SUBCKT jc_tap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
