#!/bin/sh
# Stand-in for ngspice (tests/test_kirk_params.py): gummel's figures, nf with a unit after it.
echo "beta_f = 817.707"
echo "vbei_beta_v = 0.794622"
echo "nf = 1.02293 V"
echo "is_a = 9.08429E-18"
echo "ikf_ma = 1.4119"
echo "vbei_kf_v = 0.898426"
echo "vbe_on_v = 0.793087"
exit 0
