# Run u5-kirk-b

`python -m jetclock kirk --run u5-kirk-b`, as run u5-kirk-a, with code of
commit 6a1b9e0: the table also solves (4.17) for the delay that (4.19) and
(4.20) approximate, and sets it against the model's own circuit.
2026-12-23.  The same 38 ngspice runs on the same extracted jc_bibuf_x4;
2.9 s on 8 cores (13.1 CPU-seconds).  A second run wrote the same
doc/kirk-model.md.  Every printed line (the cell's delays, the model and
(4.1)) is the same as in run u5-kirk-a; doc/kirk-model.md holds every figure.
