* ties_leak: current between VDD and VSS through jc_tap and jc_fill1
* The cells have no device; any current beyond the junctions' leakage is a
* short that the layout drew.  Figures in nA, taken positive out of VDD.
.param vsup = {vdd}
Vtap  vt 0 {vsup}
Xtap  vt 0 jc_tap
Vfill vf 0 {vsup}
Xfill vf 0 jc_fill1
.control
op
let tap = -i(vtap) * 1e9
let fill = -i(vfill) * 1e9
echo "tap_leak_na = $&tap"
echo "fill_leak_na = $&fill"
.endc
.end
