#!/bin/sh
# Stand-in for ngspice (tests/test_study.py): both figures of inv_temp.
echo "Note: a line ngspice prints"
echo "inv_fall_ps = 280.5"
echo "inv_rise_ps = 310.5"
exit 0
