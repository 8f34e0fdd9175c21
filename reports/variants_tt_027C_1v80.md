# Option variants at tt_027C_1v80

This report is written by `reports/variant_report.py` from the metastability tables of the runs below and `baselines/tt_027C_1v80.tsv`. Each option set changes one simulator option of the metastability jobs, and each is compared with the nominal baseline row of the same cell. The bound of both tau figures is 3%, and that of T0 10%.

| Option set | Run |
|---|---|
| `nominal` | run-20261220T033901Z |
| `reltol_loose` | run-20261220T024822Z |
| `reltol_tight` | run-20261220T024825Z |
| `gear` | run-20261220T030534Z |
| `maxstep_half` | run-20261220T030612Z |
| `maxstep_double` | run-20261220T030516Z |

## 1. tau and T0

The table below gives tau by both methods and T0 under each option set, with each figure's drift from the nominal baseline and the span of each direction's fit region.

| Cell | Option set | tau_ic (ps) | drift | fitted tau (ps) | drift | T0 (ps) | drift | rise region (decades) | fall region (decades) | Flagged |
|---|---|---|---|---|---|---|---|---|---|---|
| `fs_tg_dff_1` | `nominal` | 53.999 | +0.000% | 52.698 | +0.000% | 8.829 | +0.00% | 5.58 | 4.11 | none |
| `fs_tg_dff_1` | `reltol_loose` | 53.999 | +0.000% | 52.704 | +0.011% | 8.829 | -0.01% | 5.60 | 4.11 | none |
| `fs_tg_dff_1` | `reltol_tight` | 53.999 | -0.000% | 52.700 | +0.003% | 8.835 | +0.06% | 5.58 | 4.09 | none |
| `fs_tg_dff_1` | `gear` | 53.997 | -0.004% | 52.725 | +0.050% | 8.809 | -0.23% | 5.83 | 4.11 | none |
| `fs_tg_dff_1` | `maxstep_half` | 53.999 | +0.001% | 52.707 | +0.017% | 8.827 | -0.02% | 5.58 | 4.11 | none |
| `fs_tg_dff_1` | `maxstep_double` | 53.997 | -0.004% | 52.697 | -0.002% | 8.832 | +0.03% | 5.58 | 4.11 | none |
| `sky130_fd_sc_hd__dfxtp_1` | `nominal` | 71.327 | +0.000% | 69.316 | +0.000% | 7.462 | +0.00% | 4.09 | 2.11 | none |
| `sky130_fd_sc_hd__dfxtp_1` | `reltol_loose` | 71.328 | +0.001% | 69.311 | -0.007% | 7.452 | -0.14% | 4.09 | 2.12 | none |
| `sky130_fd_sc_hd__dfxtp_1` | `reltol_tight` | 71.327 | -0.000% | 69.311 | -0.008% | 7.443 | -0.26% | 4.09 | 2.12 | none |
| `sky130_fd_sc_hd__dfxtp_1` | `gear` | 71.324 | -0.003% | 69.310 | -0.008% | 7.457 | -0.07% | 4.09 | 2.11 | none |
| `sky130_fd_sc_hd__dfxtp_1` | `maxstep_half` | 71.327 | +0.001% | 69.324 | +0.011% | 7.460 | -0.03% | 4.11 | 2.11 | none |
| `sky130_fd_sc_hd__dfxtp_1` | `maxstep_double` | 71.325 | -0.003% | 69.369 | +0.077% | 7.442 | -0.27% | 4.35 | 2.11 | none |
