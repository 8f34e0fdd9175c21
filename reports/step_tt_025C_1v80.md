# Sweep step at tt_025C_1v80

This report is written by `reports/step_report.py` from the metastability runs run-20261220T021132Z (nominal) and run-20261220T021123Z (maxstep_double), which swept both flip-flops at tt_025C_1v80 with a maximum step of 0.5 ps (the nominal set) and 1 ps (`maxstep_double`). Each new side runs from its top down to the balance search's last bracket, and each old side over the same range at four points per decade.

## 1. Region, floor and cost

The table below gives, for each cell, direction and step, the fit region that stage 6 chose, the floor it found, the tau of the line and the ngspice transient time and session wall time per new-side point.

| Cell | Direction | Step (ps) | Points | Deepest delta (s) | Floor | Region | Decades | Region ended by | tau_d (ps) | Analysis per point (s) | Wall per point (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | rise | 0.5 | 98 | 1e-22 | none | 4.86e-14 to 1.27e-19 s | 5.58 | drift | 53.20 | 1.46 | 1.78 |
| `fs_tg_dff_1` | fall | 0.5 | 95 | 2.48e-22 | none | 2.73e-13 to 6.99e-17 s | 3.59 | drift | 49.07 | 1.54 | 1.87 |
| `sky130_fd_sc_hd__dfxtp_1` | rise | 0.5 | 99 | 1e-22 | none | 8.58e-14 to 6.9e-18 s | 4.09 | drift | 70.13 | 2.20 | 2.50 |
| `sky130_fd_sc_hd__dfxtp_1` | fall | 0.5 | 97 | 1.64e-22 | 6.87e-22 s | 1.49e-13 to 2.03e-15 s | 1.87 | drift | 63.33 | 1.94 | 2.20 |
| `fs_tg_dff_1` | rise | 1 | 92 | 4.96e-22 | none | 4.7e-14 to 1.16e-19 s | 5.61 | drift | 53.21 | 0.69 | 1.00 |
| `fs_tg_dff_1` | fall | 1 | 97 | 1.24e-22 | none | 2.66e-13 to 3.7e-17 s | 3.86 | drift | 49.12 | 0.75 | 1.06 |
| `sky130_fd_sc_hd__dfxtp_1` | rise | 1 | 97 | 1.64e-22 | none | 8.4e-14 to 3.71e-18 s | 4.35 | drift | 70.18 | 1.25 | 1.57 |
| `sky130_fd_sc_hd__dfxtp_1` | fall | 1 | 99 | 1e-22 | 5.55e-22 s | 1.52e-13 to 2.09e-15 s | 1.86 | drift | 63.30 | 1.27 | 1.62 |

## 2. Old side

The table below gives the deepest swing of `Q` toward the new value on the old side, as a share of VDD, and the number of old-side points whose `Q` crossed 50% and came back (late events).

| Cell | Direction | Step (ps) | Deepest swing | Late events |
|---|---|---|---|---|
| `fs_tg_dff_1` | rise | 0.5 | 0.3% at 1e-22 s | 0 |
| `fs_tg_dff_1` | fall | 0.5 | 20.2% at 2.48e-22 s | 0 |
| `sky130_fd_sc_hd__dfxtp_1` | rise | 0.5 | 0.2% at 1e-22 s | 0 |
| `sky130_fd_sc_hd__dfxtp_1` | fall | 0.5 | 51.6% at 1.64e-22 s | 1 |
| `fs_tg_dff_1` | rise | 1 | 0.3% at 4.96e-22 s | 0 |
| `fs_tg_dff_1` | fall | 1 | 25.7% at 1.24e-22 s | 0 |
| `sky130_fd_sc_hd__dfxtp_1` | rise | 1 | 0.2% at 1.64e-22 s | 0 |
| `sky130_fd_sc_hd__dfxtp_1` | fall | 1 | 55.2% at 1e-22 s | 1 |
