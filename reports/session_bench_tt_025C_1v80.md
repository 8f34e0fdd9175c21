# Session benchmark at tt_025C_1v80

This report is written by `reports/session_bench.py` from run run-20261220T173227Z, which timed the first 40 points of the rise clock-to-Q grid of `fs_tg_dff_1` in two forms, 5 times each, alternating, on core 3. The machine's one-minute load average, read before each form started, lay between 2.0 and 7.0 on its 8 cores.

## 1. Forms

The looping session is the bench's own rise clock-to-Q job cut to its first points. It simulates the prefix cycle once, then sources each point's testbench with the model subset `build/models/tt_025C_1v80.spice` and runs it from the prefix state with `uic`. The per-point processes run one standalone deck each, one after the other. Every deck includes the full kit library (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`) and the cell netlist, and simulates the prefix cycle and the point from time zero in one `tran`. It carries the point's load through the prefix cycle, where the session's prefix has 3.43455 fF. Both forms run at a maximum step of 1 ps with `OMP_NUM_THREADS=1` and `set num_threads=1`, and measure the clock-to-Q from 50% of the clock's rising edge to 50% of `Q`'s last rising edge.

Wall time runs from the start of an ngspice process to its exit. The session's includes the prefix segment, and the processes' is the sum over their runs.

## 2. Timing

The table below gives the median, least and greatest figure over the 5 runs of each form. Analysis time is the sum of the `Transient analysis time` lines that `rusage trantime` prints after each point.

| Figure | Median | Least | Greatest |
|---|---|---|---|
| session wall time (s) | 21.94 | 19.19 | 26.38 |
| session analysis time (s) | 15.29 | 13.26 | 18.38 |
| session wall time per point (s) | 0.549 | 0.480 | 0.660 |
| session analysis time per point (s) | 0.382 | 0.332 | 0.460 |
| processes wall time (s) | 232.64 | 226.57 | 276.17 |
| processes analysis time (s) | 23.82 | 21.72 | 28.18 |
| processes wall time per point (s) | 5.816 | 5.664 | 6.904 |

## 3. Aims

Each aim is a quotient taken run by run, with the session and the processes of the same round paired, and is judged on its median.

| Aim | Limit | Median | Least | Greatest | Met |
|---|---|---|---|---|---|
| wall time ratio, processes to session | at least 10 | 10.468 | 8.975 | 11.809 | yes |
| session wall time per analysis time | at most 1.2 | 1.435 | 1.434 | 1.447 | no |

## 4. Clock-to-Q

The table below compares the clock-to-Q of the per-point processes, which start from the operating point at time zero, with that of the looping session, which starts from the stored prefix state.

| Figure | Value |
|---|---|
| largest difference, processes less session | -0.227 ps |
| at point | 6 (CLK transition 0.01 ns, load 0.162058 pF, session 1387.72 ps) |
| largest difference between runs of the same form | 0.000 ps |

The table below lists the 5 points of 40 at which the two forms differ by 0.01 ps or more.

| Point | CLK transition (ns) | Load (pF) | Session (ps) | Processes (ps) | Difference (ps) |
|---|---|---|---|---|---|
| 6 | 0.01 | 0.162058 | 1387.723 | 1387.496 | -0.227 |
| 13 | 0.0230506 | 0.162058 | 1392.406 | 1392.194 | -0.212 |
| 20 | 0.0531329 | 0.162058 | 1403.069 | 1402.887 | -0.182 |
| 27 | 0.122474 | 0.162058 | 1424.636 | 1424.507 | -0.129 |
| 34 | 0.282311 | 0.162058 | 1455.501 | 1455.438 | -0.063 |
