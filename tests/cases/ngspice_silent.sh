#!/bin/sh
# Stand-in for ngspice (tests/test_offgrid.py): runs and prints no figure.
echo "Note: No compatibility mode selected!"
exit 0
