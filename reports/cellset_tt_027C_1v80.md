# Metastability of the cell set at tt_027C_1v80

This report is written by `reports/cellset_report.py` from the metastability table of runs run-20261220T231709Z, run-20261220T224612Z and the checks of `flopsettle check --only meta` on it. tau_ic is measured from the saddle by the `.ic` method and the fitted tau is the larger slope of the two data directions' lines in ln(delta). A direction whose output stands past 50% toward the new value while its pair dwells is fitted on the old side's late returns.

## 1. tau and T0

The table below gives tau by both methods, the fit of each direction and T0.

| Cell | tau_ic (ps) | slave tau_ic (ps) | fitted tau (ps) | against tau_ic | tau_rise (ps) | tau_fall (ps) | sides (rise, fall) | regions (decades) | T0 (ps) | t_far rise, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 54.00 | 52.77 | 52.71 | -2.39% | 52.71 | 48.61 | new, new | 5.61, 4.09 | 8.83 | 232.4, 206.2 |
| `sky130_fd_sc_hd__dfxtp_1` | 71.33 | 66.62 | 69.32 | -2.81% | 69.32 | 62.75 | new, new | 4.11, 2.11 | 7.46 | 311.8, 318.8 |
| `fs_jam_latch_1` | 35.14 | none | 36.51 | +3.90% | 36.51 | 29.89 | new, new | 7.08, 1.49 | 13.49 | 184.8, 231.8 |
| `sky130_fd_sc_hd__dlxtp_1` | 61.10 | none | 60.33 | -1.27% | 46.69 | 60.33 | new, new | 0.87, 6.10 | 18.32 | 346.8, 244.9 |
| `fs_sync2_1` | 54.00 | 54.61 | 52.72 | -2.36% | 52.72 | 47.68 | new, new | 5.83, 5.33 | 9.55 | 211.7, 192.8 |
| `fs_bare_latch` | 33.00 | none | 33.01 | +0.03% | 32.92 | 33.01 | new, new | 7.88, 9.12 | 33.36 | 152.1, 152.9 |

The table below gives the hand-off to the slave of each cell with a slave loop, from stage 6's fit records: the falling-edge sweep's slope past the edge in each direction (tau'_d, the larger checked against the slave's tau_ic within 5%), the span of each direction's region (at least two decades for the larger tau'_d) and the hand-off factor H_d, the falling-edge line's window at the edge over the clock-high line's. The table holds them only where the hand-off meets its checks; otherwise it stands on the pending list and every figure past the falling edge is left out.

| Cell | slave tau_ic (ps) | tau'_rise (ps) | tau'_fall (ps) | against slave tau_ic | regions past the edge (decades) | H_rise | H_fall | in the table |
|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 52.77 | 56.64 | 48.12 | +7.32% | 0.62, 1.61 | 0.298 | 0.567 | no, listed |
| `sky130_fd_sc_hd__dfxtp_1` | 66.62 | 60.98 | 61.51 | -7.68% | 0.87, 2.36 | 0.988 | 0.795 | no, listed |
| `fs_sync2_1` | 54.61 | 38.09 | 48.05 | -12.01% | 1.74, 1.61 | 0.768 | 0.334 | no, listed |

## 2. MTBF

The table below gives log10 MTBF in seconds from the windows, for a 100 MHz clock and 10 MHz data. A cell with one loop has no slave to hold its value past a falling clock edge, so the conditions that need one do not apply to it.

| Cell | `direct_5tau` | `direct_8tau` | `direct_12tau` | `falling_edge_7tau` | `falling_edge_12tau` | `clock_100MHz` (model only) |
|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | -1.571 | -0.147 | 1.727 | left out | left out | left out |
| `sky130_fd_sc_hd__dfxtp_1` | -1.512 | -0.116 | left out | left out | left out | left out |
| `fs_jam_latch_1` | -1.872 | left out | left out | not applicable | not applicable | not applicable |
| `sky130_fd_sc_hd__dlxtp_1` | left out | left out | left out | not applicable | not applicable | not applicable |
| `fs_sync2_1` | left out | left out | left out | left out | left out | left out |
| `fs_bare_latch` | -2.348 | -1.044 | 0.693 | not applicable | not applicable | not applicable |

## 3. Checks

The table below gives each cell's checks: the fitted tau within 5% of tau_ic, the playback within 5% or 2 ps, a region of four decades, the same three on the falling-edge lines against the slave's tau_ic with a region of two decades, the MTBF from the windows within 0.3 decades of the direct windows, the line's windows within 10% of the direct ones and every direct window a hundred times above the floor. A listed row misses and stands on the pending list with its figures left out of the table.

