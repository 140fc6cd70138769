#!/bin/sh
# Stand-in for ngspice (tests/test_pullup.py): a rating trial that prints its rise margin only.
echo "rise_margin_v = 0.1"
exit 0
