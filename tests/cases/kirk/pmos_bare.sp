* pmos_bare: MM1 of the BCD-5 port as the schematic draws it, alone at ids.sp's bias
* gate at 0 V (an low), source and body at VDD, drain held at vb1.
.param vsup = {vdd}
.param vb1 = 0.8
.param wp1 = 8u
.param lp1 = 0.4u
Vdd vdd 0 {vsup}
Vb1 b1 0 {vb1}
XM1 b1 0 vdd vdd sg13_hv_pmos w={wp1} l={lp1} ng=2
.control
set num_threads=1
op
let i_ds_ma = i(vb1) * 1e3
echo "i_ds_ma = $&i_ds_ma"
.endc
.end
