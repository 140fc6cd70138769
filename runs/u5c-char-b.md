# Run u5c-char-b

`python -m jetclock char --corner C --out OUT` for typ, slow and fast side
by side, on a fresh clone of commit 61ff82b (the table points' step as in
run u5c-char-a; the constraint trials back at a 500th of their window,
design review U5c-3), with the same build/extracted/; 2026-12-23; one ngspice
thread a session, 8 cores shared with helpers' runs and an off-grid run.
Its Liberty and Verilog are the ones committed with this report.

| corner | jc_bibuf_x4 done | jc_dlat_x1 done | wall |
|---|---|---|---|
| typ | 98.1 s | 821.1 s | 894 s |
| slow | 55.0 s | 671.7 s | 742 s |
| fast | 120.1 s | 927.7 s | 1001 s |

Against the Liberty of 77abe3e (run u5c-levels-a): every setup and hold
figure is equal; jc_dlat_x1's min_pulse_width moves by 1 ps (1.188 to 1.187
ns at typ, 2.704 to 2.703 ns at slow); the delay, slew and energy tables
and the pin capacitances are those of run u5c-char-a.  The setup of D
rising at the least D slew reads 1.099, 0.861, 1.912 ns at typ and 2.588,
2.109, 2.115 ns at slow, which the second simulation meets within 1.03 ps
(runs u5c-setup-a, u5c-setup-b).
