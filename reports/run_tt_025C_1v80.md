# Arcs runs at tt_025C_1v80

This report is written by `reports/sessions.py` from the sessions files of runs run-20261220T183621Z, run-20261220T180042Z, each the arcs stage of the CI sample.

## 1. Totals

The table below compares each run's stage wall time with the time its sessions spent. The parallel efficiency is the summed session wall time over the stage wall time times the sessions run at once.

| Figure | run-20261220T183621Z | run-20261220T180042Z |
|---|---|---|
| sessions at once | 2 | 8 |
| sessions | 14 | 14 |
| points | 920 | 920 |
| transient analyses | 920 | 920 |
| stage wall time | 371 s | 128 s |
| summed session wall time | 729 s | 902 s |
| longest session | 98 s | 128 s |
| summed ngspice transient analysis time | 566 s | 695 s |
| parallel efficiency | 98% | 88% |

## 2. Sessions of run-20261220T183621Z

The table below lists the sessions of run run-20261220T183621Z in the order they ended, from `build/arcs/tt_025C_1v80/sessions.json`.

| Session | Points | Transients | Wall (s) | Analysis (s) |
|---|---|---|---|---|
| `fs_tg_dff_1/tt_025C_1v80/ctoq_rise` | 49 | 49 | 22 | 13 |
| `fs_tg_dff_1/tt_025C_1v80/setup_rise` | 97 | 97 | 62 | 47 |
| `fs_tg_dff_1/tt_025C_1v80/hold_rise` | 96 | 96 | 89 | 72 |
| `fs_tg_dff_1/tt_025C_1v80/ctoq_fall` | 49 | 49 | 24 | 14 |
| `fs_tg_dff_1/tt_025C_1v80/setup_fall` | 97 | 97 | 60 | 45 |
| `fs_tg_dff_1/tt_025C_1v80/hold_fall` | 86 | 86 | 88 | 71 |
| `fs_tg_dff_1/tt_025C_1v80/pincap` | 1 | 1 | 1 | 1 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/ctoq_rise` | 49 | 49 | 26 | 16 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_rise` | 70 | 70 | 53 | 42 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_rise` | 94 | 94 | 98 | 81 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/ctoq_fall` | 49 | 49 | 27 | 16 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_fall` | 93 | 93 | 83 | 67 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_fall` | 89 | 89 | 95 | 80 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/pincap` | 1 | 1 | 2 | 1 |

## 3. Sessions of run-20261220T180042Z

The table below lists the sessions of run run-20261220T180042Z in the order they ended, from `build/arcs/tt_025C_1v80/sessions.json`.

| Session | Points | Transients | Wall (s) | Analysis (s) |
|---|---|---|---|---|
| `fs_tg_dff_1/tt_025C_1v80/ctoq_rise` | 49 | 49 | 26 | 14 |
| `fs_tg_dff_1/tt_025C_1v80/setup_rise` | 97 | 97 | 87 | 66 |
| `fs_tg_dff_1/tt_025C_1v80/hold_rise` | 96 | 96 | 110 | 89 |
| `fs_tg_dff_1/tt_025C_1v80/ctoq_fall` | 49 | 49 | 30 | 16 |
| `fs_tg_dff_1/tt_025C_1v80/setup_fall` | 97 | 97 | 81 | 61 |
| `fs_tg_dff_1/tt_025C_1v80/hold_fall` | 86 | 86 | 101 | 81 |
| `fs_tg_dff_1/tt_025C_1v80/pincap` | 1 | 1 | 2 | 1 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/ctoq_rise` | 49 | 49 | 29 | 18 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_rise` | 70 | 70 | 71 | 57 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_rise` | 94 | 94 | 128 | 105 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/ctoq_fall` | 49 | 49 | 31 | 19 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_fall` | 93 | 93 | 90 | 72 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_fall` | 89 | 89 | 114 | 94 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/pincap` | 1 | 1 | 2 | 1 |
