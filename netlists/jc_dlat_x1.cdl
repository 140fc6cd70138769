* jc_dlat_x1: Q follows D while GATE = 1 and holds while GATE = 0 (written by
* hand; the devices of jetclock/layout/jc_dlat_x1.py, DEVICES, and the
* jc_bibuf_x4 that drives Q from the latch node m)
.SUBCKT jc_dlat_x1 D GATE Q VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* GATE's inverter
MG0 gb GATE VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MG1 gb GATE VDD VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
* transmission gate, D to m while GATE = 1
MT0 m GATE D VSS sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1
MT1 m gb D VDD sg13_hv_pmos w=2.0u l=0.40u ng=1 m=1
* keeper: m's own small inverter (mf), and a clocked inverter back onto m while GATE = 0
MF0 mf m VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MF1 mf m VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MK0 k0 mf VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MK1 m gb k0 VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 m=1
MK2 k1 mf VDD VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
MK3 m GATE k1 VDD sg13_hv_pmos w=1.0u l=0.40u ng=1 m=1
* the BiCMOS output stage: jc_bibuf_x4, Q = m
XB m Q VDD VSS jc_bibuf_x4
.ENDS
