# Seeded constraint search at tt_025C_1v80

This report is written by `reports/constraint_report.py` from the arc records of run run-20261220T164933Z, whose setup and hold searches bisect their whole bracket, and run run-20261220T172859Z, whose searches seed each grid point's bracket from its solved neighbours and continue by regula falsi once both ends carry a delay. Both resolve the offset to 0.1 ps at a maximum step of 1 ps.

## 1. Constraints

The table below gives, for each table of the CI sample, the largest difference of an entry between the two runs. The limit is 0.1 ps.

| Cell | Table | Largest difference (ps) | Entry (clock, data transition) | Bisection (ns) |
|---|---|---|---|---|
| `fs_tg_dff_1` | `setup_rise_constraint` | 0.079 | (0.5 ns, 0.01 ns) | 0.011688 |
| `fs_tg_dff_1` | `setup_fall_constraint` | 0.086 | (1.5 ns, 0.01 ns) | 0.002167 |
| `fs_tg_dff_1` | `hold_rise_constraint` | 0.085 | (0.5 ns, 0.01 ns) | -0.007660 |
| `fs_tg_dff_1` | `hold_fall_constraint` | 0.089 | (0.01 ns, 0.5 ns) | -0.251099 |
| `sky130_fd_sc_hd__dfxtp_1` | `setup_rise_constraint` | 0.074 | (0.5 ns, 0.5 ns) | 0.097382 |
| `sky130_fd_sc_hd__dfxtp_1` | `setup_fall_constraint` | 0.073 | (0.01 ns, 0.01 ns) | 0.113129 |
| `sky130_fd_sc_hd__dfxtp_1` | `hold_rise_constraint` | 0.085 | (0.5 ns, 1.5 ns) | -0.101959 |
| `sky130_fd_sc_hd__dfxtp_1` | `hold_fall_constraint` | 0.083 | (0.01 ns, 1.5 ns) | -0.506073 |

The largest difference over every entry is 0.089 ps (`fs_tg_dff_1` `hold_fall_constraint`), within the limit.

## 2. Transients

The table below gives the transient analyses of each constraint session in both runs.

| Session | run-20261220T164933Z | run-20261220T172859Z |
|---|---|---|
| `fs_tg_dff_1/tt_025C_1v80/setup_rise` | 153 | 97 |
| `fs_tg_dff_1/tt_025C_1v80/hold_rise` | 153 | 96 |
| `fs_tg_dff_1/tt_025C_1v80/setup_fall` | 153 | 97 |
| `fs_tg_dff_1/tt_025C_1v80/hold_fall` | 153 | 86 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_rise` | 153 | 70 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_rise` | 153 | 94 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_fall` | 153 | 93 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_fall` | 153 | 89 |
| all constraint sessions | 1224 | 722 |
| whole arcs stage | 1422 | 920 |
