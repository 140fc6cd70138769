#!/bin/sh
# Stand-in for ngspice (tests/test_pullup.py): a rating trial whose fall margin is no number.
echo "rise_margin_v = 0.1"
echo "fall_margin_v = 0.1 V"
exit 0
