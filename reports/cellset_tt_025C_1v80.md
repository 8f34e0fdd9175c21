# Metastability of the cell set at tt_025C_1v80

This report is written by `reports/cellset_report.py` from the metastability table of run run-20261221T044006Z and the checks of `flopsettle check --only meta` on it. tau_ic is measured from the saddle by the `.ic` method and the fitted tau is the larger slope of the two data directions' lines in ln(delta). A direction whose new side stops growing, because its output crosses 50% while it relaxes toward its saddle level, is fitted on the old side's late returns below the offset at which it stops, which the sides column gives. Each direct window adds the sides that hold a late event at its resolution time.

## 1. tau and T0

The table below gives tau by both methods, the fit of each direction and T0.

| Cell | tau_ic (ps) | slave tau_ic (ps) | fitted tau (ps) | against tau_ic | tau_rise (ps) | tau_fall (ps) | sides (rise, fall) | regions (decades) | T0 (ps) | t_far rise, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 54.51 | 53.26 | 53.20 | -2.41% | 53.20 | 49.12 | new, new | 5.58, 3.85 | 8.86 | 232.5, 206.2 |
| `sky130_fd_sc_hd__dfxtp_1` | 72.14 | 67.36 | 70.13 | -2.78% | 70.13 | 63.30 | new, new | 4.09, 1.86 | 7.51 | 311.9, 318.9 |
| `fs_jam_latch_1` | 35.52 | none | 40.85 | +14.99% | 36.86 | 40.85 | new, old below 1.01e-16 s | 7.12, 2.25 | 7.55 | 184.5, 231.7 |
| `sky130_fd_sc_hd__dlxtp_1` | 61.74 | none | 67.24 | +8.91% | 67.24 | 60.94 | old below 7.18e-16 s, new | 2.22, 6.12 | 4.97 | 347.1, 244.9 |
| `fs_sync2_1` | 54.51 | 55.11 | 53.20 | -2.41% | 53.20 | 48.21 | new, new | 5.58, 5.58 | 9.56 | 211.7, 192.8 |
| `fs_bare_latch` | 33.36 | none | 33.37 | +0.06% | 33.32 | 33.37 | new, new | 9.38, 9.75 | 33.51 | 153.5, 154.3 |

The table below gives the hand-off to the slave of each cell with a slave loop, from stage 6's fit records: the falling-edge sweep's slope past the edge in each direction (tau'_d, the larger checked against the slave's tau_ic within 5%), the span of each direction's region (at least two decades for the larger tau'_d) and the hand-off factor H_d, the falling-edge line's window at the edge over the clock-high line's. The table holds them only where the hand-off meets its checks; otherwise it stands on the pending list and every figure past the falling edge is left out.

| Cell | slave tau_ic (ps) | tau'_rise (ps) | tau'_fall (ps) | against slave tau_ic | regions past the edge (decades) | H_rise | H_fall | in the table |
|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 53.26 | no line | no line | | | | | no: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps) |
| `sky130_fd_sc_hd__dfxtp_1` | 67.36 | no line | no line | | | | | no: no point lies 4 reference slopes (353.7 ps) above t_far |
| `fs_sync2_1` | 55.11 | 64.78 | 48.30 | +17.56% | 0.98, 1.61 | 0.003 | 0.341 | no, listed |

## 2. MTBF

The table below gives log10 MTBF in seconds from the windows, for a 100 MHz clock and 10 MHz data. A cell with one loop has no slave to hold its value past a falling clock edge, so the conditions that need one do not apply to it.

| Cell | `direct_5tau` | `direct_8tau` | `direct_12tau` | `falling_edge_7tau` | `falling_edge_12tau` | `clock_100MHz` (model only) |
|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | -1.552 | -0.117 | 1.771 | left out | left out | left out |
| `sky130_fd_sc_hd__dfxtp_1` | -1.505 | -0.107 | left out | left out | left out | left out |
| `fs_jam_latch_1` | -1.829 | left out | left out | not applicable | not applicable | not applicable |
| `sky130_fd_sc_hd__dlxtp_1` | left out | left out | left out | not applicable | not applicable | not applicable |
| `fs_sync2_1` | -1.544 | -0.098 | 1.816 | left out | left out | left out |
| `fs_bare_latch` | -2.377 | -1.086 | 0.633 | not applicable | not applicable | not applicable |

## 3. Checks

The table below gives each cell's checks: the fitted tau within 5% of tau_ic, the playback within 5% or 2 ps, a region of four decades, the same three on the falling-edge lines against the slave's tau_ic with a region of two decades, the MTBF from the windows within 0.3 decades of the direct windows, the line's windows within 10% of the direct ones and every direct window a hundred times above the floor. A listed row misses and stands on the pending list with its figures left out of the table.

