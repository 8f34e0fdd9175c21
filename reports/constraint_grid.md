# Setup and hold grids between their points

Written by `reports/constraint_grid.py`. The setup and hold of both flip-flops
were searched by the arcs stage, in a copy of the project, on a finer
constraint grid in both axes, clock and data transition (0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5 ns). Each
candidate grid below, a subset of it, was read at every finer point that it
does not hold in one axis or both, inside its range, by the interpolation that
OpenSTA uses, and compared with the search there. A miss lies further from the
search than 5% or 2 ps, whichever is larger, and the worst miss is the one
furthest past its bound, as a multiple of the bound. The finer run holds no
point between the nine-point grid's points above 0.122474 ns, so it compares
that grid at 0.0230506 and 0.0878035 ns alone, in either axis. The latches and
the synchronizer were not run on the finer grid.

| Grid | Points (ns) |
|---|---|
| six points | 0.01, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 |
| eight points | 0.01, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5 |
| nine points | 0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5 |
| ten points | 0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5 |

| Corner | Cell | arcs run | Grid | points compared | misses | worst miss |
|---|---|---|---|---|---|---|
| `tt_025C_1v80` | `fs_tg_dff_1` | run-20261221T193306Z | six points | 340 | 32 | `setup_fall_constraint` at CLK 1.075 ns, D 0.02305 ns: 14.3 ps against 8.7 ps (2.81 times the bound) |
| `tt_025C_1v80` | `fs_tg_dff_1` | run-20261221T193306Z | eight points | 228 | 0 | none |
| `tt_025C_1v80` | `fs_tg_dff_1` | run-20261221T193306Z | nine points | 160 | 0 | none |
| `tt_025C_1v80` | `fs_tg_dff_1` | run-20261221T193306Z | ten points | 84 | 0 | none |
| `tt_025C_1v80` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193306Z | six points | 340 | 63 | `setup_fall_constraint` at CLK 1.075 ns, D 0.02305 ns: -30.8 ps against -38.2 ps (3.71 times the bound) |
| `tt_025C_1v80` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193306Z | eight points | 228 | 7 | `setup_rise_constraint` at CLK 0.2024 ns, D 0.01 ns: 23.6 ps against 21.3 ps (1.15 times the bound) |
| `tt_025C_1v80` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193306Z | nine points | 160 | 0 | none |
| `tt_025C_1v80` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193306Z | ten points | 84 | 0 | none |

| Corner | Cell | arcs run | Grid | points compared | misses | worst miss |
|---|---|---|---|---|---|---|
| `ss_n40C_1v60` | `fs_tg_dff_1` | run-20261221T193307Z | six points | 340 | 35 | `hold_fall_constraint` at CLK 1.075 ns, D 0.2823 ns: 20.4 ps against 26.5 ps (3.02 times the bound) |
| `ss_n40C_1v60` | `fs_tg_dff_1` | run-20261221T193307Z | eight points | 228 | 3 | `setup_rise_constraint` at CLK 0.2024 ns, D 0.01 ns: 19.8 ps against 16.8 ps (1.48 times the bound) |
| `ss_n40C_1v60` | `fs_tg_dff_1` | run-20261221T193307Z | nine points | 160 | 0 | none |
| `ss_n40C_1v60` | `fs_tg_dff_1` | run-20261221T193307Z | ten points | 84 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193307Z | six points | 340 | 34 | `setup_fall_constraint` at CLK 1.075 ns, D 0.2024 ns: 2.3 ps against -4.6 ps (3.41 times the bound) |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193307Z | eight points | 228 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193307Z | nine points | 160 | 0 | none |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__dfxtp_1` | run-20261221T193307Z | ten points | 84 | 0 | none |

The table below gives the misses of the nine-point grid with one of its inner points left out, over both cells at every corner above.

| Point left out (ns) | points compared | misses | worst, times the bound |
|---|---|---|---|
| 0.122474 | 912 | 61 | 2.14 |
| 0.2023925 | 912 | 10 | 1.48 |
| 0.282311 | 912 | 41 | 2.53 |
| 0.466527 | 912 | 76 | 2.61 |
| 0.650743 | 912 | 90 | 2.61 |
| 1.0753715 | 912 | 105 | 3.71 |
