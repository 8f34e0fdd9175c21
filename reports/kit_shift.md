# The kit's tables against its device models, by corner

This report is written from the output of `reports/kit_shift.py`, which reads signoff's `models/reference.CORNER.csv` of each `signoff/kit_shift_CORNER.toml` run. The inverter `sky130_fd_sc_hd__inv_1` and the buffer `sky130_fd_sc_hd__buf_1` were characterised by the bench at the six corners at which the kit ships tables, on their extracted netlists and by the method of the storage cells' clock-to-Q grid, first on the kit's 7 x 7 grid (arcs run run-20261221T035316Z, one invocation for the six corners) and again on the bench's 10 x 10 grid (arcs runs run-20261221T090646Z, run-20261221T090730Z, run-20261221T090809Z, run-20261221T090900Z, run-20261221T090949Z and run-20261221T091031Z, in the order of the tables' corners). signoff held the written tables against the kit's tables of each corner, interpolating the kit's tables at the points that the bench's grid adds, and its arcs check held them against its own ngspice runs.

## 1. Medians by cell and corner

The table below gives, for each corner and cell, the median error of the bench's delays and slews on its own grid against the kit's tables. A signed median above zero means that the bench's ngspice runs are slower than the kit's tables. The last column is signoff's `reference` figure: the median |error| of both cells' delays and slews pooled, whose limit is 10%.

| Corner | Cell | delay, signed median | delay, median \|error\| | slew, signed median | slew, median \|error\| | entries | both cells, median \|error\| |
|---|---|---|---|---|---|---|---|
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | +8.1% | 19.0% | +5.7% | 5.8% | 400 | 9.78% |
| `tt_025C_1v80` | `sky130_fd_sc_hd__buf_1` | +10.8% | 10.8% | +7.3% | 7.3% | 360 | 9.78% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__inv_1` | +7.7% | 20.0% | +5.0% | 6.6% | 400 | 7.65% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__buf_1` | +7.4% | 7.4% | +5.7% | 5.7% | 360 | 7.65% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__inv_1` | +0.9% | 16.5% | +0.7% | 13.3% | 400 | 11.33% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__buf_1` | -4.9% | 5.2% | -1.5% | 4.1% | 400 | 11.33% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__inv_1` | -2.4% | 19.2% | -2.1% | 11.4% | 400 | 13.22% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__buf_1` | -6.5% | 6.8% | -3.7% | 3.7% | 400 | 13.22% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__inv_1` | +27.8% | 27.8% | +8.0% | 8.1% | 400 | 23.23% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__buf_1` | +23.3% | 23.3% | +17.4% | 17.4% | 400 | 23.23% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__inv_1` | +24.9% | 32.6% | +2.7% | 4.4% | 400 | 21.19% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__buf_1` | +25.1% | 25.1% | +21.0% | 21.0% | 400 | 21.19% |

## 2. Signed median of each table

The table below splits the delay and slew medians by table, and shows which output edge carries the shift.

| Corner | Cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | +26.0% | -3.8% | +14.3% | +0.5% |
| `tt_025C_1v80` | `sky130_fd_sc_hd__buf_1` | +10.6% | +10.9% | +15.9% | +1.6% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__inv_1` | +25.5% | -5.1% | +11.8% | -0.4% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__buf_1` | +7.3% | +7.6% | +9.4% | +1.2% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__inv_1` | +19.0% | -13.7% | +21.6% | -7.1% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__buf_1` | -5.8% | -3.8% | +0.8% | -13.9% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__inv_1` | +18.0% | -20.8% | +9.1% | -15.9% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__buf_1` | -7.6% | -5.6% | +1.4% | -17.9% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__inv_1` | +29.5% | +15.4% | +30.4% | +1.1% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__buf_1` | +37.0% | +13.9% | +29.2% | +7.4% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__inv_1` | +37.9% | +7.6% | +32.8% | -0.4% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__buf_1` | +36.2% | +14.0% | +30.0% | +10.2% |

## 3. What the measurement shows

At `tt_025C_1v80` and `tt_100C_1v80` the pooled median lies within the limit (9.78% and 7.65%). Even there, the inverter's output rise, driven by its p-channel device, is 26% slower than the kit's table, while its fall agrees within 5.1%. At the ff corners every delay table of both cells is slower than the kit's, and the output rises by 29% to 38%. The kit's ff tables are therefore faster than its device models for the combinational cells, as for `dfxtp_1`, whose delays were 12% to 21% slower at `ff_100C_1v95` (arcs run run-20261221T003116Z). At the ss corners the inverter's fall is 14% to 21% faster and its rise 18% to 19% slower. The pooled medians there are 11.33% and 13.22%, past the limit like `dfxtp_1`'s 11.02% at `ss_100C_1v60` (arcs run run-20261221T010143Z).

The kit's tables at the four ff and ss corners are thus off its device models for every cell kind measured, not for the flip-flop alone. The cell set's configurations of those corners therefore set `unlike_kit`, whose reason gives the figures of the first runs (Section 4). The kit-shift configurations set none, because they measure the shift, and at the ff and ss corners their `reference` check fails by it. signoff notes that the device models of `libs.tech/ngspice` can give delays 15% apart from those of `libs.tech/combined`, which the bench uses. The models behind the kit's own tables were not run here.

## 4. On the kit's grid

The first runs, on the kit's 7 x 7 grid (arcs run run-20261221T035316Z), gave the tables below, with pooled medians of 9.60% and 7.22% at the tt corners, 12.40% and 14.50% at the ss corners and 21.60% and 21.55% at the ff corners. At `ff_100C_1v95` signoff's arcs check also failed there at one point between grid points, the inverter's fall delay at a slew of 466.5 ps into 16.3 fF (table 127.7 ps, ngspice 135.3 ps, -5.6%, allowed 6.76 ps), which led to the grid's added points ("The Liberty grid between its points").

| Corner | Cell | delay, signed median | delay, median \|error\| | slew, signed median | slew, median \|error\| | entries | both cells, median \|error\| |
|---|---|---|---|---|---|---|---|
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | +6.9% | 18.6% | +5.2% | 5.4% | 196 | 9.60% |
| `tt_025C_1v80` | `sky130_fd_sc_hd__buf_1` | +10.3% | 10.3% | +7.4% | 7.4% | 168 | 9.60% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__inv_1` | +6.8% | 19.0% | +4.6% | 6.2% | 196 | 7.22% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__buf_1` | +7.0% | 7.0% | +5.6% | 5.6% | 168 | 7.22% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__inv_1` | +0.6% | 16.3% | -0.1% | 14.8% | 196 | 12.40% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__buf_1` | -5.1% | 5.2% | -1.6% | 4.3% | 196 | 12.40% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__inv_1` | -2.9% | 18.9% | -2.4% | 17.9% | 196 | 14.50% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__buf_1` | -6.8% | 7.1% | -3.7% | 3.7% | 196 | 14.50% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__inv_1` | +26.9% | 26.9% | +7.8% | 8.0% | 196 | 21.60% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__buf_1` | +22.2% | 22.2% | +17.1% | 17.1% | 196 | 21.60% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__inv_1` | +22.7% | 31.9% | +3.5% | 4.2% | 196 | 21.55% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__buf_1` | +24.1% | 24.1% | +21.0% | 21.0% | 196 | 21.55% |

| Corner | Cell | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| `tt_025C_1v80` | `sky130_fd_sc_hd__inv_1` | +25.7% | -3.8% | +29.0% | -0.9% |
| `tt_025C_1v80` | `sky130_fd_sc_hd__buf_1` | +10.6% | +10.1% | +15.9% | +1.6% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__inv_1` | +25.0% | -4.9% | +23.6% | -1.2% |
| `tt_100C_1v80` | `sky130_fd_sc_hd__buf_1` | +7.1% | +6.8% | +9.4% | +1.1% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__inv_1` | +19.5% | -13.6% | +23.1% | -13.5% |
| `ss_n40C_1v60` | `sky130_fd_sc_hd__buf_1` | -4.8% | -5.2% | +0.7% | -14.6% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__inv_1` | +18.0% | -20.9% | +17.3% | -21.7% |
| `ss_100C_1v60` | `sky130_fd_sc_hd__buf_1` | -6.9% | -6.8% | +1.4% | -18.7% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__inv_1` | +31.2% | +7.8% | +45.2% | +0.1% |
| `ff_n40C_1v95` | `sky130_fd_sc_hd__buf_1` | +31.1% | +13.1% | +29.3% | +6.5% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__inv_1` | +40.0% | +3.8% | +42.1% | -0.4% |
| `ff_100C_1v95` | `sky130_fd_sc_hd__buf_1` | +35.5% | +12.8% | +30.4% | +9.6% |

## 5. Runs

- Liberty of both cells at each corner: `flopsettle run --corner CORNER --cell sky130_fd_sc_hd__inv_1 --cell sky130_fd_sc_hd__buf_1`, arcs runs as above.
- `signoff run signoff/kit_shift_CORNER.toml -D build=FOLDER` for each corner on the bench's grid: `SIGNOFF PASS` at `tt_025C_1v80` and `tt_100C_1v80`, and at the four ff and ss corners `reference` failed with the pooled medians above, while `liberty`, `logic` and `arcs` passed, the last at its points between grid points too.
