# Setup and hold step at tt_025C_1v80 and ff_n40C_1v95

This report is written by `reports/constraint_step_report.py` from run run-20261221T204835Z, whose records lie under `build/constraint_step/`.

The setup and hold tables of `fs_tg_dff_1` and `sky130_fd_sc_hd__dfxtp_1` were searched over the whole 9 x 9 constraint grid, both data edges, once with each point's transient at the reference maximum step of 0.25 ps and once under each candidate, while the prefix kept 1 ps. A candidate's worst move is the largest absolute difference from the reference over every entry at a corner. The limit is 0.2 ps. The hold points of these runs placed their clock 1 ns after the data had settled, where the arcs stage keeps it where the data has settled for the whole bracket, so their hold entries are not the tables', while the step compared is the same. The sessions ran on every core beside other runs, so their times compare the steps only roughly.

| Corner | Step | Worst move (ps) | Entry | Reference (ps) | Session wall (s) | Analysis (s) | Transients | Within limit |
|---|---|---|---|---|---|---|---|---|
| `tt_025C_1v80` | 0.25 ps, reference | | | | 14102 | 12694 | 5071 | |
| `tt_025C_1v80` | 2 ps | 0.098 | `sky130_fd_sc_hd__dfxtp_1` `hold_fall_constraint` (CLK 0.0531329 ns, D 1.5 ns) | -495.30 | 3187 | 1766 | 5070 | yes |
| `ff_n40C_1v95` | 0.25 ps, reference | | | | 13607 | 11974 | 5253 | |
| `ff_n40C_1v95` | 2 ps | 0.117 | `fs_tg_dff_1` `hold_fall_constraint` (CLK 0.01 ns, D 1.07537 ns) | -327.04 | 3259 | 1663 | 5262 | yes |
