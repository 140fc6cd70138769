# Run u5c-setup-b

As run u5c-setup-a, at typ (tt, 1.20 V, 25 °C), against liberty/jc_typ.lib
(relaxed D→Q 1455.17 ps):

    python -m jetclock setup c0r1 --corner typ      # code and deck of commit 3794310
    python -m jetclock setup c0r0 --corner typ      # code and deck of commit e0ad546
    python -m jetclock setup c0r2 --corner typ      # code and deck of commit c5d394b

2026-12-23, the same build/extracted/.  At c0r0 the sweep of commit
e0ad546 took its last step past the bracket's end: 4069 ps, not 4031 ps
(fixed in c5d394b); every trial from 1169 ps up passed.  Each rule changed
once at each point.

| point | full | capture | window | Liberty |
|---|---|---|---|---|
| c0r0 | 1098.69 ps | 959.63 ps | 1098.69 ps | 1099 ps |
| c0r1 | 860.16 ps | 732.81 ps | 860.16 ps | 861 ps |
| c0r2 | 1912.97 ps | 716.88 ps | 1912.97 ps | 1912 ps |

### c0r0

47 swept trials from -531 to 4069 ps and 14 bisection trials.  The 14 swept below 869 ps failed all three rules, each with Q never crossing 50 % (Q at the run's end below 1 µV); the 29 above 1169 ps passed all three.  The trials between, as printed:

```
dlat_setup typ c0r0: relaxed_ps = 1455.17
dlat_setup typ c0r0: tmax_ps = 1
dlat_setup typ c0r0: x 869 ps: delay -1e+12 ps, q end 5.052e-09 V; window delay -1e+12 ps, q end 0.00453 V; m 0.7149 0.3755 1.204e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r0: x 919 ps (bisection): delay -1e+12 ps, q end 5.051e-09 V; window delay -1e+12 ps, q end 0.1397 V; m 0.7406 0.5084 1.254e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r0: x 944 ps (bisection): delay 2945.8 ps, q end 1.069e-06 V; window delay 2945.8 ps, q end 0.6184 V; m 0.7526 0.5964 1.356e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r0: x 956.5 ps (bisection): delay 2258.48 ps, q end 1.537e-06 V; window delay 2258.48 ps, q end 1.021 V; m 0.7583 0.6308 2.05e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r0: x 958.0625 ps (bisection): delay 2219.46 ps, q end 2.04e-06 V; window delay 2219.46 ps, q end 1.041 V; m 0.759 0.6343 5.546e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r0: x 958.84375 ps (bisection): delay 2201.38 ps, q end 5.034e-06 V; window delay 2201.38 ps, q end 1.048 V; m 0.7594 0.636 0.003254 V; full fail, capture fail, window fail
dlat_setup typ c0r0: x 959.625 ps (bisection): delay 2184.14 ps, q end 1.2 V; window delay 2184.14 ps, q end 1.056 V; m 0.7597 0.6376 1.196 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 962.75 ps (bisection): delay 2122.41 ps, q end 1.2 V; window delay 2122.41 ps, q end 1.077 V; m 0.7611 0.6437 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 969 ps: delay 2024.67 ps, q end 1.2 V; window delay 2024.67 ps, q end 1.104 V; m 0.7639 0.654 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1069 ps: delay 1565.05 ps, q end 1.2 V; window delay 1565.05 ps, q end 1.174 V; m 0.8028 0.803 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1094 ps (bisection): delay 1532.34 ps, q end 1.2 V; window delay 1532.34 ps, q end 1.179 V; m 0.811 0.8418 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1097.125 ps (bisection): delay 1529 ps, q end 1.2 V; window delay 1529 ps, q end 1.179 V; m 0.812 0.8461 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1097.90625 ps (bisection): delay 1528.19 ps, q end 1.2 V; window delay 1528.19 ps, q end 1.179 V; m 0.8123 0.8472 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r0: x 1098.6875 ps (bisection): delay 1527.39 ps, q end 1.2 V; window delay 1527.39 ps, q end 1.179 V; m 0.8125 0.8482 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: x 1100.25 ps (bisection): delay 1525.8 ps, q end 1.2 V; window delay 1525.8 ps, q end 1.18 V; m 0.813 0.8503 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: x 1106.5 ps (bisection): delay 1519.8 ps, q end 1.2 V; window delay 1519.8 ps, q end 1.181 V; m 0.815 0.8584 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: x 1119 ps (bisection): delay 1509.21 ps, q end 1.2 V; window delay 1509.21 ps, q end 1.183 V; m 0.8188 0.8732 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: x 1169 ps: delay 1480.85 ps, q end 1.2 V; window delay 1480.85 ps, q end 1.191 V; m 0.8331 0.92 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r0: full changes between 1097.90625 ps (fail) and 1098.6875 ps (pass)
dlat_setup typ c0r0: full_changes_n = 1
dlat_setup typ c0r0: full_setup_rise_ps = 1098.6875
dlat_setup typ c0r0: capture changes between 958.84375 ps (fail) and 959.625 ps (pass)
dlat_setup typ c0r0: capture_changes_n = 1
dlat_setup typ c0r0: capture_setup_rise_ps = 959.625
dlat_setup typ c0r0: window changes between 1097.90625 ps (fail) and 1098.6875 ps (pass)
dlat_setup typ c0r0: window_changes_n = 1
dlat_setup typ c0r0: window_setup_rise_ps = 1098.6875
dlat_setup typ c0r0: liberty_setup_rise_ps = 1099
```
### c0r1

57 swept trials from -1050 to 4550 ps and 14 bisection trials.  The 17 swept below 650 ps failed all three rules, each with Q never crossing 50 % (Q at the run's end below 1 µV); the 36 above 950 ps passed all three.  The trials between, as printed:

```
dlat_setup typ c0r1: relaxed_ps = 1455.17
dlat_setup typ c0r1: tmax_ps = 1
dlat_setup typ c0r1: x 650 ps: delay -1e+12 ps, q end 5.052e-09 V; window delay -1e+12 ps, q end 0.003665 V; m 0.7463 0.3586 1.2e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r1: x 700 ps (bisection): delay -1e+12 ps, q end 5.051e-09 V; window delay -1e+12 ps, q end 0.1398 V; m 0.769 0.5081 1.254e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r1: x 725 ps (bisection): delay 2488.47 ps, q end 1.155e-06 V; window delay 2488.47 ps, q end 0.8512 V; m 0.779 0.6137 1.452e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r1: x 731.25 ps (bisection): delay 2240.83 ps, q end 1.73e-06 V; window delay 2240.83 ps, q end 1.038 V; m 0.7814 0.6339 2.723e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r1: x 732.03125 ps (bisection): delay 2218.85 ps, q end 2.337e-06 V; window delay 2218.85 ps, q end 1.048 V; m 0.7817 0.636 0.0001203 V; full fail, capture fail, window fail
dlat_setup typ c0r1: x 732.8125 ps (bisection): delay 2198.13 ps, q end 1.2 V; window delay 2198.13 ps, q end 1.056 V; m 0.7821 0.6381 1.186 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 734.375 ps (bisection): delay 2160.05 ps, q end 1.2 V; window delay 2160.05 ps, q end 1.071 V; m 0.7827 0.642 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 737.5 ps (bisection): delay 2094.61 ps, q end 1.2 V; window delay 2094.61 ps, q end 1.091 V; m 0.7839 0.6489 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 750 ps: delay 1917.92 ps, q end 1.2 V; window delay 1917.92 ps, q end 1.13 V; m 0.7889 0.6699 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 850 ps: delay 1540.37 ps, q end 1.2 V; window delay 1540.37 ps, q end 1.179 V; m 0.8279 0.8447 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 856.25 ps (bisection): delay 1532.43 ps, q end 1.2 V; window delay 1532.43 ps, q end 1.18 V; m 0.8302 0.8539 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 859.375 ps (bisection): delay 1528.7 ps, q end 1.2 V; window delay 1528.7 ps, q end 1.181 V; m 0.8313 0.8583 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r1: x 860.15625 ps (bisection): delay 1527.8 ps, q end 1.2 V; window delay 1527.8 ps, q end 1.181 V; m 0.8316 0.8594 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 860.9375 ps (bisection): delay 1526.9 ps, q end 1.2 V; window delay 1526.9 ps, q end 1.181 V; m 0.8319 0.8605 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 862.5 ps (bisection): delay 1525.13 ps, q end 1.2 V; window delay 1525.13 ps, q end 1.182 V; m 0.8325 0.8626 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 875 ps (bisection): delay 1512.26 ps, q end 1.2 V; window delay 1512.26 ps, q end 1.184 V; m 0.837 0.8784 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 900 ps (bisection): delay 1491.96 ps, q end 1.2 V; window delay 1491.96 ps, q end 1.188 V; m 0.8458 0.9051 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r1: x 950 ps: delay 1466.63 ps, q end 1.2 V; window delay 1466.63 ps, q end 1.195 V; m 0.8632 0.9454 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r1: full changes between 859.375 ps (fail) and 860.15625 ps (pass)
dlat_setup typ c0r1: full_changes_n = 1
dlat_setup typ c0r1: full_setup_rise_ps = 860.15625
dlat_setup typ c0r1: capture changes between 732.03125 ps (fail) and 732.8125 ps (pass)
dlat_setup typ c0r1: capture_changes_n = 1
dlat_setup typ c0r1: capture_setup_rise_ps = 732.8125
dlat_setup typ c0r1: window changes between 859.375 ps (fail) and 860.15625 ps (pass)
dlat_setup typ c0r1: window_changes_n = 1
dlat_setup typ c0r1: window_setup_rise_ps = 860.15625
dlat_setup typ c0r1: liberty_setup_rise_ps = 861
```
### c0r2

89 swept trials from -2605 to 6105 ps and 14 bisection trials.  The 33 swept below 695 ps failed all three rules, each with Q never crossing 50 % (Q at the run's end below 1 µV); the 42 above 1995 ps passed all three.  The trials between, as printed:

```
dlat_setup typ c0r2: relaxed_ps = 1455.17
dlat_setup typ c0r2: tmax_ps = 1
dlat_setup typ c0r2: x 695 ps: delay -1e+12 ps, q end 5.051e-09 V; window delay -1e+12 ps, q end 0.1793 V; m 0.6126 0.4633 1.25e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r2: x 707.5 ps (bisection): delay 3157.33 ps, q end 1.049e-06 V; window delay 3157.33 ps, q end 0.8809 V; m 0.6392 0.5752 1.338e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r2: x 713.75 ps (bisection): delay 2796.82 ps, q end 1.297e-06 V; window delay 2796.82 ps, q end 1.079 V; m 0.6521 0.6131 1.628e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r2: x 715.3125 ps (bisection): delay 2742.12 ps, q end 1.545e-06 V; window delay 2742.12 ps, q end 1.094 V; m 0.6552 0.6199 2.057e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r2: x 716.09375 ps (bisection): delay 2717.53 ps, q end 1.946e-06 V; window delay 2717.53 ps, q end 1.1 V; m 0.6567 0.623 4.305e-05 V; full fail, capture fail, window fail
dlat_setup typ c0r2: x 716.875 ps (bisection): delay 2694.5 ps, q end 1.2 V; window delay 2694.5 ps, q end 1.105 V; m 0.6581 0.6259 1.182 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 720 ps (bisection): delay 2614.89 ps, q end 1.2 V; window delay 2614.89 ps, q end 1.121 V; m 0.6635 0.6359 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 745 ps (bisection): delay 2286.31 ps, q end 1.2 V; window delay 2286.31 ps, q end 1.164 V; m 0.6988 0.7046 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 795 ps: delay 2035.46 ps, q end 1.2 V; window delay 2035.46 ps, q end 1.189 V; m 0.7398 0.8921 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 895 ps: delay 1836.93 ps, q end 1.2 V; window delay 1836.93 ps, q end 1.2 V; m 0.8606 1.023 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 995 ps: delay 1751.07 ps, q end 1.2 V; window delay 1751.07 ps, q end 1.2 V; m 0.9447 1.077 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1095 ps: delay 1701.62 ps, q end 1.2 V; window delay 1701.62 ps, q end 1.2 V; m 1.008 1.113 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1195 ps: delay 1668.38 ps, q end 1.2 V; window delay 1668.38 ps, q end 1.2 V; m 1.058 1.139 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1295 ps: delay 1643.43 ps, q end 1.2 V; window delay 1643.43 ps, q end 1.2 V; m 1.097 1.158 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1395 ps: delay 1622.8 ps, q end 1.2 V; window delay 1622.8 ps, q end 1.2 V; m 1.127 1.171 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1495 ps: delay 1604.19 ps, q end 1.2 V; window delay 1604.19 ps, q end 1.2 V; m 1.148 1.179 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1595 ps: delay 1586.27 ps, q end 1.2 V; window delay 1586.27 ps, q end 1.2 V; m 1.163 1.185 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1695 ps: delay 1568.35 ps, q end 1.2 V; window delay 1568.35 ps, q end 1.2 V; m 1.173 1.189 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1795 ps: delay 1550.08 ps, q end 1.2 V; window delay 1550.08 ps, q end 1.2 V; m 1.18 1.192 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1895 ps: delay 1531.3 ps, q end 1.2 V; window delay 1531.3 ps, q end 1.2 V; m 1.186 1.194 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1907.5 ps (bisection): delay 1528.91 ps, q end 1.2 V; window delay 1528.91 ps, q end 1.2 V; m 1.186 1.195 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1910.625 ps (bisection): delay 1528.31 ps, q end 1.2 V; window delay 1528.31 ps, q end 1.2 V; m 1.187 1.195 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1912.1875 ps (bisection): delay 1528.01 ps, q end 1.2 V; window delay 1528.01 ps, q end 1.2 V; m 1.187 1.195 1.2 V; full fail, capture pass, window fail
dlat_setup typ c0r2: x 1912.96875 ps (bisection): delay 1527.86 ps, q end 1.2 V; window delay 1527.86 ps, q end 1.2 V; m 1.187 1.195 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r2: x 1913.75 ps (bisection): delay 1527.71 ps, q end 1.2 V; window delay 1527.71 ps, q end 1.2 V; m 1.187 1.195 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r2: x 1920 ps (bisection): delay 1526.51 ps, q end 1.2 V; window delay 1526.51 ps, q end 1.2 V; m 1.187 1.195 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r2: x 1945 ps (bisection): delay 1521.69 ps, q end 1.2 V; window delay 1521.69 ps, q end 1.2 V; m 1.188 1.195 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r2: x 1995 ps: delay 1511.92 ps, q end 1.2 V; window delay 1511.92 ps, q end 1.2 V; m 1.19 1.196 1.2 V; full pass, capture pass, window pass
dlat_setup typ c0r2: full changes between 1912.1875 ps (fail) and 1912.96875 ps (pass)
dlat_setup typ c0r2: full_changes_n = 1
dlat_setup typ c0r2: full_setup_rise_ps = 1912.96875
dlat_setup typ c0r2: capture changes between 716.09375 ps (fail) and 716.875 ps (pass)
dlat_setup typ c0r2: capture_changes_n = 1
dlat_setup typ c0r2: capture_setup_rise_ps = 716.875
dlat_setup typ c0r2: window changes between 1912.1875 ps (fail) and 1912.96875 ps (pass)
dlat_setup typ c0r2: window_changes_n = 1
dlat_setup typ c0r2: window_setup_rise_ps = 1912.96875
dlat_setup typ c0r2: liberty_setup_rise_ps = 1912
```
