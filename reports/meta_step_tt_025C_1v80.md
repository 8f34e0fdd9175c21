# Breakpoint step at tt_025C_1v80

Written by `reports/meta_step_report.py` from the comparison run run-20261221T105100Z (record `reports/meta_step_tt_025C_1v80.json`). For each cell of CI's sample and data direction, the balance search ran with the breakpoint step (a breakpoint at least every 0.5 ps from 50 ps before a point's first edge to 50 ps past the far delay after each clock edge, and a maximum step of tau/100 elsewhere) and then with the fixed 0.5 ps step throughout, in a 2 ps bracket around the first, and the same deltas from each step's own balance offset then ran with each step. The breakpoint step stands at a corner only where every direction has at least 10 compared points, each within 0.2% of tau of the fixed step's delay, and no erratic point (one that either step left without the new value).

Verdict at tt_025C_1v80: the breakpoint step is kept; the largest difference was 0.1594% of tau.

### `fs_tg_dff_1`, rise

tau_ic 54.5 ps; balance offset 41.6987463 ps with the fixed step and 41.6987918 ps with the breakpoint step. Transient time of the session: 10 s with the fixed step and 24 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.09e-10 | new | 232.234 | new | 232.232 | -0.0040 |
| 3.08e-11 | new | 237.004 | new | 237.003 | -0.0029 |
| 8.71e-12 | new | 247.590 | new | 247.589 | -0.0018 |
| 2.46e-12 | new | 266.170 | new | 266.168 | -0.0026 |
| 6.95e-13 | new | 314.981 | new | 314.979 | -0.0037 |
| 1.96e-13 | new | 380.393 | new | 380.395 | +0.0033 |
| 5.55e-14 | new | 445.377 | new | 445.398 | +0.0380 |
| 1.57e-14 | new | 511.135 | new | 511.145 | +0.0182 |
| 4.43e-15 | new | 577.533 | new | 577.548 | +0.0283 |
| 1.25e-15 | new | 644.336 | new | 644.360 | +0.0446 |
| 3.54e-16 | new | 711.417 | new | 711.433 | +0.0299 |
| 1e-16 | new | 778.688 | new | 778.704 | +0.0299 |

### `fs_tg_dff_1`, fall

tau_ic 54.5 ps; balance offset 89.6148221 ps with the fixed step and 89.6157974 ps with the breakpoint step. Transient time of the session: 10 s with the fixed step and 25 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.09e-10 | new | 205.671 | new | 205.668 | -0.0044 |
| 3.08e-11 | new | 208.390 | new | 208.388 | -0.0042 |
| 8.71e-12 | new | 236.400 | new | 236.398 | -0.0037 |
| 2.46e-12 | new | 295.339 | new | 295.336 | -0.0055 |
| 6.95e-13 | new | 359.370 | new | 359.364 | -0.0117 |
| 1.96e-13 | new | 419.909 | new | 419.905 | -0.0070 |
| 5.55e-14 | new | 480.242 | new | 480.245 | +0.0050 |
| 1.57e-14 | new | 541.703 | new | 541.707 | +0.0072 |
| 4.43e-15 | new | 603.867 | new | 603.863 | -0.0075 |
| 1.25e-15 | new | 666.408 | new | 666.404 | -0.0057 |
| 3.54e-16 | new | 729.045 | new | 729.036 | -0.0154 |
| 1e-16 | new | 791.607 | new | 791.583 | -0.0448 |

### `sky130_fd_sc_hd__dfxtp_1`, rise

tau_ic 72.1 ps; balance offset 43.776087 ps with the fixed step and 43.7765268 ps with the breakpoint step. Transient time of the session: 18 s with the fixed step and 34 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.44e-10 | new | 312.201 | new | 312.199 | -0.0024 |
| 3.97e-11 | new | 329.743 | new | 329.742 | -0.0014 |
| 1.09e-11 | new | 369.204 | new | 369.203 | -0.0012 |
| 3.02e-12 | new | 399.936 | new | 399.935 | -0.0011 |
| 8.31e-13 | new | 450.444 | new | 450.442 | -0.0019 |
| 2.29e-13 | new | 535.940 | new | 535.947 | +0.0089 |
| 6.3e-14 | new | 624.387 | new | 624.393 | +0.0080 |
| 1.74e-14 | new | 713.241 | new | 713.356 | +0.1594 |
| 4.78e-15 | new | 803.053 | new | 803.105 | +0.0729 |
| 1.32e-15 | new | 893.394 | new | 893.387 | -0.0089 |
| 3.63e-16 | new | 984.030 | new | 984.022 | -0.0107 |
| 1e-16 | new | 1074.913 | new | 1074.909 | -0.0055 |

### `sky130_fd_sc_hd__dfxtp_1`, fall

tau_ic 72.1 ps; balance offset 101.561762 ps with the fixed step and 101.56319 ps with the breakpoint step. Transient time of the session: 19 s with the fixed step and 31 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.44e-10 | new | 317.712 | new | 317.710 | -0.0026 |
| 3.97e-11 | new | 324.484 | new | 324.481 | -0.0030 |
| 1.09e-11 | new | 360.244 | new | 360.242 | -0.0033 |
| 3.02e-12 | new | 420.442 | new | 420.440 | -0.0037 |
| 8.31e-13 | new | 487.074 | new | 487.072 | -0.0029 |
| 2.29e-13 | new | 559.534 | new | 559.538 | +0.0055 |
| 6.3e-14 | new | 637.258 | new | 637.257 | -0.0021 |
| 1.74e-14 | new | 718.362 | new | 718.356 | -0.0087 |
| 4.78e-15 | new | 801.370 | new | 801.364 | -0.0085 |
| 1.32e-15 | new | 885.233 | new | 885.226 | -0.0086 |
| 3.63e-16 | new | 969.293 | new | 969.286 | -0.0089 |
| 1e-16 | new | 1053.172 | new | 1053.164 | -0.0111 |
