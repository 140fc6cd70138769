# Run u5c-trial-a

jc_dlat_x1's constraint trials at typ with a finer longest step: the
characteriser of commit 26e2990 run for jc_dlat_x1 alone
(`characterise("typ", ["jc_dlat_x1"], out=...)`) with the trial's step the
output's table slew over 4 and over 8 instead of 2
(jetclock/char/latch.py, STEPS_PER_TRIAL_EDGE), set in the process, not in
the code; the same build/extracted/ as run u5c-char-a; 2026-12-23; one
ngspice thread.

## Over 8

The session stopped: a setup trial (D falling, slews 2.5074 ns and
2.5074 ns, step 3) ended with "Timestep too small ... trouble with
xdut.xb_xq2" (jc_bibuf_x4's npn13G2), its end level was not printed, and the
parser refused the line.  This is the non-convergence of npn13G2 that
design review U5b-1 met with an 8 ns tail (run u5b-char-c).

## Over 4

The session ran (570 s wall with the rating and rated half periods, against
390 s for jc_dlat_x1 in run u5c-char-a; the Verilog writer then stopped on
the cells the one-cell Liberty lacked).  Its constraints against
liberty/jc_typ.lib (run u5c-char-a, over 2), in ps, the 3 × 3 tables by rows
(D slew 0.0186, 0.6408, 2.5074 ns; GATE slew the same along a row):

| table | over 2 (ns) | over 4 less over 2 (ps) |
|---|---|---|
| setup, D rising | 1.087 0.865 1.885 / 1.232 1.012 1.968 / 2.223 2.013 2.170 | 7 -4 18 / 5 -5 13 / 3 -4 1 |
| setup, D falling | 0.975 1.320 2.634 / 1.180 1.522 2.824 / 2.137 2.466 3.715 | 0 0 -1 / 0 0 -1 / 0 0 -1 |
| hold, D rising | -0.903 -0.697 -0.681 / -1.054 -0.848 -0.923 / -2.078 -1.861 -1.717 | -6 2 -1 / -4 3 -1 / -3 2 1 |
| hold, D falling | -0.800 -1.080 -2.014 / -1.013 -1.293 -2.215 / -1.990 -2.266 -3.150 | 0 0 0 / 0 0 0 / -1 0 0 |
| min_pulse_width | 1.179 1.686 4.180 | 5 0 0 |

The greatest change is 18 ps (1.0 %) on the setup of D rising, whose Q rises
through the PMOS pull-up; D falling moves by 1 ps at most.
