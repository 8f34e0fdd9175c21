# Liberty of the cell set by corner

Every corner's Liberty of the seven cells with a view is built outside CI with `flopsettle run --corner CORNER --all`, on the bench's 10 x 10 grid, its setup and hold grid and the windows of each cell's probe points, and judged by `signoff run signoff/corner_CORNER.toml -D build=FOLDER`, with each own cell's Verilog model written for its corner by the Liberty stage. The whole set at `tt_025C_1v80` is judged by `signoff/cellset.toml`, and the slow-corner sample of CI's two cells by `signoff/sample_ss_n40C_1v60.toml`. CI's own configuration, `signoff/flopsettle.toml`, is judged in CI. The kit-shift configurations hold the kit's inverter and buffer, run on their own, against the kit's tables and are measurements, whose method the report "The kit's tables against its device models" gives.

## 1. Verdicts on the eleven-by-nine setup and hold grid

The table below is the output of `reports/corners.py` on the signoff folders of the runs of section 4, whose setup and hold tables take eleven clock by nine data transitions. The ss and ff corners of the cell set set `unlike_kit`, so their `reference` check is not compared, and at the corners where the kit ships no tables there is nothing to compare.

| Configuration | Verdict | liberty | logic | arcs | reference | kit median error |
|---|---|---|---|---|---|---|
| `cellset` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | pass, 1 of 1 | 6.54%; constraints 12.40%, not judged |
| `corner_tt_027C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | pass, 1 of 1 | 6.54%; constraints 12.30%, not judged |
| `corner_tt_n40C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_tt_100C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | pass, 1 of 1 | 4.95%; constraints 12.98%, not judged |
| `corner_tt_125C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_n40C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_027C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_100C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_125C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ff_n40C_1v95` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ff_027C_1v95` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ff_100C_1v95` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ff_125C_1v95` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `sample_ss_n40C_1v60` | PASS | pass, 11 of 11 | pass, 3 of 3 | pass, 28 of 28 | n/a | not compared |

`flopsettle check` (`--all --only unseen`, and `--all --only arcs` at `tt_025C_1v80`) searched every flip-flop's, latch's and the synchronizer's setup and hold again at the check's points off the grid on the same Liberty files:

| Corner | Rows passed | Worst, times the bound | Where |
|---|---|---|---|
| `tt_025C_1v80` | 160 of 160 | 0.67 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |
| `tt_027C_1v80` | 160 of 160 | 0.67 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |
| `tt_n40C_1v80` | 160 of 160 | 0.55 | `fs_tg_dff_1` hold/fall_constraint, clock last |
| `tt_100C_1v80` | 160 of 160 | 0.61 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |
| `tt_125C_1v80` | 160 of 160 | 0.55 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |
| `ss_n40C_1v60` | 160 of 160 | 0.56 | `fs_tg_dff_1` setup/rise_constraint, clock off |
| `ss_027C_1v60` | 160 of 160 | 0.78 | `sky130_fd_sc_hd__dlxtp_1` setup/rise_constraint, clock last |
| `ss_100C_1v60` | 160 of 160 | 0.45 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock upper |
| `ss_125C_1v60` | 160 of 160 | 0.47 | `sky130_fd_sc_hd__dfxtp_1` setup/rise_constraint, clock last |
| `ff_n40C_1v95` | 160 of 160 | 0.44 | `sky130_fd_sc_hd__dfxtp_1` hold/fall_constraint, clock last |
| `ff_027C_1v95` | 160 of 160 | 0.46 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |
| `ff_100C_1v95` | 160 of 160 | 0.47 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |
| `ff_125C_1v95` | 160 of 160 | 0.46 | `sky130_fd_sc_hd__dfxtp_1` setup/fall_constraint, clock last |

## 2. Kit-shift measurements

The rows below are those that `reports/corners.py` wrote for the kit-shift runs on b94dc82, whose signoff folders are no longer at hand. The kit-shift configurations hold only the inverter and the buffer, which have no setup or hold table, so the setup and hold grid does not bear on them.

| Configuration | Verdict | liberty | logic | arcs | reference | kit median error |
|---|---|---|---|---|---|---|
| `kit_shift_tt_025C_1v80` | PASS | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | pass, 1 of 1 | 9.78% |
| `kit_shift_tt_100C_1v80` | PASS | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | pass, 1 of 1 | 7.65% |
| `kit_shift_ss_n40C_1v60` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 11.33% |
| `kit_shift_ss_100C_1v60` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 13.22% |
| `kit_shift_ff_n40C_1v95` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 23.23% |
| `kit_shift_ff_100C_1v95` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 21.19% |

## 3. Grid, windows and what stays open

The grid holds the kit's tt index points and, at every corner, the midpoints 0.2023925, 0.466527 and 1.0753715 ns of the three largest transition intervals and 2.3725, 6.218085 and 16.29696 fF of three load intervals, where the kit's grid missed signoff's between-point bound on the inverter ("The Liberty grid between its points"). With them the inverter passed signoff's arcs check at `ff_027C_1v95` and `ff_100C_1v95`, where it had been left out, and every corner gave `SIGNOFF PASS`. The finer study still found one midpoint of the inverter's `cell_fall` at `ff_n40C_1v95` that misses by 2.1 ps (allowed 2 ps); signoff's own point between grid points lay elsewhere there, and the miss stands on the pending list. The clock-to-Q gate of `dfxtp_1` ran at the two tt kit corners, 3.12% at `tt_025C_1v80` and 2.60% at `tt_100C_1v80` (limit 10%, 200 entries each, `reports/reference_corners.png`). At the four ss and ff kit corners the kit's tables are off its device models, signoff writes no reference file under `unlike_kit`, and the gate's figures against the kit's tables stand on the pending list from the earlier runs named there.

## 4. Runs

The table below names the arcs runs behind each corner's Liberty on the eleven-by-nine grid. Their code is that of 2096432 (`tt_025C_1v80`), 07bfab0 (`tt_027C_1v80`, `tt_100C_1v80`, `ss_n40C_1v60`, `ff_n40C_1v95` and `ff_125C_1v95`) and aa8dfa5 (the other seven), whose arcs and Liberty stages are the same. For the seven corners run on aa8dfa5 the Liberty stage of 903a546 wrote each Liberty again, the same to the byte, with the Verilog views at 1 ps, and section 1's verdicts are signoff's on those views. `tt_n40C_1v80` and `ss_027C_1v60` started in the same second and share their run's name.

| Corner | Arcs runs |
|---|---|
| `tt_025C_1v80` | flip-flops run-20261222T002721Z, latches and synchronizer run-20261222T004008Z, kit gates run-20261221T204905Z |
| `tt_027C_1v80` | run-20261222T010014Z |
| `tt_n40C_1v80` | run-20261222T062256Z |
| `tt_100C_1v80` | run-20261222T014749Z |
| `tt_125C_1v80` | run-20261222T072746Z |
| `ss_n40C_1v60` | run-20261222T012612Z |
| `ss_027C_1v60` | run-20261222T062256Z |
| `ss_100C_1v60` | run-20261222T073458Z |
| `ss_125C_1v60` | run-20261222T084328Z |
| `ff_n40C_1v95` | run-20261222T021457Z |
| `ff_027C_1v95` | run-20261222T082911Z |
| `ff_100C_1v95` | run-20261222T073158Z |
| `ff_125C_1v95` | run-20261222T022413Z |

The kit-shift runs on b94dc82 behind the rows of section 2 were run-20261221T090646Z, run-20261221T090730Z, run-20261221T090809Z, run-20261221T090900Z, run-20261221T090949Z and run-20261221T091031Z.
