# The Liberty grid between its points

Written by `reports/grid_points.py`. signoff's `arcs` check compares each delay
and slew table with ngspice at one point between grid points, and allows 5% or
2 ps, whichever is larger. That one point per table does not show where a grid
is too coarse, so each study grid below was run, for the kit's inverter and
buffer, on a grid that holds its points and the midpoint of each of its
intervals in both axes, and every table was read at every midpoint by the
interpolation that OpenSTA uses inside a grid. A miss is a midpoint where the
table's value lies further from ngspice's than that bound, and the worst miss
is the one furthest past its bound, as a share of the bound. The flip-flops and
latches were not run on the finer grids.

## The kit's grid

Transitions (ns): 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5.
Loads (pF): 0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058.

| Corner | Cell | arcs run | midpoints compared | misses | worst miss |
|---|---|---|---|---|---|
| `ff_027C_1v95` | `sky130_fd_sc_hd__inv_1` | run-20261221T082001Z | 480 | 15 | `cell_fall` at 1.075 ns, 6.22 fF: 28.6 ps against 35.0 ps (-18.3%) |
| `ff_027C_1v95` | `sky130_fd_sc_hd__buf_1` | run-20261221T082001Z | 480 | 4 | `cell_rise` at 1.075 ns, 0.905 fF: 40.6 ps against 43.7 ps (-7.1%) |
| `ff_100C_1v95` | `sky130_fd_sc_hd__inv_1` | run-20261221T082044Z | 480 | 12 | `cell_fall` at 1.075 ns, 6.22 fF: 45.4 ps against 51.5 ps (-11.7%) |
| `ff_100C_1v95` | `sky130_fd_sc_hd__buf_1` | run-20261221T082044Z | 480 | 0 | none |
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | run-20261221T082124Z | 480 | 13 | `cell_fall` at 1.075 ns, 2.37 fF: 51.7 ps against 57.6 ps (-10.2%) |
| `tt_025C_1v80` | `sky130_fd_sc_hd__buf_1` | run-20261221T082124Z | 480 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__inv_1` | run-20261221T082202Z | 480 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__buf_1` | run-20261221T082202Z | 480 | 0 | none |

## The bench's grid

Transitions (ns): 0.01, 0.0230506, 0.0531329, 0.122474, 0.202393, 0.282311, 0.466527, 0.650743, 1.07537, 1.5.
Loads (pF): 0.0005, 0.00131045, 0.0023725, 0.00343455, 0.00621808, 0.00900162, 0.016297, 0.0235923, 0.0618331, 0.162058.

| Corner | Cell | arcs run | midpoints compared | misses | worst miss |
|---|---|---|---|---|---|
| `ff_027C_1v95` | `sky130_fd_sc_hd__inv_1` | run-20261221T082936Z | 1044 | 0 | none |
| `ff_027C_1v95` | `sky130_fd_sc_hd__buf_1` | run-20261221T082936Z | 1044 | 0 | none |
| `ff_100C_1v95` | `sky130_fd_sc_hd__inv_1` | run-20261221T083055Z | 1044 | 0 | none |
| `ff_100C_1v95` | `sky130_fd_sc_hd__buf_1` | run-20261221T083055Z | 1044 | 0 | none |
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | run-20261221T083214Z | 1044 | 0 | none |
| `tt_025C_1v80` | `sky130_fd_sc_hd__buf_1` | run-20261221T083214Z | 1044 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__inv_1` | run-20261221T083337Z | 1044 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__buf_1` | run-20261221T083337Z | 1044 | 0 | none |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__inv_1` | run-20261221T083505Z | 1044 | 1 | `cell_fall` at 0.8631 ns, 4.83 fF: 20.8 ps against 22.9 ps (-9.2%) |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__buf_1` | run-20261221T083505Z | 1044 | 0 | none |
| `ss_100C_1v60` | `sky130_fd_sc_hd__inv_1` | run-20261221T083618Z | 1044 | 0 | none |
| `ss_100C_1v60` | `sky130_fd_sc_hd__buf_1` | run-20261221T083618Z | 1044 | 0 | none |
| `tt_027C_1v80` | `sky130_fd_sc_hd__inv_1` | run-20261221T083739Z | 1044 | 0 | none |
| `tt_027C_1v80` | `sky130_fd_sc_hd__buf_1` | run-20261221T083739Z | 1044 | 0 | none |
| `ff_125C_1v95` | `sky130_fd_sc_hd__inv_1` | run-20261221T083854Z | 1044 | 0 | none |
| `ff_125C_1v95` | `sky130_fd_sc_hd__buf_1` | run-20261221T083854Z | 1044 | 0 | none |
