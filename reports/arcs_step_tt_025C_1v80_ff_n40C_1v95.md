# Clock-to-Q step at tt_025C_1v80 and ff_n40C_1v95

This report is written by `reports/arcs_step_report.py` from the step study records under `build/stepstudy/`.

The delay and output transition tables of `fs_tg_dff_1` and `sky130_fd_sc_hd__dfxtp_1` were simulated over the whole 7 x 7 grid of clock transition and load, both output edges, once at the reference maximum step of 0.25 ps and once under each candidate. The kit cell ran on its extracted netlist. The step applies to each point's transient, while the prefix segment that stores the old value kept 1 ps. A clamped candidate takes the scale times the point's clock transition (20% to 80%), held between its two limits. A candidate's worst move is the largest absolute difference from the reference over the 392 entries at a corner, and the times are summed over its 4 sessions at that corner. At most 3 sessions ran at once, on cores 0, 1 and 2.

## 1. Candidates at tt_025C_1v80

The table below gives each candidate's worst move at tt_025C_1v80, the entry that moved with its reference value, and the summed session wall time and ngspice transient analysis time. The limit is 0.2 ps.

| Candidate | Run | Worst move (ps) | Entry | Reference (ps) | Session wall (s) | Analysis (s) | Within limit |
|---|---|---|---|---|---|---|---|
| 0.25 ps, reference | run-20261220T170425Z | | | | 448 | 408 | |
| 1 ps | run-20261220T170425Z | 0.027 | `fs_tg_dff_1` `fall_transition` (0.01 ns, 0.0005 pF) | 13.96 | 134 | 99 | yes |
| **2 ps** | run-20261220T170425Z | 0.113 | `fs_tg_dff_1` `fall_transition` (0.650743 ns, 0.0005 pF) | 13.96 | 97 | 59 | yes |
| 5 ps | run-20261220T170425Z | 0.690 | `fs_tg_dff_1` `fall_transition` (0.650743 ns, 0.0005 pF) | 13.96 | 72 | 29 | no |
| 10 ps | run-20261220T170425Z | 2.500 | `fs_tg_dff_1` `fall_transition` (0.01 ns, 0.0005 pF) | 13.96 | 58 | 15 | no |
| clamp(0.02 x transition, 1 ps, 10 ps) | run-20261220T170425Z | 2.163 | `fs_tg_dff_1` `rise_transition` (0.650743 ns, 0.0005 pF) | 19.57 | 96 | 56 | no |
| clamp(0.05 x transition, 1 ps, 10 ps) | run-20261220T170425Z | 2.163 | `fs_tg_dff_1` `rise_transition` (0.650743 ns, 0.0005 pF) | 19.57 | 88 | 44 | no |

## 2. Candidates at ff_n40C_1v95

The table below gives each candidate's worst move at ff_n40C_1v95, the entry that moved with its reference value, and the summed session wall time and ngspice transient analysis time. The limit is 0.2 ps.

| Candidate | Run | Worst move (ps) | Entry | Reference (ps) | Session wall (s) | Analysis (s) | Within limit |
|---|---|---|---|---|---|---|---|
| 0.25 ps, reference | run-20261220T171002Z | | | | 413 | 375 | |
| 1 ps | run-20261220T171002Z | 0.025 | `fs_tg_dff_1` `rise_transition` (0.282311 ns, 0.0005 pF) | 16.21 | 129 | 93 | yes |
| **2 ps** | run-20261220T171002Z | 0.113 | `fs_tg_dff_1` `rise_transition` (1.5 ns, 0.0005 pF) | 16.33 | 89 | 53 | yes |
| 5 ps | run-20261220T171002Z | 0.648 | `fs_tg_dff_1` `rise_transition` (1.5 ns, 0.0005 pF) | 16.33 | 69 | 27 | no |
| 10 ps | run-20261220T171002Z | 2.787 | `fs_tg_dff_1` `rise_transition` (0.0531329 ns, 0.0005 pF) | 16.21 | 51 | 13 | no |
| clamp(0.02 x transition, 1 ps, 10 ps) | run-20261220T171002Z | 2.643 | `fs_tg_dff_1` `fall_transition` (1.5 ns, 0.0005 pF) | 11.57 | 80 | 46 | no |
| clamp(0.05 x transition, 1 ps, 10 ps) | run-20261220T171002Z | 2.643 | `fs_tg_dff_1` `fall_transition` (1.5 ns, 0.0005 pF) | 11.57 | 69 | 34 | no |

