# Metastability of the cell set at tt_025C_1v80

This report is written by `reports/cellset_report.py` from the metastability table of runs run-20261220T231709Z, run-20261220T224646Z and the checks of `flopsettle check --only meta` on it. tau_ic is measured from the saddle by the `.ic` method and the fitted tau is the larger slope of the two data directions' lines in ln(delta). A direction whose output stands past 50% toward the new value while its pair dwells is fitted on the old side's late returns.

## 1. tau and T0

The table below gives tau by both methods, the fit of each direction and T0.

| Cell | tau_ic (ps) | slave tau_ic (ps) | fitted tau (ps) | against tau_ic | tau_rise (ps) | tau_fall (ps) | sides (rise, fall) | regions (decades) | T0 (ps) | t_far rise, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 54.51 | 53.26 | 53.20 | -2.41% | 53.20 | 49.12 | new, new | 5.58, 3.85 | 8.86 | 232.5, 206.2 |
| `sky130_fd_sc_hd__dfxtp_1` | 72.14 | 67.36 | 70.13 | -2.78% | 70.13 | 63.30 | new, new | 4.09, 1.86 | 7.51 | 311.9, 318.9 |
| `fs_jam_latch_1` | 35.52 | none | 36.86 | +3.77% | 36.86 | 30.49 | new, new | 7.12, 1.62 | 13.13 | 184.5, 231.7 |
| `sky130_fd_sc_hd__dlxtp_1` | 61.74 | none | 60.94 | -1.30% | 47.85 | 60.94 | new, new | 1.62, 6.12 | 18.49 | 347.1, 244.9 |
| `fs_sync2_1` | 54.51 | 55.11 | 53.20 | -2.41% | 53.20 | 48.21 | new, new | 5.58, 5.58 | 9.56 | 211.7, 192.8 |
| `fs_bare_latch` | 33.36 | none | 33.37 | +0.06% | 33.32 | 33.37 | new, new | 9.38, 9.75 | 33.51 | 153.5, 154.3 |

The table below gives the hand-off to the slave of each cell with a slave loop, from stage 6's fit records: the falling-edge sweep's slope past the edge in each direction (tau'_d, the larger checked against the slave's tau_ic within 5%), the span of each direction's region (at least two decades for the larger tau'_d) and the hand-off factor H_d, the falling-edge line's window at the edge over the clock-high line's. The table holds them only where the hand-off meets its checks; otherwise it stands on the pending list and every figure past the falling edge is left out.

| Cell | slave tau_ic (ps) | tau'_rise (ps) | tau'_fall (ps) | against slave tau_ic | regions past the edge (decades) | H_rise | H_fall | in the table |
|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 53.26 | no line | no line | | | | | no: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps) |
| `sky130_fd_sc_hd__dfxtp_1` | 67.36 | 61.82 | 62.18 | -7.68% | 0.87, 2.36 | 0.973 | 0.788 | no, listed |
| `fs_sync2_1` | 55.11 | 38.75 | 48.30 | -12.35% | 1.99, 1.61 | 0.744 | 0.341 | no, listed |

## 2. MTBF

The table below gives log10 MTBF in seconds from the windows, for a 100 MHz clock and 10 MHz data. A cell with one loop has no slave to hold its value past a falling clock edge, so the conditions that need one do not apply to it.

| Cell | `direct_5tau` | `direct_8tau` | `direct_12tau` | `falling_edge_7tau` | `falling_edge_12tau` | `clock_100MHz` (model only) |
|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | -1.552 | -0.117 | 1.771 | left out | left out | left out |
| `sky130_fd_sc_hd__dfxtp_1` | -1.505 | -0.107 | left out | left out | left out | left out |
| `fs_jam_latch_1` | -1.829 | left out | left out | not applicable | not applicable | not applicable |
| `sky130_fd_sc_hd__dlxtp_1` | -1.694 | left out | left out | not applicable | not applicable | not applicable |
| `fs_sync2_1` | -1.544 | -0.098 | 1.816 | left out | left out | left out |
| `fs_bare_latch` | -2.377 | -1.086 | 0.633 | not applicable | not applicable | not applicable |

