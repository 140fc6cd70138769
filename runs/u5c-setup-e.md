# Run u5c-setup-e

    python -m pytest -v tests/test_setup_second.py -k second_simulation

Commit 03a809d, 2026-12-23, the build/extracted/ of runs u5c-setup-a to -d,
one ngspice thread; 35.6 s.  Two trials of benches/study/dlat_setup.sp at
slow, D slew 0.0186 ns, GATE slew 0.6408 ns, 1 ps longest step, each 5 ps
from liberty/jc_slow.lib's 2109 ps, judged against its relaxed D→Q of
3176.42 ps (at most 3335.24 ps):

| x | delay_ps | q_end_v | verdict |
|---|---|---|---|
| 2104 ps | 3343.66 | 1.08 | fail |
| 2114 ps | 3325.29 | 1.08 | pass |

```
tests/test_setup_second.py::test_the_slow_middle_point_against_a_second_simulation PASSED [100%]
====================== 1 passed, 44 deselected in 35.56s =======================
```

The whole suite at commit 8a26de7 with this file: 782 passed, 2 xfailed in
216 s.