## 3. Moves by table

The table below gives each candidate's worst move in ps within each table, over both cells.

| Candidate | Corner | Run | `cell_rise` | `cell_fall` | `rise_transition` | `fall_transition` |
|---|---|---|---|---|---|---|
| 1 ps | tt_025C_1v80 | run-20261220T170425Z | 0.006 | 0.006 | 0.018 | 0.027 |
| 1 ps | ff_n40C_1v95 | run-20261220T171002Z | 0.009 | 0.008 | 0.025 | 0.022 |
| 2 ps | tt_025C_1v80 | run-20261220T170425Z | 0.028 | 0.027 | 0.089 | 0.113 |
| 2 ps | ff_n40C_1v95 | run-20261220T171002Z | 0.039 | 0.030 | 0.113 | 0.109 |
| 5 ps | tt_025C_1v80 | run-20261220T170425Z | 0.177 | 0.151 | 0.587 | 0.690 |
| 5 ps | ff_n40C_1v95 | run-20261220T171002Z | 0.232 | 0.188 | 0.648 | 0.621 |
| 10 ps | tt_025C_1v80 | run-20261220T170425Z | 0.740 | 0.612 | 2.210 | 2.500 |
| 10 ps | ff_n40C_1v95 | run-20261220T171002Z | 0.986 | 1.058 | 2.787 | 2.643 |
| clamp(0.02 x transition, 1 ps, 10 ps) | tt_025C_1v80 | run-20261220T170425Z | 0.674 | 0.526 | 2.163 | 2.118 |
| clamp(0.02 x transition, 1 ps, 10 ps) | ff_n40C_1v95 | run-20261220T171002Z | 0.904 | 0.669 | 2.304 | 2.643 |
| clamp(0.05 x transition, 1 ps, 10 ps) | tt_025C_1v80 | run-20261220T170425Z | 0.740 | 0.526 | 2.163 | 2.118 |
| clamp(0.05 x transition, 1 ps, 10 ps) | ff_n40C_1v95 | run-20261220T171002Z | 0.951 | 1.058 | 2.304 | 2.643 |

## 4. Choice

The chosen rule is the candidate of least analysis time summed over tt_025C_1v80 and ff_n40C_1v95 among those whose worst move is at most 0.2 ps at every corner. The table below gives the sums.

| Candidate | Runs | Analysis, summed (s) | Session wall, summed (s) | Worst move at either corner (ps) | Accepted |
|---|---|---|---|---|---|
| 1 ps | run-20261220T170425Z, run-20261220T171002Z | 192 | 263 | 0.027 | yes |
| **2 ps** | run-20261220T170425Z, run-20261220T171002Z | 112 | 186 | 0.113 | yes |
| 5 ps | run-20261220T170425Z, run-20261220T171002Z | 57 | 141 | 0.690 | no |
| 10 ps | run-20261220T170425Z, run-20261220T171002Z | 28 | 109 | 2.787 | no |
| clamp(0.02 x transition, 1 ps, 10 ps) | run-20261220T170425Z, run-20261220T171002Z | 101 | 176 | 2.643 | no |
| clamp(0.05 x transition, 1 ps, 10 ps) | run-20261220T170425Z, run-20261220T171002Z | 77 | 157 | 2.643 | no |

No session of any candidate failed in ngspice. The chosen rule is 2 ps. The runs behind this report are run-20261220T170425Z and run-20261220T171002Z.
