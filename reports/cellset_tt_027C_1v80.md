# Metastability of the cell set at tt_027C_1v80

This report is written by `reports/cellset_report.py` from the metastability table of run run-20261220T123900Z and the checks of `flopsettle check --only meta` on it. tau_ic is measured from the saddle by the `.ic` method and the fitted tau is the larger slope of the two data directions' lines in ln(delta). A direction whose output stands past 50% toward the new value while its pair dwells is fitted on the old side's late returns.

## 1. tau and T0

The table below gives tau by both methods, the fit of each direction and T0.

| Cell | tau_ic (ps) | slave tau_ic (ps) | fitted tau (ps) | against tau_ic | tau_rise (ps) | tau_fall (ps) | sides (rise, fall) | regions (decades) | T0 (ps) | t_far rise, fall (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | 54.00 | 52.77 | 52.70 | -2.41% | 52.70 | 48.61 | new, new | 5.58, 4.11 | 8.83 | 232.4, 206.2 |
| `sky130_fd_sc_hd__dfxtp_1` | 71.33 | 66.62 | 69.32 | -2.82% | 69.32 | 62.74 | new, new | 4.09, 2.11 | 7.46 | 311.8, 318.8 |
| `fs_jam_latch_1` | 35.14 | none | 36.50 | +3.87% | 36.50 | 29.82 | new, new | 7.12, 1.75 | 13.56 | 184.8, 231.8 |
| `sky130_fd_sc_hd__dlxtp_1` | 61.10 | none | 60.33 | -1.27% | 46.69 | 60.33 | new, new | 0.87, 6.10 | 18.32 | 346.8, 244.9 |
| `fs_sync2_1` | 54.00 | 54.61 | 52.72 | -2.36% | 52.72 | 47.68 | new, new | 5.83, 5.33 | 9.55 | 211.7, 192.8 |

The table holds no row for `fs_bare_latch`, whose rows on `signoff/pending` give the reason.

## 2. MTBF

The table below gives log10 MTBF in seconds from the windows, for a 100 MHz clock and 10 MHz data. A cell with one loop has no slave to hold its value past a falling clock edge, so the conditions that need one do not apply to it.

| Cell | `direct_5tau` | `direct_8tau` | `falling_edge_7tau` | `clock_100MHz` (model only) |
|---|---|---|---|---|
| `fs_tg_dff_1` | -1.571 | -0.147 | left out | left out |
| `sky130_fd_sc_hd__dfxtp_1` | -1.512 | -0.116 | -0.638 | 56.990 |
| `fs_jam_latch_1` | -1.872 | left out | not applicable | not applicable |
| `sky130_fd_sc_hd__dlxtp_1` | left out | left out | not applicable | not applicable |
| `fs_sync2_1` | -1.563 | -0.128 | left out | left out |

## 3. Checks

The table below gives each cell's checks: the fitted tau within 5% of tau_ic, the playback within 5% or 2 ps, a region of four decades, the MTBF from the windows within 0.3 decades of the direct windows, the line's windows within 10% of the direct ones and every direct window a hundred times above the floor. A listed row misses and stands on the pending list with its figures left out of the table.

| Cell | Passed | Failed | Listed | Failed or listed rows |
|---|---|---|---|---|
| `fs_tg_dff_1` | 10 | 0 | 1 | log10_mtbf/falling_edge_7tau: windows -0.7503, direct -0.3646 log10 s, -0.386 decades at 378 ps |
| `sky130_fd_sc_hd__dfxtp_1` | 11 | 0 | 0 | none |
| `fs_jam_latch_1` | 7 | 0 | 2 | window/direct_8tau: rise line 6.53e-15 s, direct 6.563e-15 s, -0.498 %; fall line 1.095e-15 s, direct 8.998e-16 s, +21.7 %; floor/direct_8tau: rise 6.563e-15 s, 2.054e+07 times the deepest captured delta 3.2e-22 s (no floor); fall 8.998e-16 s, 21.34 times the floor 4.22e-17 s |
| `sky130_fd_sc_hd__dlxtp_1` | 6 | 0 | 3 | window/direct_8tau: rise line 8.042e-16 s, direct 1.105e-16 s, +628 %; fall line 2.697e-15 s, direct 2.671e-15 s, +0.993 %; floor/direct_5tau: rise 3.921e-14 s, 97.51 times the floor 4.02e-16 s; fall 5.692e-14 s, 4.097e+08 times the deepest captured delta 1.39e-22 s (no floor); floor/direct_8tau: rise 1.105e-16 s, 0.2748 times the floor 4.02e-16 s; fall 2.671e-15 s, 1.922e+07 times the deepest captured delta 1.39e-22 s (no floor) |
| `fs_sync2_1` | 10 | 0 | 1 | log10_mtbf/falling_edge_7tau: windows -0.8073, direct -0.1191 log10 s, -0.688 decades at 378 ps |
