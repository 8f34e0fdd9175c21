# Setup and hold at the midpoints of their intervals

Written by `reports/constraint_intervals.py`. The finer run of "Setup and hold
grids between their points" holds no point between the grid's points from
0.2023925 ns upward, and the check off the grid reaches those intervals only at
a few points. Here the check's own search ran for both flip-flops
of CI's sample, each bracket centred on the table's value, at the midpoint of
every such interval of the clock axis with D at 0.01 and 0.0531329 ns, of the
data axis with CLK at the same two, and of both axes together. A search misses
where the table, read by the interpolation that OpenSTA uses, lies further from
it than 5% or 2 ps, whichever is larger.

## `tt_025C_1v80`, 11 clock by 9 data transitions

Tables of arcs run run-20261222T002721Z, searches of run run-20261222T004008Z: 232 searches, 0 missed. The worst lies at 0.67 of its bound: `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock 1.28769, D 0.0531329, -34.21 ps against -35.55 ps.

## `ss_n40C_1v60`, 11 clock by 9 data transitions

Tables of arcs run run-20261222T002722Z, searches of run run-20261222T004008Z: 232 searches, 0 missed. The worst lies at 0.40 of its bound: `sky130_fd_sc_hd__dfxtp_1` setup/rise_constraint, clock 0.558635, D 0.0531329, -8.69 ps against -9.48 ps.
