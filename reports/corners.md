# Liberty of the cell set by corner

Every corner's Liberty of the seven cells with a view was built outside CI with `flopsettle run --corner CORNER --all` and judged by `signoff run signoff/corner_CORNER.toml -D build=FOLDER`, with each own cell's Verilog model written for its corner by the Liberty stage. CI's two cells at `tt_025C_1v80` are judged by `signoff/flopsettle.toml`, the whole set there by `signoff/cellset.toml`, and the slow-corner sample of CI's two cells by `signoff/sample_ss_n40C_1v60.toml`. The kit-shift configurations hold the kit's inverter and buffer against the kit's tables and are measurements, whose method the report "The kit's tables against its device models" gives.

## 1. Verdicts

The table below is the output of `reports/corners.py` on each run's signoff folder. The ss and ff corners of the cell set set `unlike_kit`, so their `reference` check is not compared, and at the corners where the kit ships no tables there is nothing to compare.

| Configuration | Verdict | liberty | logic | arcs | reference | kit median error |
|---|---|---|---|---|---|---|
| `flopsettle` | PASS | pass, 11 of 11 | pass, 3 of 3 | pass, 28 of 28 | pass, 1 of 1 | 5.20%; constraints 10.86%, not judged |
| `cellset` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | pass, 1 of 1 | 6.64%; constraints 13.26%, not judged |
| `corner_tt_n40C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_tt_027C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | pass, 1 of 1 | 6.61%; constraints 12.72%, not judged |
| `corner_tt_100C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | pass, 1 of 1 | 5.03%; constraints 13.78%, not judged |
| `corner_tt_125C_1v80` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_n40C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_027C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_100C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ss_125C_1v60` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ff_n40C_1v95` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `corner_ff_027C_1v95` | OPEN | open, 25 of 26 | pass, 9 of 9 | pass, 91 of 91 | n/a | not compared |
| `corner_ff_100C_1v95` | OPEN | open, 25 of 26 | pass, 9 of 9 | pass, 91 of 91 | n/a | not compared |
| `corner_ff_125C_1v95` | PASS | pass, 28 of 28 | pass, 10 of 10 | pass, 100 of 100 | n/a | not compared |
| `sample_ss_n40C_1v60` | PASS | pass, 11 of 11 | pass, 3 of 3 | pass, 28 of 28 | n/a | not compared |
| `kit_shift_tt_025C_1v80` | PASS | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | pass, 1 of 1 | 9.61% |
| `kit_shift_tt_100C_1v80` | PASS | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | pass, 1 of 1 | 7.22% |
| `kit_shift_ss_n40C_1v60` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 12.40% |
| `kit_shift_ss_100C_1v60` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 14.50% |
| `kit_shift_ff_n40C_1v95` | FAIL | pass, 10 of 10 | pass, 2 of 2 | pass, 18 of 18 | fail, 0 of 1 | 21.60% |
| `kit_shift_ff_100C_1v95` | FAIL | pass, 10 of 10 | pass, 2 of 2 | fail, 17 of 18 | fail, 0 of 1 | 21.55% |

## 2. What stays open

At `ff_100C_1v95` and `ff_027C_1v95` the inverter misses signoff's arcs check at one point between grid points (-5.6%, allowed 5%, and -17.8%, allowed 2 ps), so it is left out of those corners' Liberty and listed, and the verdict is `SIGNOFF OPEN`. The grid gains no point yet. The clock-to-Q gate of `dfxtp_1` ran at the two tt kit corners, 3.28% at `tt_025C_1v80` and 2.72% at `tt_100C_1v80` (limit 10%, `reports/reference_corners.png`). At the four ss and ff kit corners the kit's tables are off its device models, signoff writes no reference file under `unlike_kit`, and the gate's figures against the kit's tables stand on the pending list: 12.43% at `ss_100C_1v60` and 13.57% at `ff_100C_1v95` from the earlier runs named there, and not measured at `ss_n40C_1v60` and `ff_n40C_1v95`.

## 3. Runs

The table below names the arcs run behind each corner's Liberty.

| Corner | Arcs run |
|---|---|
| `tt_025C_1v80` | run-20261221T043039Z; CI's two cells run-20261221T043226Z, the CI run of 9ff496c |
| `tt_n40C_1v80` | run-20261221T053924Z |
| `tt_027C_1v80` | run-20261221T050256Z |
| `tt_100C_1v80` | run-20261221T053009Z |
| `tt_125C_1v80` | run-20261221T054657Z |
| `ss_n40C_1v60` | run-20261221T050315Z, the jam latch run-20261221T052452Z; CI's two cells run-20261221T042445Z |
| `ss_027C_1v60` | run-20261221T055436Z |
| `ss_100C_1v60` | run-20261221T042142Z |
| `ss_125C_1v60` | run-20261221T060256Z |
| `ff_n40C_1v95` | run-20261221T051916Z |
| `ff_027C_1v95` | run-20261221T061111Z |
| `ff_100C_1v95` | run-20261221T041320Z |
| `ff_125C_1v95` | run-20261221T061929Z |
| kit-shift runs, six corners | run-20261221T035316Z |