## 3. Checks

The table below gives each cell's checks: the fitted tau within 5% of tau_ic, the playback within 5% or 2 ps, a region of four decades, the same three on the falling-edge lines against the slave's tau_ic with a region of two decades, the MTBF from the windows within 0.3 decades of the direct windows, the line's windows within 10% of the direct ones and every direct window a hundred times above the floor. A listed row misses and stands on the pending list with its figures left out of the table.

| Cell | Passed | Failed | Listed | Failed or listed rows |
|---|---|---|---|---|
| `fs_tg_dff_1` | 12 | 0 | 7 | handoff/fit: no falling-edge line: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); log10_mtbf/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); log10_mtbf/falling_edge_12tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); window/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); window/falling_edge_12tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); floor/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); floor/falling_edge_12tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps) |
| `sky130_fd_sc_hd__dfxtp_1` | 18 | 0 | 3 | tau_edge/tau_slave: slave tau_ic 67.36 ps, tau'_fall 62.18 ps, -7.68 %; window/direct_12tau: rise line 2.373e-17 s, direct 2.392e-17 s, -0.789 %; fall line 1.147e-17 s, direct 1.34e-17 s, -14.5 %; window/falling_edge_12tau: rise line 1.555e-17 s, direct 2.159e-17 s, -28 %; fall line 1.669e-17 s, direct 1.223e-17 s, +36.5 % |
| `fs_jam_latch_1` | 7 | 0 | 5 | log10_mtbf/direct_12tau: no direct window: fs_jam_latch_1/tt_025C_1v80/window_fall: t_r 432 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); window/direct_8tau: rise line 5.595e-15 s, direct 5.633e-15 s, -0.687 %; fall line 9.829e-16 s, direct 7.655e-16 s, +28.4 %; window/direct_12tau: no direct window: fs_jam_latch_1/tt_025C_1v80/window_fall: t_r 432 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); floor/direct_8tau: rise 5.633e-15 s, 1.744e+07 times the deepest captured delta 3.23e-22 s (no floor); fall 7.655e-16 s, 17.94 times the floor 4.27e-17 s; floor/direct_12tau: no direct window: fs_jam_latch_1/tt_025C_1v80/window_fall: t_r 432 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new) |
| `sky130_fd_sc_hd__dlxtp_1` | 7 | 0 | 5 | log10_mtbf/direct_12tau: no direct window: sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/window_rise: t_r 744 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); window/direct_8tau: rise line 8.877e-16 s, direct 4.786e-16 s, +85.5 %; fall line 2.559e-15 s, direct 2.534e-15 s, +1.01 %; window/direct_12tau: no direct window: sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/window_rise: t_r 744 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); floor/direct_8tau: rise 4.786e-16 s, 4.971 times the floor 9.63e-17 s; fall 2.534e-15 s, 1.128e+06 times the deepest captured delta 2.25e-21 s (no floor); floor/direct_12tau: no direct window: sky130_fd_sc_hd__dlxtp_1/tt_025C_1v80/window_rise: t_r 744 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new) |
| `fs_sync2_1` | 17 | 0 | 4 | tau_edge/tau_slave: slave tau_ic 55.11 ps, tau'_fall 48.3 ps, -12.3 %; region_edge/fall: 1.610 decades, 1.21e-15 to 2.97e-17 s, no floor, ended by drift; window/falling_edge_7tau: rise line 3.344e-16 s, direct 3.199e-16 s, +4.55 %; fall line 1.896e-15 s, direct 2.12e-15 s, -10.6 %; window/falling_edge_12tau: rise line 2.155e-18 s, direct 2.34e-18 s, -7.91 %; fall line 1.222e-17 s, direct 5.252e-18 s, +133 % |
| `fs_bare_latch` | 12 | 0 | 0 | none |
