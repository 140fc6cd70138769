# Run u5c-setup-d

Inside jc_dlat_x1 at each point of runs u5c-setup-a and u5c-setup-b: at
the full rule's figure rounded up to a whole ps, at the capture rule's, and
relaxed (GATE falling 30 ns after D); code and deck of commit 8a26de7,
2026-12-23, the same build/extracted/, one ngspice thread a run, the slow
runs in turn beside the typ runs in turn:

    python -m jetclock study dlat_setup --corner C --set dslew=18.6p --set gslew=G --set x=X --set rel=R

R is the corner's relaxed D→Q from its Liberty (3176.42p slow, 1455.17p
typ).  Then once more at slow, c0r0, x = 2313p with `--set settle=200n`.

gb_lag_ps: gb's rising 50 % crossing after GATE's falling one.  m_half_ps:
D's 50 % crossing to m's first rising 50 % crossing.  gate_at_m_half_v:
GATE then.  m_gate_low_v, m_char_end_v, m_end_v: m when GATE's ramp ends,
at the characteriser's window's end, at the run's end.

| corner | GATE slew | x | delay | gb lag | m half | GATE then | m: ramp end, window end, run end | Q: window end, run end |
|---|---|---|---|---|---|---|---|---|
| slow | 18.6p | 2587p | 3335.0 ps | 336 ps | 1367 ps | 1.08 V | 0.828, 0.785, 1.08 V | 1.04, 1.08 V |
| slow | 640.8p | 2109p | 3334.3 ps | 704 ps | 1367 ps | 1.08 V | 0.851, 0.776, 1.08 V | 1.04, 1.08 V |
| slow | 2507.4p | 2115p | 3334.8 ps | 1825 ps | 1473 ps | 0.706 V | 0.909, 0.969, 1.08 V | 1.08, 1.08 V |
| slow | 18.6p | 2313p | 7693.2 ps | 333 ps | 1367 ps | 1.08 V | 0.798, 0.706, 0.644 V | 0.209, 0.981 V |
| slow | 640.8p | 1893p | 7729.9 ps | 698 ps | 1368 ps | 1.07 V | 0.829, 0.705, 0.644 V | 0.212, 0.979 V |
| slow | 2507.4p | 1585p | 7653.2 ps | 1790 ps | 1697 ps | 0.511 V | 0.776, 0.711, 0.643 V | 0.207, 0.984 V |
| slow | 18.6p | 30n | 3176.3 ps | 342 ps | 1367 ps | 1.08 V | 1.06, 1.08, 1.08 V | 1.08, 1.08 V |
| typ | 18.6p | 1099p | 1527.1 ps | 166 ps | 665 ps | 1.2 V | 0.813, 0.849, 1.2 V | 1.18, 1.2 V |
| typ | 640.8p | 861p | 1526.8 ps | 478 ps | 671 ps | 0.814 V | 0.832, 0.861, 1.2 V | 1.18, 1.2 V |
| typ | 2507.4p | 1913p | 1527.9 ps | 1104 ps | 739 ps | 0.937 V | 1.19, 1.19, 1.2 V | 1.2, 1.2 V |
| typ | 18.6p | 960p | 2176.2 ps | 164 ps | 665 ps | 1.2 V | 0.76, 0.638, 1.2 V | 1.06, 1.2 V |
| typ | 640.8p | 733p | 2193.3 ps | 474 ps | 686 ps | 0.653 V | 0.782, 0.639, 1.19 V | 1.06, 1.2 V |
| typ | 2507.4p | 717p | 2690.9 ps | 1067 ps | 984 ps | 0.523 V | 0.658, 0.626, 1.19 V | 1.11, 1.2 V |
| typ | 18.6p | 30n | 1455.2 ps | 171 ps | 665 ps | 1.2 V | 1.18, 1.2, 1.2 V | 1.2, 1.2 V |

The delay is Q's over the whole run (the window's is the same wherever Q
crossed inside it; at the three slow capture points Q crossed only after
the window).  The slow c0r0 run with 200 ns past the window printed m at
0.612 V and Q at 1.038 V at its end, against 0.644 V and 0.981 V 20 ns
past it.

As printed:

