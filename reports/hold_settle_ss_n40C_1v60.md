# Hold against the data's settled time at ss_n40C_1v60

This report is written by `reports/hold_settle.py` from run run-20261222T001305Z, whose record lies under `build/hold_settle/`.

The hold of `sky130_fd_sc_hd__dfxtp_1` for both data edges was searched by the arcs stage's own search at five points of the constraint grid, each bracket centred on the entry of the Liberty of arcs run run-20261221T214222Z, once with the arcs stage's hold layout and once each with the data settled 1 ns and 3 ns longer before the clock. With the arcs stage's layout the data's first ramp ends 1.51 ns (D 0.01 ns) to 2.75 ns (D 1.5 ns) before the clock's midpoint, whatever the point's offset. A lengthening's worst move is the largest absolute difference from the arcs stage's layout over both edges and the five points, against the 0.2 ps limit of the step studies.

| Points (CLK, D in ns) | Edge | Arcs stage's layout (ps) | 1 ns longer (ps) | 3 ns longer (ps) |
|---|---|---|---|---|
| 0.0531329, 0.466527 | rise | -218.98 | -218.98 | -218.98 |
| 0.01, 0.466527 | rise | -237.86 | -237.86 | -237.86 |
| 0.01, 0.282311 | rise | -176.16 | -176.16 | -176.16 |
| 0.0531329, 0.01 | rise | -41.72 | -41.77 | -41.77 |
| 1.5, 1.5 | rise | -196.21 | -196.23 | -196.25 |
| 0.0531329, 0.466527 | fall | -296.27 | -296.27 | -296.27 |
| 0.01, 0.466527 | fall | -315.66 | -315.66 | -315.66 |
| 0.01, 0.282311 | fall | -207.37 | -207.37 | -207.37 |
| 0.0531329, 0.01 | fall | -30.80 | -30.80 | -30.80 |
| 1.5, 1.5 | fall | -439.37 | -439.37 | -439.37 |

| Lengthening | Worst move (ps) | Where | Within limit |
|---|---|---|---|
| 1 ns | 0.050 | rise, CLK 0.0531329 ns, D 0.01 ns (-41.72 ps) | yes |
| 3 ns | 0.050 | rise, CLK 0.0531329 ns, D 0.01 ns (-41.72 ps) | yes |
