* bibuf_static: jc_bibuf_x4's supply current with its output held high and held low
* Design review R2: no DC path in either output state, so only junction and
* channel leakage flows.  Figures in nA, taken positive out of VDD.
.param vsup = {vdd}
Vdd vdd 0 {vsup}
Va a 0 {vsup}
Xbuf a x vdd 0 jc_bibuf_x4
.control
op
let ih = -i(vdd) * 1e9
echo "idd_high_na = $&ih"
alter va dc = 0
op
let il = -i(vdd) * 1e9
echo "idd_low_na = $&il"
.endc
.end
