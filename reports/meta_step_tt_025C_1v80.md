# Breakpoint step at tt_025C_1v80

Written by `reports/meta_step_report.py` from the comparison run run-20261221T085903Z (record `reports/meta_step_tt_025C_1v80.json`). For each cell of CI's sample and data direction, the balance search ran with the breakpoint step (a breakpoint at least every 0.5 ps from 50 ps before a point's first edge to 50 ps after its last, and a maximum step of tau/100 elsewhere) and then with the fixed 0.5 ps step throughout, in a 2 ps bracket around the first, and the same deltas from each step's own balance offset then ran with each step. The breakpoint step stands at a corner only where every direction has at least 10 compared points, each within 0.2% of tau of the fixed step's delay, and no erratic point (one that either step left without the new value).

Verdict at tt_025C_1v80: the breakpoint step is kept; the largest difference was 0.1601% of tau.

### `fs_tg_dff_1`, rise

tau_ic 54.5 ps; balance offset 41.6987463 ps with the fixed step and 41.6987594 ps with the breakpoint step. Transient time of the session: 10 s with the fixed step and 16 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.09e-10 | new | 232.234 | new | 232.233 | -0.0018 |
| 3.08e-11 | new | 237.004 | new | 237.004 | -0.0011 |
| 8.71e-12 | new | 247.590 | new | 247.590 | -0.0004 |
| 2.46e-12 | new | 266.170 | new | 266.170 | +0.0011 |
| 6.95e-13 | new | 314.981 | new | 314.983 | +0.0037 |
| 1.96e-13 | new | 380.393 | new | 380.397 | +0.0068 |
| 5.55e-14 | new | 445.377 | new | 445.399 | +0.0398 |
| 1.57e-14 | new | 511.135 | new | 511.144 | +0.0165 |
| 4.43e-15 | new | 577.533 | new | 577.548 | +0.0283 |
| 1.25e-15 | new | 644.336 | new | 644.366 | +0.0561 |
| 3.54e-16 | new | 711.417 | new | 711.444 | +0.0493 |
| 1e-16 | new | 778.688 | new | 778.714 | +0.0488 |

### `fs_tg_dff_1`, fall

tau_ic 54.5 ps; balance offset 89.6148221 ps with the fixed step and 89.6157845 ps with the breakpoint step. Transient time of the session: 10 s with the fixed step and 19 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.09e-10 | new | 205.671 | new | 205.670 | -0.0015 |
| 3.08e-11 | new | 208.390 | new | 208.389 | -0.0017 |
| 8.71e-12 | new | 236.400 | new | 236.400 | -0.0011 |
| 2.46e-12 | new | 295.339 | new | 295.340 | +0.0007 |
| 6.95e-13 | new | 359.370 | new | 359.368 | -0.0035 |
| 1.96e-13 | new | 419.909 | new | 419.909 | +0.0007 |
| 5.55e-14 | new | 480.242 | new | 480.249 | +0.0127 |
| 1.57e-14 | new | 541.703 | new | 541.711 | +0.0145 |
| 4.43e-15 | new | 603.867 | new | 603.867 | -0.0002 |
| 1.25e-15 | new | 666.408 | new | 666.409 | +0.0029 |
| 3.54e-16 | new | 729.045 | new | 729.041 | -0.0070 |
| 1e-16 | new | 791.607 | new | 791.587 | -0.0369 |

### `sky130_fd_sc_hd__dfxtp_1`, rise

tau_ic 72.1 ps; balance offset 43.776087 ps with the fixed step and 43.7764843 ps with the breakpoint step. Transient time of the session: 16 s with the fixed step and 19 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.44e-10 | new | 312.201 | new | 312.201 | +0.0001 |
| 3.97e-11 | new | 329.743 | new | 329.744 | +0.0011 |
| 1.09e-11 | new | 369.204 | new | 369.204 | +0.0007 |
| 3.02e-12 | new | 399.936 | new | 399.935 | -0.0004 |
| 8.31e-13 | new | 450.444 | new | 450.442 | -0.0022 |
| 2.29e-13 | new | 535.940 | new | 535.947 | +0.0090 |
| 6.3e-14 | new | 624.387 | new | 624.393 | +0.0079 |
| 1.74e-14 | new | 713.241 | new | 713.356 | +0.1601 |
| 4.78e-15 | new | 803.053 | new | 803.104 | +0.0711 |
| 1.32e-15 | new | 893.394 | new | 893.383 | -0.0152 |
| 3.63e-16 | new | 984.030 | new | 984.019 | -0.0155 |
| 1e-16 | new | 1074.913 | new | 1074.902 | -0.0152 |

### `sky130_fd_sc_hd__dfxtp_1`, fall

tau_ic 72.1 ps; balance offset 101.561762 ps with the fixed step and 101.562744 ps with the breakpoint step. Transient time of the session: 15 s with the fixed step and 20 s with the breakpoint step. Verdict: kept.

| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) | difference (% of tau) |
|---|---|---|---|---|---|
| 1.44e-10 | new | 317.712 | new | 317.712 | +0.0003 |
| 3.97e-11 | new | 324.484 | new | 324.484 | -0.0001 |
| 1.09e-11 | new | 360.244 | new | 360.243 | -0.0010 |
| 3.02e-12 | new | 420.442 | new | 420.441 | -0.0014 |
| 8.31e-13 | new | 487.074 | new | 487.073 | -0.0018 |
| 2.29e-13 | new | 559.534 | new | 559.538 | +0.0058 |
| 6.3e-14 | new | 637.258 | new | 637.256 | -0.0036 |
| 1.74e-14 | new | 718.362 | new | 718.354 | -0.0115 |
| 4.78e-15 | new | 801.370 | new | 801.361 | -0.0123 |
| 1.32e-15 | new | 885.233 | new | 885.223 | -0.0136 |
| 3.63e-16 | new | 969.293 | new | 969.283 | -0.0130 |
| 1e-16 | new | 1053.172 | new | 1053.161 | -0.0152 |