```
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: setup_ps = 2587
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: char_delay_ps = 3335
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: char_q_end_v = 1.04476
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: delay_ps = 3335
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: q_end_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: gb_lag_ps = 335.545
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: m_half_ps = 1367.33
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: gate_at_m_half_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: m_gate_low_v = 0.827958
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: m_char_end_v = 0.784858
dlat_setup slow dslew=18.6p gslew=18.6p x=2587p rel=3176.42p: m_end_v = 1.07974
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: setup_ps = 2109
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: char_delay_ps = 3334.28
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: char_q_end_v = 1.04265
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: delay_ps = 3334.28
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: q_end_v = 1.08
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: gb_lag_ps = 703.905
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: m_half_ps = 1367.33
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: gate_at_m_half_v = 1.08
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: m_gate_low_v = 0.850867
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: m_char_end_v = 0.775528
dlat_setup slow dslew=18.6p gslew=640.8p x=2109p rel=3176.42p: m_end_v = 1.07964
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: setup_ps = 2115
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: char_delay_ps = 3334.75
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: char_q_end_v = 1.07979
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: delay_ps = 3334.75
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: q_end_v = 1.08
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: gb_lag_ps = 1825.36
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: m_half_ps = 1472.58
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: gate_at_m_half_v = 0.706022
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: m_gate_low_v = 0.908733
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: m_char_end_v = 0.969008
dlat_setup slow dslew=18.6p gslew=2507.4p x=2115p rel=3176.42p: m_end_v = 1.07995
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: setup_ps = 2313
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: char_delay_ps = -1e+12
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: char_q_end_v = 0.208864
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: delay_ps = 7693.17
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: q_end_v = 0.980562
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: gb_lag_ps = 333.334
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: m_half_ps = 1367.33
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: gate_at_m_half_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: m_gate_low_v = 0.797907
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: m_char_end_v = 0.706037
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p: m_end_v = 0.644039
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: setup_ps = 1893
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: char_delay_ps = -1e+12
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: char_q_end_v = 0.211947
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: delay_ps = 7729.92
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: q_end_v = 0.97896
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: gb_lag_ps = 697.622
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: m_half_ps = 1367.98
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: gate_at_m_half_v = 1.07092
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: m_gate_low_v = 0.829044
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: m_char_end_v = 0.704997
dlat_setup slow dslew=18.6p gslew=640.8p x=1893p rel=3176.42p: m_end_v = 0.643647
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: setup_ps = 1585
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: char_delay_ps = -1e+12
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: char_q_end_v = 0.206558
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: delay_ps = 7653.16
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: q_end_v = 0.984311
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: gb_lag_ps = 1790.21
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: m_half_ps = 1696.99
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: gate_at_m_half_v = 0.511059
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: m_gate_low_v = 0.775555
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: m_char_end_v = 0.711209
dlat_setup slow dslew=18.6p gslew=2507.4p x=1585p rel=3176.42p: m_end_v = 0.64285
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: setup_ps = 30000
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: char_delay_ps = 3176.33
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: char_q_end_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: delay_ps = 3176.33
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: q_end_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: gb_lag_ps = 341.69
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: m_half_ps = 1367.33
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: gate_at_m_half_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: m_gate_low_v = 1.06079
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: m_char_end_v = 1.0843
dlat_setup slow dslew=18.6p gslew=18.6p x=30n rel=3176.42p: m_end_v = 1.07998
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: setup_ps = 1099
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: char_delay_ps = 1527.07
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: char_q_end_v = 1.17953
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: delay_ps = 1527.07
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: gb_lag_ps = 165.574
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: m_half_ps = 665.064
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: gate_at_m_half_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: m_gate_low_v = 0.812627
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: m_char_end_v = 0.848628
dlat_setup typ dslew=18.6p gslew=18.6p x=1099p rel=1455.17p: m_end_v = 1.19998
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: setup_ps = 861
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: char_delay_ps = 1526.83
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: char_q_end_v = 1.18128
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: delay_ps = 1526.83
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: gb_lag_ps = 478.076
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: m_half_ps = 670.746
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: gate_at_m_half_v = 0.813768
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: m_gate_low_v = 0.83192
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: m_char_end_v = 0.860568
dlat_setup typ dslew=18.6p gslew=640.8p x=861p rel=1455.17p: m_end_v = 1.19998
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: setup_ps = 1913
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: char_delay_ps = 1527.86
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: char_q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: delay_ps = 1527.86
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: gb_lag_ps = 1103.61
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: m_half_ps = 738.524
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: gate_at_m_half_v = 0.937251
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: m_gate_low_v = 1.18671
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: m_char_end_v = 1.19476
dlat_setup typ dslew=18.6p gslew=2507.4p x=1913p rel=1455.17p: m_end_v = 1.19999
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: setup_ps = 960
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: char_delay_ps = 2176.15
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: char_q_end_v = 1.05865
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: delay_ps = 2176.15
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: gb_lag_ps = 164.186
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: m_half_ps = 665.064
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: gate_at_m_half_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: m_gate_low_v = 0.75988
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: m_char_end_v = 0.638392
dlat_setup typ dslew=18.6p gslew=18.6p x=960p rel=1455.17p: m_end_v = 1.1981
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: setup_ps = 733
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: char_delay_ps = 2193.34
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: char_q_end_v = 1.05832
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: delay_ps = 2193.34
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: gb_lag_ps = 474.035
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: m_half_ps = 685.745
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: gate_at_m_half_v = 0.653095
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: m_gate_low_v = 0.782131
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: m_char_end_v = 0.638557
dlat_setup typ dslew=18.6p gslew=640.8p x=733p rel=1455.17p: m_end_v = 1.19474
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: setup_ps = 717
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: char_delay_ps = 2690.95
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: char_q_end_v = 1.10585
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: delay_ps = 2690.95
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: gb_lag_ps = 1066.87
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: m_half_ps = 983.928
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: gate_at_m_half_v = 0.523351
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: m_gate_low_v = 0.658374
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: m_char_end_v = 0.626363
dlat_setup typ dslew=18.6p gslew=2507.4p x=717p rel=1455.17p: m_end_v = 1.19396
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: setup_ps = 30000
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: relaxed_ps = 1455.17
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: char_delay_ps = 1455.18
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: char_q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: delay_ps = 1455.18
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: q_end_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: gb_lag_ps = 171.08
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: m_half_ps = 665.064
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: gate_at_m_half_v = 1.2
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: m_gate_low_v = 1.17677
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: m_char_end_v = 1.20313
dlat_setup typ dslew=18.6p gslew=18.6p x=30n rel=1455.17p: m_end_v = 1.19999
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: setup_ps = 2313
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: relaxed_ps = 3176.42
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: char_delay_ps = -1e+12
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: char_q_end_v = 0.208864
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: delay_ps = 7693.17
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: q_end_v = 1.03779
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: gb_lag_ps = 333.334
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: m_half_ps = 1367.33
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: gate_at_m_half_v = 1.08
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: m_gate_low_v = 0.797907
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: m_char_end_v = 0.706037
dlat_setup slow dslew=18.6p gslew=18.6p x=2313p rel=3176.42p settle=200n: m_end_v = 0.611841
```
