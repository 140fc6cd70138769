#!/bin/sh
# Stand-in for ngspice (tests/test_pulse.py): every figure of jc_inv_x2's rated
# half period session, as printed by a run at slow (rated load 0.0917 pF),
# with the step that the rule of jetclock/char/spice.py gives it.
k=jc_inv_x2.A.Y.pulse
echo "$k.cell_fall_ps = 2310.65"
echo "$k.fall_transition_ps = 981.463"
echo "$k.end_fall_v = 1.65842E-12"
echo "$k.q_fall_fc = -1.85614"
echo "$k.cell_rise_ps = 3650.68"
echo "$k.rise_transition_ps = 2503.94"
echo "$k.end_rise_v = 1.08"
echo "$k.q_rise_fc = 105.042"
echo "$k.step_ps = 98.1463"
echo "$k.settle_fall_ps = 3387.82"
echo "$k.band_fall_v = 0.0216"
echo "$k.settle_rise_ps = 6396.56"
echo "$k.band_rise_v = 1.0584"
exit 0
