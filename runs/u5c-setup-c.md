# Run u5c-setup-c

The step halved: each full-rule change of runs u5c-setup-a and
u5c-setup-b bisected again with a longest step of 0.5 ps, from a bracket
of 10 ps around it to 0.5 ps or less; code and deck of commit 8a26de7,
2026-12-23, the same build/extracted/, one ngspice thread a trial, the slow
points in turn beside the typ points in turn.

    python -m jetclock setup P --corner C --bracket LO HI --tmax 0.5 --resolution 0.5

| corner | point | bracket | 0.5 ps: fail, pass | 1 ps (u5c-setup-a, -b): fail, pass |
|---|---|---|---|---|
| slow | c0r0 | 2582 2592 | 2586.69, 2587.00 | 2586.19, 2586.97 |
| slow | c0r1 | 2103 2113 | 2108.31, 2108.63 | 2107.81, 2108.59 |
| slow | c0r2 | 2109 2119 | 2114.31, 2114.63 | 2113.75, 2114.53 |
| typ | c0r0 | 1093 1103 | 1097.69, 1098.00 | 1097.91, 1098.69 |
| typ | c0r1 | 855 865 | 860.00, 860.31 | 859.38, 860.16 |
| typ | c0r2 | 1912.1 1914.1 | 1912.60, 1913.10 | 1912.19, 1912.97 |

Halving the step moves no change by more than 0.7 ps.

At typ c0r2 the bracket 1907 to 1917 ps stopped at its fourth middle,
1913.25 ps: ngspice exited 1 with "Timestep too small; time = 5.9845e-09,
timestep = 6.25e-25: trouble with node "vg#branch"", at the start of D's
ramp.  Its trials before the stop printed 1907 ps fail, 1917 ps pass, 1912
ps fail, 1914.5 ps pass; the bracket 1912.1 to 1914.1 ps ran to its end.

As printed, without the lines that repeat the full rule's change for the
window rule (the same at every point) and capture_changes_n = 0:

```
dlat_setup slow c0r0: relaxed_ps = 3176.42
dlat_setup slow c0r0: tmax_ps = 0.5
dlat_setup slow c0r0: x 2582 ps: delay 3341.12 ps, q end 1.08 V; window delay 3341.12 ps, q end 1.044 V; m 0.8275 0.7838 1.08 V; gb lag 335.5 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2584.5 ps (bisection): delay 3338.03 ps, q end 1.08 V; window delay 3338.03 ps, q end 1.045 V; m 0.8277 0.7843 1.08 V; gb lag 335.5 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2585.75 ps (bisection): delay 3336.5 ps, q end 1.08 V; window delay 3336.5 ps, q end 1.045 V; m 0.8279 0.7846 1.08 V; gb lag 335.5 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2586.375 ps (bisection): delay 3335.74 ps, q end 1.08 V; window delay 3335.74 ps, q end 1.045 V; m 0.8279 0.7847 1.08 V; gb lag 335.5 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2586.6875 ps (bisection): delay 3335.36 ps, q end 1.08 V; window delay 3335.36 ps, q end 1.045 V; m 0.8279 0.7848 1.08 V; gb lag 335.5 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2587 ps (bisection): delay 3334.99 ps, q end 1.08 V; window delay 3334.99 ps, q end 1.045 V; m 0.828 0.7849 1.08 V; gb lag 335.6 ps; m half 1367.23 ps at GATE 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: x 2592 ps: delay 3329.07 ps, q end 1.08 V; window delay 3329.07 ps, q end 1.045 V; m 0.8284 0.7859 1.08 V; gb lag 335.6 ps; m half 1367.23 ps at GATE 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: full changes between 2586.6875 ps (fail) and 2587 ps (pass)
dlat_setup slow c0r0: full_changes_n = 1
dlat_setup slow c0r0: full_setup_rise_ps = 2587
dlat_setup slow c0r0: liberty_setup_rise_ps = 2588
dlat_setup slow c0r1: relaxed_ps = 3176.42
dlat_setup slow c0r1: tmax_ps = 0.5
dlat_setup slow c0r1: x 2103 ps: delay 3345.74 ps, q end 1.08 V; window delay 3345.74 ps, q end 1.042 V; m 0.8503 0.7741 1.08 V; gb lag 703.7 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2108 ps (bisection): delay 3336.27 ps, q end 1.08 V; window delay 3336.27 ps, q end 1.043 V; m 0.8508 0.7753 1.08 V; gb lag 703.9 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2108.3125 ps (bisection): delay 3335.69 ps, q end 1.08 V; window delay 3335.69 ps, q end 1.043 V; m 0.8508 0.7753 1.08 V; gb lag 703.9 ps; m half 1367.23 ps at GATE 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2108.625 ps (bisection): delay 3335.12 ps, q end 1.08 V; window delay 3335.12 ps, q end 1.043 V; m 0.8508 0.7754 1.08 V; gb lag 703.9 ps; m half 1367.23 ps at GATE 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2109.25 ps (bisection): delay 3333.97 ps, q end 1.08 V; window delay 3333.97 ps, q end 1.043 V; m 0.8509 0.7756 1.08 V; gb lag 703.9 ps; m half 1367.23 ps at GATE 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2110.5 ps (bisection): delay 3331.69 ps, q end 1.08 V; window delay 3331.69 ps, q end 1.043 V; m 0.851 0.7759 1.08 V; gb lag 703.9 ps; m half 1367.23 ps at GATE 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2113 ps: delay 3327.21 ps, q end 1.08 V; window delay 3327.21 ps, q end 1.043 V; m 0.8512 0.7765 1.08 V; gb lag 704 ps; m half 1367.23 ps at GATE 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: full changes between 2108.3125 ps (fail) and 2108.625 ps (pass)
dlat_setup slow c0r1: full_changes_n = 1
dlat_setup slow c0r1: full_setup_rise_ps = 2108.625
dlat_setup slow c0r1: liberty_setup_rise_ps = 2109
dlat_setup slow c0r2: relaxed_ps = 3176.42
dlat_setup slow c0r2: tmax_ps = 0.5
dlat_setup slow c0r2: x 2109 ps: delay 3338.86 ps, q end 1.08 V; window delay 3338.86 ps, q end 1.08 V; m 0.9061 0.9668 1.08 V; gb lag 1825 ps; m half 1474.93 ps at GATE 0.7039 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2114 ps (bisection): delay 3335.47 ps, q end 1.08 V; window delay 3335.47 ps, q end 1.08 V; m 0.9083 0.9686 1.08 V; gb lag 1825 ps; m half 1472.84 ps at GATE 0.7057 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2114.3125 ps (bisection): delay 3335.26 ps, q end 1.08 V; window delay 3335.26 ps, q end 1.08 V; m 0.9084 0.9688 1.08 V; gb lag 1825 ps; m half 1472.72 ps at GATE 0.7058 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2114.625 ps (bisection): delay 3335.05 ps, q end 1.08 V; window delay 3335.05 ps, q end 1.08 V; m 0.9085 0.9689 1.08 V; gb lag 1825 ps; m half 1472.59 ps at GATE 0.7059 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2115.25 ps (bisection): delay 3334.63 ps, q end 1.08 V; window delay 3334.63 ps, q end 1.08 V; m 0.9088 0.9691 1.08 V; gb lag 1825 ps; m half 1472.33 ps at GATE 0.7062 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2116.5 ps (bisection): delay 3333.8 ps, q end 1.08 V; window delay 3333.8 ps, q end 1.08 V; m 0.9094 0.9695 1.08 V; gb lag 1825 ps; m half 1471.81 ps at GATE 0.7066 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2119 ps: delay 3332.13 ps, q end 1.08 V; window delay 3332.13 ps, q end 1.08 V; m 0.9105 0.9704 1.08 V; gb lag 1826 ps; m half 1470.79 ps at GATE 0.7075 V; full pass, capture pass, window pass
dlat_setup slow c0r2: full changes between 2114.3125 ps (fail) and 2114.625 ps (pass)
dlat_setup slow c0r2: full_changes_n = 1
dlat_setup slow c0r2: full_setup_rise_ps = 2114.625
dlat_setup slow c0r2: liberty_setup_rise_ps = 2115
dlat_setup typ c0r0: relaxed_ps = 1455.17
dlat_setup typ c0r0: tmax_ps = 0.5
dlat_setup typ c0r0: x 1093 ps: delay 1533.26 ps, q end 1.2 V; window delay 1533.26 ps, q end 1.178 V; m 0.8107 0.8405 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1095.5 ps (bisection): delay 1530.54 ps, q end 1.2 V; window delay 1530.54 ps, q end 1.179 V; m 0.8115 0.844 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1096.75 ps (bisection): delay 1529.22 ps, q end 1.2 V; window delay 1529.22 ps, q end 1.179 V; m 0.8119 0.8457 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1097.375 ps (bisection): delay 1528.56 ps, q end 1.2 V; window delay 1528.56 ps, q end 1.179 V; m 0.8121 0.8465 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1097.6875 ps (bisection): delay 1528.24 ps, q end 1.2 V; window delay 1528.24 ps, q end 1.179 V; m 0.8122 0.847 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1098 ps (bisection): delay 1527.91 ps, q end 1.2 V; window delay 1527.91 ps, q end 1.179 V; m 0.8123 0.8474 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: x 1103 ps: delay 1522.91 ps, q end 1.2 V; window delay 1522.91 ps, q end 1.18 V; m 0.8139 0.854 1.2 V; gb lag 165.6 ps; m half 665.034 ps at GATE 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: full changes between 1097.6875 ps (fail) and 1098 ps (pass)
dlat_setup typ c0r0: full_changes_n = 1
dlat_setup typ c0r0: full_setup_rise_ps = 1098
dlat_setup typ c0r0: liberty_setup_rise_ps = 1099
dlat_setup typ c0r1: relaxed_ps = 1455.17
dlat_setup typ c0r1: tmax_ps = 0.5
dlat_setup typ c0r1: x 855 ps: delay 1533.97 ps, q end 1.2 V; window delay 1533.97 ps, q end 1.18 V; m 0.8297 0.8522 1.2 V; gb lag 477.9 ps; m half 671.132 ps at GATE 0.8066 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 860 ps (bisection): delay 1527.99 ps, q end 1.2 V; window delay 1527.99 ps, q end 1.181 V; m 0.8316 0.8592 1.2 V; gb lag 478 ps; m half 670.793 ps at GATE 0.8126 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 860.3125 ps (bisection): delay 1527.63 ps, q end 1.2 V; window delay 1527.63 ps, q end 1.181 V; m 0.8317 0.8596 1.2 V; gb lag 478.1 ps; m half 670.772 ps at GATE 0.813 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 860.625 ps (bisection): delay 1527.27 ps, q end 1.2 V; window delay 1527.27 ps, q end 1.181 V; m 0.8318 0.8601 1.2 V; gb lag 478.1 ps; m half 670.752 ps at GATE 0.8133 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 861.25 ps (bisection): delay 1526.55 ps, q end 1.2 V; window delay 1526.55 ps, q end 1.181 V; m 0.832 0.8609 1.2 V; gb lag 478.1 ps; m half 670.711 ps at GATE 0.8141 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 862.5 ps (bisection): delay 1525.15 ps, q end 1.2 V; window delay 1525.15 ps, q end 1.182 V; m 0.8325 0.8626 1.2 V; gb lag 478.1 ps; m half 670.63 ps at GATE 0.8156 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 865 ps: delay 1522.4 ps, q end 1.2 V; window delay 1522.4 ps, q end 1.182 V; m 0.8334 0.8659 1.2 V; gb lag 478.2 ps; m half 670.47 ps at GATE 0.8186 V; full pass, capture pass, window pass
dlat_setup typ c0r1: full changes between 860 ps (fail) and 860.3125 ps (pass)
dlat_setup typ c0r1: full_changes_n = 1
dlat_setup typ c0r1: full_setup_rise_ps = 860.3125
dlat_setup typ c0r1: liberty_setup_rise_ps = 861
dlat_setup typ c0r2: relaxed_ps = 1455.17
dlat_setup typ c0r2: tmax_ps = 0.5
dlat_setup typ c0r2: x 1912.1 ps: delay 1528.04 ps, q end 1.2 V; window delay 1528.04 ps, q end 1.2 V; m 1.187 1.195 1.2 V; gb lag 1104 ps; m half 738.681 ps at GATE 0.9369 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1912.6 ps (bisection): delay 1527.95 ps, q end 1.2 V; window delay 1527.95 ps, q end 1.2 V; m 1.187 1.195 1.2 V; gb lag 1104 ps; m half 738.585 ps at GATE 0.9371 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1913.1 ps (bisection): delay 1527.85 ps, q end 1.2 V; window delay 1527.85 ps, q end 1.2 V; m 1.187 1.195 1.2 V; gb lag 1104 ps; m half 738.488 ps at GATE 0.9373 V; full pass, capture pass, window pass
dlat_setup typ c0r2: x 1914.1 ps: delay 1527.66 ps, q end 1.2 V; window delay 1527.66 ps, q end 1.2 V; m 1.187 1.195 1.2 V; gb lag 1104 ps; m half 738.296 ps at GATE 0.9376 V; full pass, capture pass, window pass
dlat_setup typ c0r2: full changes between 1912.6 ps (fail) and 1913.1 ps (pass)
dlat_setup typ c0r2: full_changes_n = 1
dlat_setup typ c0r2: full_setup_rise_ps = 1913.1
dlat_setup typ c0r2: liberty_setup_rise_ps = 1912
```