| Cell | Passed | Failed | Listed | Failed or listed rows |
|---|---|---|---|---|
| `fs_tg_dff_1` | 18 | 0 | 3 | tau_edge/tau_slave: slave tau_ic 52.77 ps, tau'_rise 56.64 ps, +7.32 %; region_edge/rise: 0.619 decades, 9.02e-16 to 2.17e-16 s, no floor, ended by drift; window/falling_edge_12tau: rise line 5.96e-18 s, direct 7.077e-18 s, -15.8 %; fall line 2.272e-17 s, direct 1.182e-17 s, +92.1 % |
| `sky130_fd_sc_hd__dfxtp_1` | 18 | 0 | 3 | tau_edge/tau_slave: slave tau_ic 66.62 ps, tau'_fall 61.51 ps, -7.68 %; window/direct_12tau: rise line 2.451e-17 s, direct 2.471e-17 s, -0.792 %; fall line 1.214e-17 s, direct 1.366e-17 s, -11.1 %; window/falling_edge_12tau: rise line 1.619e-17 s, direct 2.195e-17 s, -26.2 %; fall line 1.742e-17 s, direct 1.27e-17 s, +37.1 % |
| `fs_jam_latch_1` | 7 | 0 | 5 | log10_mtbf/direct_12tau: no direct window: fs_jam_latch_1/tt_027C_1v80/window_fall: t_r 420 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); window/direct_8tau: rise line 6.526e-15 s, direct 6.561e-15 s, -0.541 %; fall line 1.11e-15 s, direct 8.997e-16 s, +23.4 %; window/direct_12tau: no direct window: fs_jam_latch_1/tt_027C_1v80/window_fall: t_r 420 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); floor/direct_8tau: rise 6.561e-15 s, 4.106e+07 times the deepest captured delta 1.6e-22 s (no floor); fall 8.997e-16 s, 19.36 times the floor 4.65e-17 s; floor/direct_12tau: no direct window: fs_jam_latch_1/tt_027C_1v80/window_fall: t_r 420 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new) |
| `sky130_fd_sc_hd__dlxtp_1` | 6 | 0 | 6 | log10_mtbf/direct_12tau: no direct window: sky130_fd_sc_hd__dlxtp_1/tt_027C_1v80/window_rise: t_r 732 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); window/direct_8tau: rise line 8.042e-16 s, direct 1.105e-16 s, +628 %; fall line 2.697e-15 s, direct 2.671e-15 s, +0.993 %; window/direct_12tau: no direct window: sky130_fd_sc_hd__dlxtp_1/tt_027C_1v80/window_rise: t_r 732 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new); floor/direct_5tau: rise 3.921e-14 s, 97.51 times the floor 4.02e-16 s; fall 5.692e-14 s, 4.097e+08 times the deepest captured delta 1.39e-22 s (no floor); floor/direct_8tau: rise 1.105e-16 s, 0.2748 times the floor 4.02e-16 s; fall 2.671e-15 s, 1.922e+07 times the deepest captured delta 1.39e-22 s (no floor); floor/direct_12tau: no direct window: sky130_fd_sc_hd__dlxtp_1/tt_027C_1v80/window_rise: t_r 732 ps: bracket does not straddle, delay at its low end is not above t_far + t_r (new) |
| `fs_sync2_1` | 7 | 0 | 14 | tau_edge/tau_slave: slave tau_ic 54.61 ps, tau'_fall 48.05 ps, -12 %; region_edge/fall: 1.613 decades, 1.18e-15 to 2.87e-17 s, no floor, ended by drift; log10_mtbf/direct_5tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; log10_mtbf/direct_8tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; log10_mtbf/direct_12tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; window/direct_5tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; window/direct_8tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; window/direct_12tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; window/falling_edge_7tau: rise line 3.572e-16 s, direct 3.411e-16 s, +4.72 %; fall line 2.011e-15 s, direct 2.289e-15 s, -12.1 %; window/falling_edge_12tau: rise line 2.406e-18 s, direct 2.561e-18 s, -6.04 %; fall line 1.355e-17 s, direct 5.933e-18 s, +128 %; floor/direct_5tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; floor/direct_8tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; floor/direct_12tau: no direct window: build/runs/tt_027C_1v80/fs_sync2_1/meta_window_fall/ngspice.log:232: doAnalyses: TRAN:  Timestep too small; time = 1.34048e-09, timestep = 6.25e-25: trouble with node "xdut.x1.clkp"; floor/falling_edge_12tau: rise 2.561e-18 s, 63.57 times the falling-edge floor 4.03e-20 s; fall 5.933e-18 s, 5.933e+04 times the falling-edge deepest captured delta 1e-22 s (no floor) |
| `fs_bare_latch` | 12 | 0 | 0 | none |