| Cell | Passed | Failed | Listed | Failed or listed rows |
|---|---|---|---|---|
| `fs_tg_dff_1` | 12 | 0 | 7 | handoff/fit: no falling-edge line: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); log10_mtbf/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); log10_mtbf/falling_edge_12tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); window/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); window/falling_edge_12tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); floor/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps); floor/falling_edge_12tau: no hand-off to the slave: build/meta/tt_025C_1v80/fs_tg_dff_1.meta.json falling-edge sweep: rise: line residual 2.051 ps at rise #44 (delta 0.0003777 ps) is past the 2 ps limit (tau 51.84 ps) |
| `sky130_fd_sc_hd__dfxtp_1` | 11 | 0 | 8 | handoff/fit: no falling-edge line: build/meta/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.meta.json falling-edge sweep: rise old side: no point lies 4 reference slopes (353.7 ps) above t_far; log10_mtbf/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.meta.json falling-edge sweep: rise old side: no point lies 4 reference slopes (353.7 ps) above t_far; log10_mtbf/falling_edge_12tau: no direct window: sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/window_rise_falling_edge_12tau_old: t_r 864 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (old); window/direct_12tau: rise line 2.373e-17 s, direct 2.392e-17 s, -0.789 %; fall line 1.147e-17 s, direct 1.34e-17 s, -14.5 %; window/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.meta.json falling-edge sweep: rise old side: no point lies 4 reference slopes (353.7 ps) above t_far; window/falling_edge_12tau: no direct window: sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/window_rise_falling_edge_12tau_old: t_r 864 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (old); floor/falling_edge_7tau: no hand-off to the slave: build/meta/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.meta.json falling-edge sweep: rise old side: no point lies 4 reference slopes (353.7 ps) above t_far; floor/falling_edge_12tau: no direct window: sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/window_rise_falling_edge_12tau_old: t_r 864 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (old) |
| `fs_jam_latch_1` | 8 | 2 | 2 | tau_fit/tau_ic: tau_ic 35.52 ps, tau_fall 40.85 ps, +15 %; region/fall: 2.248 decades, 1.8e-18 to 1.02e-20 s, no floor, ended by drift; window/direct_8tau: rise line 5.595e-15 s, direct 5.633e-15 s, -0.687 %; fall line 9.167e-16 s, direct 7.805e-16 s, +17.5 %; window/direct_12tau: rise line 1.125e-16 s, direct 1.162e-16 s, -3.15 %; fall line 3.261e-17 s, direct 1.328e-17 s, +146 % |
| `sky130_fd_sc_hd__dlxtp_1` | 7 | 2 | 3 | tau_fit/tau_ic: tau_ic 61.74 ps, tau_rise 67.24 ps, +8.91 %; region/rise: 2.221 decades, 2.77e-18 to 1.66e-20 s, no floor, ended by drift; window/direct_8tau: rise line 8.467e-16 s, direct 5.14e-16 s, +64.7 %; fall line 2.559e-15 s, direct 2.534e-15 s, +1.01 %; window/direct_12tau: rise line 1.837e-17 s, direct 1.413e-17 s, +30 %; fall line 4.372e-17 s, direct 4.333e-17 s, +0.895 %; floor/direct_5tau: rise 4.385e-14 s, 4.385e+08 times the old side's deepest growing delta 1e-22 s (no floor on either side), and no side observes 4.38e-16 s; fall 5.5e-14 s, 2.449e+07 times the new side's deepest growing delta 2.25e-21 s (no floor on either side) |
| `fs_sync2_1` | 16 | 0 | 5 | tau_edge/tau_slave: slave tau_ic 55.11 ps, tau'_rise 64.78 ps, +17.6 %; region_edge/rise: 0.983 decades, 9.61e-22 to 1e-22 s, no floor, ended by sweep; window/falling_edge_7tau: rise line 1.104e-17 s, direct 3.199e-16 s, -96.5 %; fall line 1.896e-15 s, direct 2.12e-15 s, -10.6 %; window/falling_edge_12tau: rise line 7.116e-20 s, direct 2.34e-18 s, -97 %; fall line 1.222e-17 s, direct 5.252e-18 s, +133 %; floor/falling_edge_12tau: rise 2.34e-18 s, 2.34e+04 times falling-edge sweep: the old side's deepest growing delta 1e-22 s (no floor on either side), and no side observes 2.34e-20 s; fall 5.252e-18 s, 2.119e+04 times falling-edge sweep: the new side's deepest growing delta 2.48e-22 s (no floor on either side) |
| `fs_bare_latch` | 12 | 0 | 0 | none |
