# Metastability of the cell set at tt_025C_1v80

This report is written by `reports/cellset_report.py` from the metastability table of runs run-20261220T121418Z, run-20261220T120710Z, run-20261220T115924Z, run-20261220T105836Z and the checks of `flopsettle check --only meta` on it. tau_ic is measured from the saddle by the `.ic` method and the fitted tau is the larger slope of the two data directions' lines in ln(delta). A direction whose output stands past 50% toward the new value while its pair dwells is fitted on the old side's late returns.

## 1. tau and T0

The table below gives tau by both methods, the fit of each direction and T0.

| Cell | tau_ic (ps) | slave tau_ic (ps) | fitted tau (ps) | against tau_ic | tau_rise (ps) | tau_fall (ps) | sides (rise, fall) | regions (decades) | T0 (ps) | t_far rise, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 54.51 | 53.26 | 53.20 | -2.41% | 53.20 | 49.07 | new, new | 5.58, 3.59 | 8.91 | 232.5, 206.2 |
| `sky130_fd_sc_hd__dfxtp_1` | 72.14 | 67.36 | 70.13 | -2.78% | 70.13 | 63.33 | new, new | 4.09, 1.87 | 7.50 | 311.9, 318.9 |
| `fs_jam_latch_1` | 35.52 | none | 36.87 | +3.79% | 36.87 | 30.26 | new, new | 7.08, 1.88 | 13.37 | 184.5, 231.7 |
| `sky130_fd_sc_hd__dlxtp_1` | 61.74 | none | 60.93 | -1.32% | 47.85 | 60.93 | new, new | 1.62, 6.07 | 18.50 | 347.1, 244.9 |
| `fs_sync2_1` | 54.51 | 55.11 | 53.20 | -2.41% | 53.20 | 48.21 | new, new | 5.58, 5.58 | 9.56 | 211.7, 192.8 |
| `fs_bare_latch` | 33.36 | none | 33.37 | +0.06% | 33.32 | 33.37 | new, new | 9.38, 9.75 | 33.51 | 153.5, 154.3 |

## 2. MTBF

The table below gives log10 MTBF in seconds from the windows, for a 100 MHz clock and 10 MHz data. A cell with one loop has no slave to hold its value past a falling clock edge, so the conditions that need one do not apply to it.

| Cell | `direct_5tau` | `direct_8tau` | `falling_edge_7tau` | `clock_100MHz` (model only) |
|---|---|---|---|---|
| `fs_tg_dff_1` | -1.552 | -0.117 | left out | left out |
| `sky130_fd_sc_hd__dfxtp_1` | -1.505 | -0.107 | -0.626 | 56.412 |
| `fs_jam_latch_1` | -1.829 | left out | not applicable | not applicable |
| `sky130_fd_sc_hd__dlxtp_1` | -1.694 | left out | not applicable | not applicable |
| `fs_sync2_1` | -1.544 | -0.098 | left out | left out |
| `fs_bare_latch` | -2.377 | -1.086 | not applicable | not applicable |

## 3. Checks

The table below gives each cell's checks: the fitted tau within 5% of tau_ic, the playback within 5% or 2 ps, a region of four decades, the MTBF from the windows within 0.3 decades of the direct windows, the line's windows within 10% of the direct ones and every direct window a hundred times above the floor. A listed row misses and stands on the pending list with its figures left out of the table.

| Cell | Passed | Failed | Listed | Failed or listed rows |
|---|---|---|---|---|
| `fs_tg_dff_1` | 10 | 0 | 1 | log10_mtbf/falling_edge_7tau: windows -0.7231, direct -0.3342 log10 s, -0.389 decades at 385 ps |
| `sky130_fd_sc_hd__dfxtp_1` | 11 | 0 | 0 | none |
| `fs_jam_latch_1` | 7 | 0 | 2 | window/direct_8tau: rise line 5.592e-15 s, direct 5.632e-15 s, -0.704 %; fall line 9.501e-16 s, direct 7.653e-16 s, +24.1 %; floor/direct_8tau: rise 5.632e-15 s, 3.486e+07 times the deepest captured delta 1.62e-22 s (no floor); fall 7.653e-16 s, 24.2 times the floor 3.16e-17 s |
| `sky130_fd_sc_hd__dlxtp_1` | 7 | 0 | 2 | window/direct_8tau: rise line 8.877e-16 s, direct 4.786e-16 s, +85.5 %; fall line 2.56e-15 s, direct 2.535e-15 s, +0.996 %; floor/direct_8tau: rise 4.786e-16 s, 4.971 times the floor 9.63e-17 s; fall 2.535e-15 s, 9.029e+06 times the deepest captured delta 2.81e-22 s (no floor) |
| `fs_sync2_1` | 10 | 0 | 1 | log10_mtbf/falling_edge_7tau: windows -0.7806, direct -0.0864 log10 s, -0.694 decades at 385 ps |
| `fs_bare_latch` | 9 | 0 | 0 | none |
