#!/bin/sh
# Stand-in for ngspice (tests/test_offgrid.py): one figure with a unit after its value.
echo "jc_inv_x2.A.Y.p0.cell_fall_ps = 45.1 ps"
exit 0
