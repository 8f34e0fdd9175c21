# Arcs run run-20261219T223046Z at tt_025C_1v80

This report is written by `reports/sessions.py` from `build/arcs/tt_025C_1v80/sessions.json` of run run-20261219T223046Z, which ran 14 ngspice sessions on 6 cores for the arcs stage of the CI sample.

## 1. Totals

The table below compares the stage's wall time with the time the sessions spent and the transient analysis time that ngspice reported.

| Figure | Value |
|---|---|
| sessions | 14 |
| points | 1422 |
| transient analyses | 1422 |
| stage wall time | 467 s |
| summed session wall time | 2083 s |
| summed ngspice transient analysis time | 1681 s |
| analysis share of session time | 81% |

## 2. Sessions

Each session is one job of one cell at the corner.

| Session | Points | Transients | Wall (s) | Analysis (s) |
|---|---|---|---|---|
| `fs_tg_dff_1/tt_025C_1v80/ctoq_rise` | 49 | 49 | 60 | 45 |
| `fs_tg_dff_1/tt_025C_1v80/setup_rise` | 153 | 153 | 188 | 146 |
| `fs_tg_dff_1/tt_025C_1v80/hold_rise` | 153 | 153 | 245 | 203 |
| `fs_tg_dff_1/tt_025C_1v80/ctoq_fall` | 49 | 49 | 55 | 41 |
| `fs_tg_dff_1/tt_025C_1v80/setup_fall` | 153 | 153 | 197 | 153 |
| `fs_tg_dff_1/tt_025C_1v80/hold_fall` | 153 | 153 | 258 | 211 |
| `fs_tg_dff_1/tt_025C_1v80/pincap` | 1 | 1 | 2 | 2 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/ctoq_rise` | 49 | 49 | 55 | 42 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_rise` | 153 | 153 | 212 | 171 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_rise` | 153 | 153 | 267 | 223 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/ctoq_fall` | 49 | 49 | 53 | 40 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/setup_fall` | 153 | 153 | 217 | 174 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/hold_fall` | 153 | 153 | 270 | 229 |
| `sky130_fd_sc_hd__dfxtp_1/tt_025C_1v80/pincap` | 1 | 1 | 2 | 2 |
