#!/bin/sh
# Stand-in for ngspice (tests/test_study.py): one figure printed with no number.
echo "inv_fall_ps = "
echo "inv_rise_ps = 310.5"
exit 0
