# Breakpoint step at ss_n40C_1v60

Written by `reports/meta_step_report.py` from the comparison run run-20261221T101441Z (record `reports/meta_step_ss_n40C_1v60.json`). For each cell of CI's sample and data direction, the balance search ran with the breakpoint step (a breakpoint at least every 0.5 ps from 50 ps before a point's first edge to 50 ps past the far delay after each clock edge, and a maximum step of tau/100 elsewhere) and then with the fixed 0.5 ps step throughout, in a 2 ps bracket around the first, and the same deltas from each step's own balance offset then ran with each step. The breakpoint step stands at a corner only where every direction has at least 10 compared points, each within 0.2% of tau of the fixed step's delay, and no erratic point (one that either step left without the new value).

Verdict at ss_n40C_1v60: the breakpoint step is not kept, and the corner keeps 0.5 ps; the largest difference was 0.4960% of tau.

### `fs_tg_dff_1`, rise

tau_ic 2141.4 ps; balance offset 67.6580092 ps with the fixed step and 67.6590063 ps with the breakpoint step. Transient time of the session: 425 s with the fixed step and 54 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 4.28e-09 | new | 417.217 | new | 417.216 | -0.0001 |
| 8.67e-10 | new | 417.217 | new | 417.216 | -0.0001 |
| 1.75e-10 | new | 417.125 | new | 417.124 | -0.0001 |
| 3.55e-11 | new | 447.842 | new | 447.842 | -0.0000 |
| 7.19e-12 | new | 486.390 | new | 486.423 | +0.0015 |
| 1.45e-12 | new | 905.828 | new | 905.476 | -0.0164 |
| 2.94e-13 | new | 2436.905 | new | 2436.417 | -0.0228 |
| 5.96e-14 | new | 5236.258 | new | 5236.157 | -0.0047 |
| 1.21e-14 | new | 8532.083 | new | 8532.362 | +0.0130 |
| 2.44e-15 | new | 11968.360 | new | 11967.740 | -0.0290 |
| 4.94e-16 | new | 15442.040 | new | 15441.440 | -0.0280 |
| 1e-16 | new | 18919.560 | new | 18918.780 | -0.0364 |

### `fs_tg_dff_1`, fall

tau_ic 2141.4 ps; balance offset 192.027569 ps with the fixed step and 192.029894 ps with the breakpoint step. Transient time of the session: 425 s with the fixed step and 54 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 4.28e-09 | new | 349.028 | new | 349.027 | -0.0000 |
| 8.67e-10 | new | 349.027 | new | 349.026 | -0.0000 |
| 1.75e-10 | new | 346.696 | new | 346.696 | -0.0000 |
| 3.55e-11 | new | 381.997 | new | 381.995 | -0.0001 |
| 7.19e-12 | new | 2443.625 | new | 2442.116 | -0.0705 |
| 1.45e-12 | new | 5265.665 | new | 5263.992 | -0.0781 |
| 2.94e-13 | new | 8003.219 | new | 8001.985 | -0.0576 |
| 5.96e-14 | new | 11124.020 | new | 11121.800 | -0.1037 |
| 1.21e-14 | new | 14378.210 | new | 14375.900 | -0.1079 |
| 2.44e-15 | new | 17705.750 | new | 17703.940 | -0.0845 |
| 4.94e-16 | new | 21070.710 | new | 21068.650 | -0.0962 |
| 1e-16 | new | 24448.290 | new | 24446.720 | -0.0733 |

### `sky130_fd_sc_hd__dfxtp_1`, rise

tau_ic 3114.7 ps; balance offset 84.3058189 ps with the fixed step and 84.3027521 ps with the breakpoint step. Transient time of the session: 597 s with the fixed step and 78 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 6.23e-09 | new | 556.259 | new | 556.259 | -0.0000 |
| 1.22e-09 | new | 556.260 | new | 556.259 | -0.0000 |
| 2.38e-10 | new | 557.513 | new | 557.513 | -0.0000 |
| 4.66e-11 | new | 640.365 | new | 640.539 | +0.0056 |
| 9.12e-12 | new | 765.100 | new | 765.426 | +0.0105 |
| 1.78e-12 | new | 1457.746 | new | 1457.437 | -0.0099 |
| 3.49e-13 | new | 3983.842 | new | 3983.489 | -0.0113 |
| 6.83e-14 | new | 8115.676 | new | 8114.527 | -0.0369 |
| 1.34e-14 | new | 12969.920 | new | 12969.060 | -0.0276 |
| 2.61e-15 | new | 18062.000 | new | 18060.590 | -0.0453 |
| 5.11e-16 | new | 23207.760 | new | 23206.730 | -0.0331 |
| 1e-16 | new | 28357.890 | new | 28356.590 | -0.0417 |

### `sky130_fd_sc_hd__dfxtp_1`, fall

tau_ic 3114.7 ps; balance offset 215.243823 ps with the fixed step and 215.241258 ps with the breakpoint step. Transient time of the session: 576 s with the fixed step and 83 s with the breakpoint step. Verdict: not kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 6.23e-09 | new | 596.006 | new | 596.005 | -0.0000 |
| 1.22e-09 | new | 596.005 | new | 596.004 | -0.0000 |
| 2.38e-10 | new | 591.419 | new | 591.418 | -0.0000 |
| 4.66e-11 | new | 659.889 | new | 659.800 | -0.0028 |
| 9.12e-12 | new | 1576.530 | new | 1573.564 | -0.0952 |
| 1.78e-12 | new | 3118.624 | new | 3113.394 | -0.1679 |
| 3.49e-13 | new | 5957.927 | new | 5950.473 | -0.2393 |
| 6.83e-14 | new | 10158.580 | new | 10148.920 | -0.3101 |
| 1.34e-14 | new | 15043.090 | new | 15032.350 | -0.3448 |
| 2.61e-15 | new | 20025.520 | new | 20010.070 | -0.4960 |
| 5.11e-16 | new | 24991.710 | new | 24980.320 | -0.3657 |
| 1e-16 | new | 29992.620 | new | 29980.050 | -0.4036 |
