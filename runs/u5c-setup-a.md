# Run u5c-setup-a

jc_dlat_x1's setup of D rising against GATE falling at slow (ss, 1.08 V,
−40 °C, wcs), a second simulation of liberty/jc_slow.lib's setup_falling
rise_constraint at D slew 0.0186 ns and GATE slew 0.0186, 0.6408 and
2.5074 ns (points c0r0, c0r1, c0r2 as jetclock/char/latch.py names them):

    python -m jetclock setup c0r1 --corner slow     # code and deck of commit e0ad546
    python -m jetclock setup c0r0 --corner slow     # code and deck of commit c5d394b
    python -m jetclock setup c0r2 --corner slow     # code and deck of commit c5d394b

2026-12-23; build/extracted/ copied from the main tree (jc_dlat_x1.spice of
15:53 that day); one ngspice thread a trial, each point run beside one of
run u5c-setup-b.  Each trial is one run of benches/study/dlat_setup.sp
with a longest time step of 1 ps, 20 ns past the characteriser's window.
A sweep in 100 ps steps over the characteriser's bracket, then a bisection
to under 1 ps at each change of each rule's verdict: full (capture band and
5 % push-out against the Liberty's relaxed D→Q, 3176.42 ps, on the whole
run), capture (the band alone), window (the full rule on the figures at the
end of the characteriser's own window).  Each rule changed once at each
point.  In each trial line, m is the latch node when GATE's ramp ends, at
the window's end and at the run's end.

| point | full | capture | window | Liberty |
|---|---|---|---|---|
| c0r0 | 2586.97 ps | 2312.75 ps | 2586.97 ps | 2588 ps |
| c0r1 | 2108.59 ps | 1892.97 ps | 2108.59 ps | 2109 ps |
| c0r2 | 2114.53 ps | 1584.84 ps | 2114.53 ps | 2115 ps |

Each figure is the passing end of its last bracket; the failing end is
0.78 ps below it.

### c0r0

47 swept trials from -531 to 4031 ps and 14 bisection trials.  The 28 swept below 2269 ps failed all three rules, each with Q never crossing 50 % (Q at the run's end below 1 µV); the 14 above 2669 ps passed all three.  The trials between, as printed:

```
dlat_setup slow c0r0: relaxed_ps = 3176.42
dlat_setup slow c0r0: tmax_ps = 1
dlat_setup slow c0r0: x 2269 ps: delay -1e+12 ps, q end 9.565e-07 V; window delay -1e+12 ps, q end 0.05217 V; m 0.7914 0.6618 0.002564 V; full fail, capture fail, window fail
dlat_setup slow c0r0: x 2294 ps (bisection): delay -1e+12 ps, q end 0.2275 V; window delay -1e+12 ps, q end 0.1142 V; m 0.7952 0.6887 0.4538 V; full fail, capture fail, window fail
dlat_setup slow c0r0: x 2306.5 ps (bisection): delay 12308.8 ps, q end 0.696 V; window delay -1e+12 ps, q end 0.1696 V; m 0.797 0.7004 0.5968 V; full fail, capture fail, window fail
dlat_setup slow c0r0: x 2309.625 ps (bisection): delay 9111.77 ps, q end 0.9003 V; window delay -1e+12 ps, q end 0.1874 V; m 0.7974 0.7032 0.6254 V; full fail, capture fail, window fail
dlat_setup slow c0r0: x 2311.1875 ps (bisection): delay 8334.6 ps, q end 0.9502 V; window delay -1e+12 ps, q end 0.197 V; m 0.7977 0.7045 0.6355 V; full fail, capture fail, window fail
dlat_setup slow c0r0: x 2311.96875 ps (bisection): delay 8032.04 ps, q end 0.9656 V; window delay -1e+12 ps, q end 0.2021 V; m 0.7978 0.7052 0.6396 V; full fail, capture fail, window fail
dlat_setup slow c0r0: x 2312.75 ps (bisection): delay 7769.91 ps, q end 0.9774 V; window delay -1e+12 ps, q end 0.2072 V; m 0.7979 0.7058 0.643 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2319 ps (bisection): delay 6466.23 ps, q end 1.019 V; window delay -1e+12 ps, q end 0.2534 V; m 0.7988 0.7109 0.6577 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2369 ps: delay 4280.6 ps, q end 1.065 V; window delay 4280.6 ps, q end 0.8746 V; m 0.8054 0.7401 0.8693 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2469 ps: delay 3574.45 ps, q end 1.08 V; window delay 3574.45 ps, q end 1.033 V; m 0.817 0.761 1.079 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2569 ps: delay 3358.23 ps, q end 1.08 V; window delay 3358.23 ps, q end 1.044 V; m 0.8264 0.781 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2581.5 ps (bisection): delay 3341.77 ps, q end 1.08 V; window delay 3341.77 ps, q end 1.044 V; m 0.8275 0.7837 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2584.625 ps (bisection): delay 3337.89 ps, q end 1.08 V; window delay 3337.89 ps, q end 1.045 V; m 0.8278 0.7844 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2586.1875 ps (bisection): delay 3335.98 ps, q end 1.08 V; window delay 3335.98 ps, q end 1.045 V; m 0.8279 0.7847 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r0: x 2586.96875 ps (bisection): delay 3335.04 ps, q end 1.08 V; window delay 3335.04 ps, q end 1.045 V; m 0.828 0.7849 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: x 2587.75 ps (bisection): delay 3334.09 ps, q end 1.08 V; window delay 3334.09 ps, q end 1.045 V; m 0.828 0.785 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: x 2594 ps (bisection): delay 3326.77 ps, q end 1.08 V; window delay 3326.77 ps, q end 1.045 V; m 0.8285 0.7864 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: x 2619 ps (bisection): delay 3300.59 ps, q end 1.08 V; window delay 3300.59 ps, q end 1.047 V; m 0.8305 0.7919 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: x 2669 ps: delay 3260.17 ps, q end 1.08 V; window delay 3260.17 ps, q end 1.049 V; m 0.8342 0.8047 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r0: full changes between 2586.1875 ps (fail) and 2586.96875 ps (pass)
dlat_setup slow c0r0: full_changes_n = 1
dlat_setup slow c0r0: full_setup_rise_ps = 2586.96875
dlat_setup slow c0r0: capture changes between 2311.96875 ps (fail) and 2312.75 ps (pass)
dlat_setup slow c0r0: capture_changes_n = 1
dlat_setup slow c0r0: capture_setup_rise_ps = 2312.75
dlat_setup slow c0r0: window changes between 2586.1875 ps (fail) and 2586.96875 ps (pass)
dlat_setup slow c0r0: window_changes_n = 1
dlat_setup slow c0r0: window_setup_rise_ps = 2586.96875
dlat_setup slow c0r0: liberty_setup_rise_ps = 2588
```
### c0r1

57 swept trials from -1050 to 4550 ps and 14 bisection trials.  The 29 swept below 1850 ps failed all three rules, each with Q never crossing 50 % (Q at the run's end below 1 µV); the 24 above 2150 ps passed all three.  The trials between, as printed:

```
dlat_setup slow c0r1: relaxed_ps = 3176.42
dlat_setup slow c0r1: tmax_ps = 1
dlat_setup slow c0r1: x 1850 ps: delay -1e+12 ps, q end 5.842e-07 V; window delay -1e+12 ps, q end 0.04909 V; m 0.8237 0.6576 0.001565 V; full fail, capture fail, window fail
dlat_setup slow c0r1: x 1875 ps (bisection): delay -1e+12 ps, q end 0.2209 V; window delay -1e+12 ps, q end 0.114 V; m 0.8268 0.687 0.4512 V; full fail, capture fail, window fail
dlat_setup slow c0r1: x 1887.5 ps (bisection): delay 11561.4 ps, q end 0.7326 V; window delay -1e+12 ps, q end 0.175 V; m 0.8284 0.6998 0.6026 V; full fail, capture fail, window fail
dlat_setup slow c0r1: x 1890.625 ps (bisection): delay 8736.71 ps, q end 0.9271 V; window delay -1e+12 ps, q end 0.1951 V; m 0.8288 0.7028 0.6307 V; full fail, capture fail, window fail
dlat_setup slow c0r1: x 1892.1875 ps (bisection): delay 8021.8 ps, q end 0.9662 V; window delay -1e+12 ps, q end 0.206 V; m 0.8289 0.7043 0.6399 V; full fail, capture fail, window fail
dlat_setup slow c0r1: x 1892.96875 ps (bisection): delay 7740.39 ps, q end 0.9785 V; window delay -1e+12 ps, q end 0.2117 V; m 0.829 0.705 0.6435 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 1893.75 ps (bisection): delay 7495.91 ps, q end 0.9881 V; window delay -1e+12 ps, q end 0.2176 V; m 0.8291 0.7057 0.6465 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 1900 ps (bisection): delay 6265.63 ps, q end 1.023 V; window delay -1e+12 ps, q end 0.2709 V; m 0.8299 0.7112 0.6593 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 1950 ps: delay 4162.76 ps, q end 1.08 V; window delay 4162.76 ps, q end 0.9311 V; m 0.8356 0.7416 0.9424 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2050 ps: delay 3478.26 ps, q end 1.08 V; window delay 3478.26 ps, q end 1.036 V; m 0.8457 0.7622 1.079 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2100 ps (bisection): delay 3351.47 ps, q end 1.08 V; window delay 3351.47 ps, q end 1.042 V; m 0.8501 0.7734 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2106.25 ps (bisection): delay 3339.39 ps, q end 1.08 V; window delay 3339.39 ps, q end 1.042 V; m 0.8506 0.7749 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2107.8125 ps (bisection): delay 3336.47 ps, q end 1.08 V; window delay 3336.47 ps, q end 1.043 V; m 0.8508 0.7752 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r1: x 2108.59375 ps (bisection): delay 3335.03 ps, q end 1.08 V; window delay 3335.03 ps, q end 1.043 V; m 0.8508 0.7754 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2109.375 ps (bisection): delay 3333.59 ps, q end 1.08 V; window delay 3333.59 ps, q end 1.043 V; m 0.8509 0.7756 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2112.5 ps (bisection): delay 3327.95 ps, q end 1.08 V; window delay 3327.95 ps, q end 1.043 V; m 0.8512 0.7764 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2125 ps (bisection): delay 3306.82 ps, q end 1.08 V; window delay 3306.82 ps, q end 1.044 V; m 0.8522 0.7793 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: x 2150 ps: delay 3270.54 ps, q end 1.08 V; window delay 3270.54 ps, q end 1.045 V; m 0.8543 0.7852 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r1: full changes between 2107.8125 ps (fail) and 2108.59375 ps (pass)
dlat_setup slow c0r1: full_changes_n = 1
dlat_setup slow c0r1: full_setup_rise_ps = 2108.59375
dlat_setup slow c0r1: capture changes between 1892.1875 ps (fail) and 1892.96875 ps (pass)
dlat_setup slow c0r1: capture_changes_n = 1
dlat_setup slow c0r1: capture_setup_rise_ps = 1892.96875
dlat_setup slow c0r1: window changes between 2107.8125 ps (fail) and 2108.59375 ps (pass)
dlat_setup slow c0r1: window_changes_n = 1
dlat_setup slow c0r1: window_setup_rise_ps = 2108.59375
dlat_setup slow c0r1: liberty_setup_rise_ps = 2109
```
### c0r2

89 swept trials from -2605 to 6105 ps and 14 bisection trials.  The 41 swept below 1495 ps failed all three rules, each with Q never crossing 50 % (Q at the run's end below 1 µV); the 40 above 2195 ps passed all three.  The trials between, as printed:

```
dlat_setup slow c0r2: relaxed_ps = 3176.42
dlat_setup slow c0r2: tmax_ps = 1
dlat_setup slow c0r2: x 1495 ps: delay -1e+12 ps, q end 4.139e-10 V; window delay -1e+12 ps, q end 0.003428 V; m 0.7633 0.6048 1.056e-06 V; full fail, capture fail, window fail
dlat_setup slow c0r2: x 1545 ps (bisection): delay -1e+12 ps, q end 1.069e-07 V; window delay -1e+12 ps, q end 0.04395 V; m 0.7694 0.6662 0.0002878 V; full fail, capture fail, window fail
dlat_setup slow c0r2: x 1570 ps (bisection): delay -1e+12 ps, q end 0.2425 V; window delay -1e+12 ps, q end 0.1156 V; m 0.7731 0.6957 0.4334 V; full fail, capture fail, window fail
dlat_setup slow c0r2: x 1582.5 ps (bisection): delay 8698.53 ps, q end 0.9162 V; window delay -1e+12 ps, q end 0.1873 V; m 0.7751 0.7088 0.6229 V; full fail, capture fail, window fail
dlat_setup slow c0r2: x 1584.0625 ps (bisection): delay 7974.89 ps, q end 0.9673 V; window delay -1e+12 ps, q end 0.1991 V; m 0.7754 0.7103 0.6368 V; full fail, capture fail, window fail
dlat_setup slow c0r2: x 1584.84375 ps (bisection): delay 7702.5 ps, q end 0.9819 V; window delay -1e+12 ps, q end 0.2053 V; m 0.7755 0.7111 0.642 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1585.625 ps (bisection): delay 7470.18 ps, q end 0.9927 V; window delay -1e+12 ps, q end 0.2117 V; m 0.7757 0.7118 0.6461 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1588.75 ps (bisection): delay 6795.6 ps, q end 1.017 V; window delay -1e+12 ps, q end 0.2394 V; m 0.7762 0.7148 0.6562 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1595 ps: delay 6035.61 ps, q end 1.034 V; window delay -1e+12 ps, q end 0.3063 V; m 0.7773 0.7205 0.667 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1695 ps: delay 4100.02 ps, q end 1.08 V; window delay 4100.02 ps, q end 1.03 V; m 0.7962 0.7608 1.079 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1795 ps: delay 3729.8 ps, q end 1.08 V; window delay 3729.8 ps, q end 1.046 V; m 0.8175 0.788 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1895 ps: delay 3540.74 ps, q end 1.08 V; window delay 3540.74 ps, q end 1.058 V; m 0.8326 0.8452 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 1995 ps: delay 3429.96 ps, q end 1.08 V; window delay 3429.96 ps, q end 1.074 V; m 0.8601 0.9134 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2095 ps: delay 3348.63 ps, q end 1.08 V; window delay 3348.63 ps, q end 1.08 V; m 0.8998 0.9616 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2107.5 ps (bisection): delay 3339.85 ps, q end 1.08 V; window delay 3339.85 ps, q end 1.08 V; m 0.9054 0.9663 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2113.75 ps (bisection): delay 3335.59 ps, q end 1.08 V; window delay 3335.59 ps, q end 1.08 V; m 0.9082 0.9686 1.08 V; full fail, capture pass, window fail
dlat_setup slow c0r2: x 2114.53125 ps (bisection): delay 3335.07 ps, q end 1.08 V; window delay 3335.07 ps, q end 1.08 V; m 0.9085 0.9688 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2115.3125 ps (bisection): delay 3334.54 ps, q end 1.08 V; window delay 3334.54 ps, q end 1.08 V; m 0.9089 0.9691 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2116.875 ps (bisection): delay 3333.5 ps, q end 1.08 V; window delay 3333.5 ps, q end 1.08 V; m 0.9096 0.9697 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2120 ps (bisection): delay 3331.43 ps, q end 1.08 V; window delay 3331.43 ps, q end 1.08 V; m 0.9109 0.9708 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2145 ps (bisection): delay 3315.61 ps, q end 1.08 V; window delay 3315.61 ps, q end 1.08 V; m 0.9216 0.979 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r2: x 2195 ps: delay 3287.5 ps, q end 1.08 V; window delay 3287.5 ps, q end 1.08 V; m 0.9413 0.9932 1.08 V; full pass, capture pass, window pass
dlat_setup slow c0r2: full changes between 2113.75 ps (fail) and 2114.53125 ps (pass)
dlat_setup slow c0r2: full_changes_n = 1
dlat_setup slow c0r2: full_setup_rise_ps = 2114.53125
dlat_setup slow c0r2: capture changes between 1584.0625 ps (fail) and 1584.84375 ps (pass)
dlat_setup slow c0r2: capture_changes_n = 1
dlat_setup slow c0r2: capture_setup_rise_ps = 1584.84375
dlat_setup slow c0r2: window changes between 2113.75 ps (fail) and 2114.53125 ps (pass)
dlat_setup slow c0r2: window_changes_n = 1
dlat_setup slow c0r2: window_setup_rise_ps = 2114.53125
dlat_setup slow c0r2: liberty_setup_rise_ps = 2115
```
