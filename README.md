# flopsettle

flopsettle is a regression bench for the timing and metastability figures of a small set of sky130 latches and flip-flops. Every figure comes from the bench's own ngspice runs with the kit's device models. Each measurement job is one ngspice batch session that loops over its points inside the session, and Python renders the decks, reads the results strictly and writes one Liberty file per corner. The Liberty file carries the kit's header and the bench's own tables for clock-to-Q, output transition, setup, hold and pin capacitance. A latch's tables are its enable-to-`Q` arc (`rising_edge`), its `D`-to-`Q` arc (`combinational`, `positive_unate`), `setup_falling` and `hold_falling`.

The kit flip-flop `sky130_fd_sc_hd__dfxtp_1` is simulated on the netlist that `signoff extract` writes from the kit's layout, with its diffusion geometry and coupling capacitances, because the kit's tables were made from the layout. The models stage writes it to `build/extracted/`. The own flip-flop `fs_tg_dff_1` has no layout, so each of its devices carries the drain and source geometry of a typical extracted kit flip-flop, as `cells/README.md` states. The table below gives the clock-to-Q of both cells at the sweep conditions (CLK transition 0.0531 ns, load 3.43 fF) from run run-20261220T172859Z, beside the values of run run-20261219T223046Z on the kit's shipped netlist and the own cell without diffusion geometry.

| Cell | `cell_rise` (ps) | `cell_fall` (ps) | `cell_rise` before (ps) | `cell_fall` before (ps) |
|---|---|---|---|---|
| `fs_tg_dff_1` | 232.5 | 206.2 | 212.5 | 187.7 |
| `sky130_fd_sc_hd__dfxtp_1` | 311.9 | 318.9 | 207.9 | 181.5 |

## 1. Set-up

The machine must hold ngspice 45, OpenSTA as `sta`, Yosys, Icarus Verilog, `signoff` and Python 3.11 or later on its `PATH`, and the sky130A kit under `$PDK_ROOT`; the commands below install none of them. Two commands then build the package and run the main job on its default, CI's sample (`fs_tg_dff_1` and `sky130_fd_sc_hd__dfxtp_1`, the `sample` list of `cells/cells.toml`) at `tt_025C_1v80`, and run the tests.

    python3 -m venv .venv && .venv/bin/pip install -e ".[test,plot]" && .venv/bin/flopsettle run
    .venv/bin/python -m pytest -q -n auto

The run writes `build/lib/tt_025C_1v80/flopsettle_tt_025C_1v80.lib`. `flopsettle run --corner NAME --cell NAME -j N` selects corners (`--corner all` runs every corner of `corners.toml` in turn, and a corner whose stage fails costs only itself), cells and the number of sessions at once (by default one per core that the process may use), `--all` takes every cell of `cells/cells.toml` (the arcs stage every cell with a Liberty view, and it names the others), and `flopsettle models`, `arcs` and `liberty` run one stage from the files of the stages before it. The Liberty stage writes the named cells from their arcs records and keeps the group of every other cell whose arcs record is finished and was made from the inputs as they are now, and it names each group that it keeps or leaves out. The arcs stage ends with the sessions that ended of all that it ran, and a command that runs stage 2, 4 or 5 ends with the run name under which their records stand. `flopsettle run --full` runs stages 4 to 8 after the Liberty at each corner as well (the combinational cells stop after the Liberty), compares each corner with its own baseline, and ends with one summary line per corner: every stage ended, the stage that stopped it, or the cells, checks and drift that failed. `flopsettle run --full --all --corner all` is the full run of the whole matrix. `flopsettle check` simulates one setup and one hold value per data edge (CLK and D transitions of 0.01 ns) and every pin capacitance again by a second method, and fails when a clock-to-Q growth lies outside 8.5% to 11.5% or a capacitance is more than 20% off the written value. Its report is `build/reports/CORNER/crosscheck.tsv`.

A kit cell joins the bench as a row of `cells/cells.toml` with `netlist = "extracted"`, its ports in the kit's order, its clock, data and output pins, its capture edge and timed delay, and a `liberty` kind. `flopsettle models --cell NAME` has signoff extract its layout, and `flopsettle pairs NAME` then lists every storage loop of that netlist (two nodes, each gating an nfet and a pfet of the stage that drives the other), from which the row's `pair` and `slave_pair` are chosen; stages 2, 4 and 5 check them against the same list before their sessions start.

A setup or hold time is the offset at which the timed delay has grown by 10% over its far value, resolved to 0.1 ps. The cell stays quiet from the prefix until its first data edge, so only a setup search's far point keeps the whole bracket ahead of its clock: every other setup point's clock comes its offset after the earliest data edge, but no earlier than 0.5 ns after the prefix's lead. A hold point keeps its clock where the data has settled for the whole bracket, and only its stop time follows its offset, because with the data settled 1 ns before the clock, as in a clock-to-Q point, `dfxtp_1`'s hold for `D` rise at `ss_n40C_1v60` moved by up to 3.8 ps (arcs run run-20261221T210739Z against run-20261221T193307Z). With the data settled 1 ns or 3 ns longer than the arcs stage places it, the same cell's holds of both data edges moved by no more than 0.050 ps at five grid points (run run-20261222T001305Z, `reports/hold_settle_ss_n40C_1v60.md`, written by `reports/hold_settle.py`). The first grid point of a session searches its whole bracket. Every later point starts from a 20 ps bracket centred on the offsets solved before it (its row neighbour plus its column neighbour's step along the row, or its one neighbour on the first row and column), which is doubled while it does not straddle. A setup search's passing end may climb past its bracket (1 ns) up to the far offset, which captures, because at `ss_n40C_1v60` the setup at a 1.5 ns clock transition lay beyond 1 ns on both sample cells (arcs run run-20261221T041432Z failed there with "bracket does not straddle, its passing end fails"). Once the failing end carries a delay, regula falsi on the delay's excess over the limit takes the place of halving, with the retained end's excess scaled down when it is kept twice (Anderson and Björck). A failing point that does not capture has no excess, so the step after it halves. A latch's hold only passes or fails, so it keeps its bisection. The clock-to-Q points of the flip-flops run at a maximum step of 2 ps, the cheapest step that kept every delay and slew entry within 0.2 ps of a 0.25 ps reference at `tt_025C_1v80` and `ff_n40C_1v95` (`reports/arcs_step_tt_025C_1v80_ff_n40C_1v95.md`, written by `reports/arcs_step_report.py`). The flip-flops' setup and hold points run at 2 ps as well, which kept every entry of the nine-by-nine grid of that time within 0.117 ps of a 0.25 ps reference (study run run-20261221T204835Z) at the same two corners (`reports/constraint_step_tt_025C_1v80_ff_n40C_1v95.md`, written by `reports/constraint_step_report.py`), while each session's prefix keeps 1 ps. Every other arcs transient, the synchronizer's clock-to-Q and constraint points among them, runs at 1 ps. Each cell's arcs stage starts with its probe points, the largest input transition into the least and the greatest load for each output edge (for a latch, of both arcs), and a probe point whose output has not passed 80% of its swing runs again with its window doubled, up to three times. The window after the last input ramp of every other point of the cell at that corner is then the probes' delay plus their 20% to 80% transition, straight in the load between the two probe loads, with a negative delay (an output that crosses before a slow input into a small load) counted as zero. `flopsettle check` takes the same windows from the clock-to-Q tables of the Liberty file that it checks. A clock-to-Q, latch or combinational point whose output has still not passed 80% runs once more with twice its window, and fails only then.

Before any session starts, every pair node that `cells/cells.toml` names must be a node of the simulated netlist, and each `pair` and `slave_pair` must be a storage loop of it: each node gates an nfet and a pfet of the channel-connected stage that drives the other node, which holds for an inverter, a clocked inverter and an inverter followed by a transmission gate. A pair that is no loop, such as a master node with a slave node, fails its cell with both names and the loops that the netlist holds. A stage prints one line as each session ends, with the sessions done of the total, the session's name, its points and its wall time. When a job fails, the stage still writes the results of every cell whose jobs all finished, names each failed cell with its first error and exits with 1. A failed cell's arc results are replaced by `build/arcs/CORNER/CELL.error.json`, and its Liberty group is not written.

The metastability stages follow the Liberty. `flopsettle resolution` finds each loop's saddle and tau_ic by the `.ic` method, `flopsettle meta` runs one balance search and both sides of the offset sweep per data direction, `flopsettle fit` writes `build/meta/CORNER.tsv`, and `flopsettle check --only meta` judges the fit. `--options NAME` runs these stages under another option set of `corners.toml`, with results beside the nominal ones. The balance search bisects a bracket of 300 ps or 20 tau_ic and stops at an unresolved point, a bracket below 1e-22 s or 70 halvings. The sweep runs from 100 ps or 2 tau_ic down to the last bracket, at eight points per decade on the new side, which stops after two points in a row that miss the new value, and at four on the old side. Every metastability transient runs at a maximum step of 0.5 ps, except at a corner listed under `[meta_step] breakpoint` in `corners.toml`, where a pulse burst on a node of its own puts a breakpoint at least every 0.5 ps from 50 ps before a point's first edge to 50 ps past the far delay after each clock edge, because the cell's own edges follow the clock's, and the step elsewhere is capped at tau/100. Stage 5 takes it there only when the committed comparison `reports/meta_step_CORNER.json` kept it: written by `reports/meta_step_report.py`, it runs the balance search with each step, the fixed step's in a 2 ps bracket around the breakpoint step's balance offset, and twelve deltas from 2 tau (at least 100 ps) down to 1e-16 s from each step's own balance offset, and keeps the breakpoint step only where every point of CI's sample in both directions captured with both steps and lay within 0.2% of tau. At `tt_025C_1v80` (comparison run run-20261221T105100Z, `reports/meta_step_tt_025C_1v80.md`) the two steps agreed within 0.16% of tau, while the balance offsets lay 4.6e-17 to 1.4e-15 s apart, so each step is held to its own balance offset: a shift of 1e-15 s moves the delay at 1e-16 s by tau ln 11, 2.4 tau. At `ss_n40C_1v60` (comparison run run-20261221T101441Z, `reports/meta_step_ss_n40C_1v60.md`) the breakpoint step took 54 to 83 s of transient time per twelve points against 425 to 597 s, but `dfxtp_1`'s fall direction lay up to 0.50% of tau from the fixed step below 1e-14 s, so it was not kept, and the corner keeps 0.5 ps; no corner takes it yet. A burst that ended 50 ps after the clock ramp had missed by up to 8.2% of tau there (comparison run run-20261221T092104Z), because the cell's own edges follow the clock's by up to the far delay. Stage 6 chooses each direction's fit region from local slopes, fits a line `t_d = a_d - tau_d ln(delta)` to its even points and plays back its odd points, and takes the larger tau_d as the fitted tau. The region and floor are chosen again from each round's cut until a round repeats the last one. A round that repeats an earlier round has entered a cycle, and the region is then the points common to every region of the cycle, judged once more by the 2 ps residual limit. A cell whose fit fails has no row in the table, which holds every other cell, and `flopsettle fit` names it and exits with 1.

The table below gives tau_ic of stage 4 in run run-20261220T021058Z and the fit of run run-20261220T021132Z at `tt_025C_1v80`, with the checks that CI applies: the fitted tau within 5% of tau_ic, the playback error within 5% or 2 ps, and a region of at least four decades for the direction that gives the fitted tau. Run run-20261220T030140Z of the same cells gave the same fit to the digits shown.

| Figure | `fs_tg_dff_1` | `sky130_fd_sc_hd__dfxtp_1` |
|---|---|---|
| tau_ic, master (ps) | 54.51 | 72.14 |
| tau_ic, slave (ps) | 53.26 | 67.36 |
| tau_rise (ps) | 53.20 | 70.13 |
| tau_fall (ps) | 49.07 | 63.33 |
| fitted tau against tau_ic | -2.41% | -2.78% |
| tau_fall against tau_ic | -9.98% | -12.2% |
| region of the rise direction (decades) | 5.58 | 4.09 |
| region of the fall direction (decades) | 3.59 | 1.87 |
| worst playback error (ps) | 1.38 | 1.43 |
| T0 (ps) | 8.91 | 7.50 |

Each direction's window at a resolution time is read from both sides of the sweep by interpolation in ln(delta). Beyond the deepest swept point it shrinks at the larger of tau_d and tau_ic. For a cell with a slave loop, stage 5 also measures the hand-off to the slave: the slave's balance search with the clock falling 3 tau_ic after the larger far delay, and a falling-edge sweep of both sides per direction centred on that offset. Stage 6 fits each direction's points whose delay exceeds t_far + t_e + 4 slave tau_ic, where t_e is the time from the direction's far delay to the edge, with a line `t_d = a'_d - tau'_d ln(delta)` by the region and floor rules of the clock-high sweep, and the hand-off factor `H_d` is the falling-edge line's window at t_e over the clock-high line's. A window past an edge at t_e is read from both sides of the falling-edge sweep, and beyond its deepest point it shrinks at the larger of tau'_d and the slave's tau_ic. Past a later edge at t_f the falling-edge line's window at t_e is carried at tau_ic to t_f and at tau'_d from there. The metastability table holds tau'_d, H_d and the span of the falling-edge region of each direction, and the datasheet form takes the larger tau'_d past the edge without the hand-off factor. The hand-off's balance search and sweep carry every figure past the falling edge, so when one of them fails its cell fails, and a cell whose falling-edge fit fails has no row. The MTBF is `2 / (f_clk f_data (W_rise + W_fall))`, with the datasheet form `exp(t_r / tau) / (T0 f_clk f_data)` beside it in the table. Stage 5 also finds, for each direction, the offset whose delay is that direction's own t_far plus t_r by bisection in ln(delta) (the direct window), at 5, 8 and 12 tau_ic with the clock high, at 7 tau_ic with the clock falling 3 tau_ic after the larger far delay (`falling_edge_7tau`) and at 12 tau_ic with the clock falling 8 tau_ic after it (`falling_edge_12tau`). The searches across the falling edge are centred on the offset at which the slave's decision changes, which its own balance search finds with the same clock, and each of their points runs 25 times the larger of the master's and the slave's tau_ic past the far delay, because the slave resolves what the master left. A direct search that fails costs only the conditions that it searched: the record keeps each one's timing and first error, `flopsettle meta` prints them, and stage 7 fails their rows, while the cell's other figures stand. A failed balance or sweep session still costs its cell. The conditions have a 100 MHz clock and 10 MHz data, and `clock_100MHz` (one period less the far delay and the setup time) is reported from the model alone. `flopsettle check --only meta` fails when log10 MTBF from the windows and from the direct windows differ by more than 0.3 decades, when a line's window differs from the direct one by more than 10% (at every direct condition, past a falling edge the hand-off model's), or when a direct window lies less than a hundred times above the floor or, where none was found, the deepest captured offset (past a falling edge those of the falling-edge sweep). It also fails when the larger tau'_d lies more than 5% from the slave's tau_ic, when a falling-edge playback point misses by more than 5% or 2 ps, or when the larger tau'_d's region spans less than two decades.

The table below gives log10 MTBF in seconds of CI's sample in stage 5 run run-20261220T231519Z (the Liberty of arcs run run-20261220T230836Z), from the windows and from the direct windows, with how the windows were read.

| Condition | `fs_tg_dff_1` windows | direct | read | `dfxtp_1` windows | direct | read |
|---|---|---|---|---|---|---|
| `direct_5tau` | -1.552 | -1.552 | swept | -1.505 | -1.505 | swept |
| `direct_8tau` | -0.117 | -0.117 | swept | -0.107 | -0.107 | swept |
| `direct_12tau` | 1.771 | 1.771 | swept | left out (1.729) | 1.729 | swept |
| `falling_edge_7tau` | left out | -0.334 | no hand-off | left out (-0.374) | -0.374 | falling-edge sweep |
| `falling_edge_12tau` | left out | 2.071 | no hand-off | left out (1.793) | 1.772 | hand-off model |
| `clock_100MHz`, model only | left out | none | no hand-off | left out | none | hand-off model |

On `dfxtp_1` the hand-off model gives the MTBF across the falling edge within 0.000 decades (`falling_edge_7tau`) and 0.021 decades (`falling_edge_12tau`) of the direct windows, where the first model, the master's window at the edge carried at the slave's tau_ic, was 0.25 decades off at `falling_edge_7tau` (run run-20261220T030140Z). Its hand-off factors are 0.788 (fall) and 0.973 (rise). Its slopes past the edge, 62.18 ps (fall) and 61.82 ps (rise), lie 7.7% and 8.2% below the slave's tau_ic of 67.36 ps, past the 5% limit, and at `falling_edge_12tau` the direction windows of the model lie 28% below and 36.5% above the direct ones, though their sum agrees. On `fs_tg_dff_1` the rise direction's falling-edge line leaves 2.05 ps at its region's top, past the 2 ps limit, because the local slope still falls from 64.7 to 44.7 ps per e-fold over the first five points past t_far + t_e + 4 slave tau_ic, so no hand-off is fitted. Both cells' figures past the falling edge are left out of the table and stand on the pending list with these errors. `dfxtp_1`'s fall line misses at 12 tau (14.5% narrower than the direct window, because its slope drifts past its 1.86-decade region) and stands there too. The line's windows lie within 1.4% (`fs_tg_dff_1`) and 4.5% (`dfxtp_1`) of the direct ones at 5 and 8 tau, and within 2.0% on `fs_tg_dff_1` at 12 tau.

`flopsettle baseline` writes the rows of its cells into `baselines/CORNER.tsv` from the nominal run of a corner and keeps the rows of every other cell unchanged: tau by both methods, T0, and clock-to-Q, setup and hold at the sweep conditions, with the log10 MTBF of every condition. Each row names the two runs that made it, the arcs run of its Liberty group (`liberty_run`, `none` for a cell without a Liberty view) and the stage 5 run of its metastability figures (`meta_run`). In `baselines/tt_025C_1v80.tsv` the rows of the two flip-flops come from arcs run run-20261222T002721Z and stage 5 run run-20261222T004842Z, and the latches' and the synchronizer's from arcs run run-20261222T004008Z and stage 5 run run-20261222T000254Z. That stage 5 run read the Liberty of the nine-by-nine runs, whose far delays and setup times at the sweep conditions, the only figures that stage 5 takes from a Liberty, are those of the eleven-by-nine Liberty to the last digit. In `baselines/tt_027C_1v80.tsv` every own cell's row with a Liberty view comes from arcs run run-20261222T010014Z, with stage 5 run run-20261222T020159Z for the two flip-flops and run-20261222T014613Z for the latches and the synchronizer. All of them are on the eleven-by-nine setup and hold grid. The bare latch's rows come from stage 5 runs run-20261220T224646Z and run-20261220T224612Z. `flopsettle drift` compares the cells, corners and option sets of its command line (`--options NAME`, repeated) with the nominal baseline row of the same cell and corner, prints the runs behind both sides of every compared row, every figure's drift and the MTBF drift without a bound, and exits with 1 when the largest excess of drift over bound is above zero. Stages 2, 4 and 5 stamp their records with SHA-256 digests of the model file, netlist, option set and corner that they simulated, and stage 6 and the Liberty carry them on. tau_ic is read from the stage 4 record, tau_fit, T0 and the MTBF from the metastability table and the Liberty figures from the Liberty file, and a figure whose record carries no digests or other ones than the inputs as they are now fails the comparison. `--figure NAME` (repeated) compares only the named figures and lists every other one as left out. The bounds and their reasons are in `baselines/bounds.toml`: 3% on tau (the specification's), 10% on T0, and 3% or 1 ps on the Liberty figures. The report ends with one line per compared corner, with its rows, its figures and its worst drift against that figure's bound, before the flagged figures and the verdict. CI runs it on its sample against `baselines/tt_025C_1v80.tsv`.

At `tt_027C_1v80`, outside CI, the metastability stages of the two flip-flops also run under the five option variants of `corners.toml`, and `reports/variants_tt_027C_1v80.md`, written by `reports/variant_report.py`, gives tau by both methods and T0 under each with its drift from the nominal baseline. No variant moved tau by more than 0.08% or T0 by more than 0.27%.

`reports/step_tt_025C_1v80.md` compares these sweeps with the same sweeps at a 1 ps step, and `reports/sweep_tt_025C_1v80.png`, drawn by `reports/sweep_plot.py`, shows every captured point with the fitted lines.

The cells outside CI's sample run with `--all`: the jam latch `fs_jam_latch_1`, the kit latch `sky130_fd_sc_hd__dlxtp_1` on its extracted netlist, the synchronizer `fs_sync2_1` and the bare latch `fs_bare_latch`, whose metastability a kick fixture measures and which has no Liberty view. A latch is timed from its `D` edge to `Q` against the Liberty `D`-to-`Q` delay, the synchronizer at its first stage's output `q1` against that node's own far delay, and the bare latch from the earlier kick to its pair's decision against the resolution time after a single kick. A cell with one loop has no slave to hold its value past a falling clock edge, so `falling_edge_7tau`, `falling_edge_12tau` and `clock_100MHz` are written as `not_applicable` for it. `reports/cellset_tt_025C_1v80.md`, written by `reports/cellset_report.py`, gives the metastability table of all six cells at `tt_025C_1v80` with tau by both methods, the hand-off of each cell with a slave loop and every check. The table below gives its tau figures, from the Liberty of arcs run run-20261221T043039Z and stage 5 run run-20261221T044006Z, both with `--all`.

| Cell | tau_ic (ps) | fitted tau (ps) | against tau_ic | T0 (ps) | Figures left out and listed |
|---|---|---|---|---|---|
| `fs_tg_dff_1` | 54.51 | 53.20 | -2.41% | 8.86 | the hand-off, with every figure past the falling edge |
| `sky130_fd_sc_hd__dfxtp_1` | 72.14 | 70.13 | -2.78% | 7.51 | `direct_12tau`; the hand-off, with every figure past the falling edge |
| `fs_jam_latch_1` | 35.52 | 40.85 | +14.99% | 7.55 | `direct_8tau`, `direct_12tau`; its fit misses the tau and region gates |
| `sky130_fd_sc_hd__dlxtp_1` | 61.74 | 67.24 | +8.91% | 4.97 | `direct_5tau`, `direct_8tau`, `direct_12tau`; its fit misses the tau and region gates |
| `fs_sync2_1` | 54.51 | 53.20 | -2.41% | 9.56 | the hand-off, with every figure past the falling edge |
| `fs_bare_latch` | 33.36 | 33.37 | +0.06% | 33.51 | none |

With the fitted tau, T0 gives in the datasheet form an MTBF below the MTBF from the windows wherever the two directions' slopes differ, by 0.33 decades (`fs_tg_dff_1`) and 0.41 decades (`fs_sync2_1`) at `direct_12tau`. These are log10 MTBF of 1.440 and 1.407 from the table's tau and T0 with tau_ic rounded to 55 ps, against 1.771 and 1.816 from the windows in stage 5 run run-20261221T044006Z (`reports/cellset_tt_025C_1v80.md`). Only the MTBF from the windows is held to the direct windows, and it is the figure to quote.

With the hand-off model, log10 MTBF from the windows lay within 0.3 decades of the direct windows at both conditions across the falling edge wherever a hand-off was fitted. In stage 5 run run-20261221T044006Z that is the synchronizer alone, at 0.000 decades at `falling_edge_7tau` and 0.209 decades at `falling_edge_12tau`, where the first model had missed by 0.694 decades at `falling_edge_7tau`. The hand-off's own checks miss on every cell with a slave loop. On `fs_tg_dff_1` the rise slope past the 4-tau margin still falls, so its line leaves 2.05 ps. On `dfxtp_1` the rise direction's new side past the edge stops growing at 7.1e-20 s, and its five returns below lie under four reference slopes above that flat level, so no line is fitted. The synchronizer's rise direction stops as well, and its old-side line, 17.6% above the slave's tau_ic on 0.98 decades, misses, as does its fall line at 12.3% below. Each cell's hand-off therefore stands on the pending list with its measured errors, and every figure past its falling edge is left out of the table. In CI's sample only `fs_tg_dff_1`'s hand-off runs. `reports/sweep_tt_025C_1v80.png` draws each flip-flop's falling-edge sweep beside its clock-high one.

In each latch one data direction's `Q` crosses 50% on its way to its level at the saddle, so its new-side delay stops growing at long dwells (601 ps on `fs_jam_latch_1`'s fall direction, 918 ps on `dlxtp_1`'s rise direction), and its late events are the old side's returns (flopsettle architecture, Section 5.7). Stage 6 finds the offset at which a direction's new side stops growing: its local slope stays under half the returns' reference slope from there down to its deepest point, over at least two decades, with at least five returns below. That direction's line is then fitted on the returns below the stop, with the region's top four reference slopes above the new side's flat level, and the new side keeps its own line for the windows above the stop. Every direct window bisects each side that holds a late event at its resolution time in the sweep and adds them, and each is held against the shallower floor found on either side. At `tt_025C_1v80` (stage 5 run run-20261221T032620Z) log10 MTBF from the sweep's windows agreed with these direct windows within 0.011 decades at 5, 8 and 12 tau on both latches. The returns' local slope, though, falls from 1.6 to 1.8 tau_ic at their first points to 1.04 tau_ic five decades deeper, so the old-side lines lie 15.0% (`fs_jam_latch_1`) and 8.9% (`dlxtp_1`) above tau_ic on regions of 2.25 and 2.22 decades. Both latches therefore miss the tau and region gates there, and stay outside CI with their misses on the pending list. A direct search that fails keeps the other resolution times of its session. `reports/cellset_tt_027C_1v80.md` gives the same tables at `tt_027C_1v80` from arcs run run-20261220T222957Z and stage 5 run run-20261220T231709Z of that corner (the bare latch run-20261220T224612Z), made before the stop of a new side, the direct windows of both sides and the per-offset floor were built, and not made again; the latches alone were run again there (stage 5 runs run-20261221T034134Z and run-20261221T034316Z), and their pending rows give those figures. There tau by both methods lay 0.9% to 1.2% below its value at `tt_025C_1v80`, and the bare latch's fall region now settles by the cycle rule. The synchronizer's clock-high window session of the fall direction stopped when ngspice found its timestep too small at 1.34 ns, which costs its `direct_5tau`, `direct_8tau` and `direct_12tau` there. All of these stand on the pending list.

## 2. Sign-off

The bench needs the machine's `signoff` command, which extracts the kit cells for the models stage and judges the written Liberty against fresh ngspice runs, OpenSTA, Yosys and the kit's own tables.

    signoff run signoff/flopsettle.toml

Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list `signoff/pending`, which also holds every part of the design that is not built yet. `.ci/run` runs the tests, the CI sample, `flopsettle check --only arcs`, the metastability stages with `flopsettle check --only meta`, `signoff run` and the clock-to-Q gate below, prints the wall time of every step as it ends and all of them at the close, and prints the pending list.

signoff plants three faults in copies of the project: `tests/faults/tau_log10.patch` fits each line against log10 of the offset and requires `flopsettle check --only meta` to fail the tau agreement row of `fs_tg_dff_1`, `tests/faults/drift_min.patch` takes the smallest excess as the worst drift and requires the planted drift test to fail, and `tests/faults/master_length.patch` draws one master-latch nfet of `fs_tg_dff_1` at twice its length, reruns stages 1 and 4 for that cell and requires `flopsettle drift --figure tau_ic` to flag its tau_ic. The other figures of that cell were not remade, so they are left out of that comparison by name.

signoff's configuration gives the kit flip-flop `parasitics = "c"`, so signoff simulates the same extracted netlist and judges its `reference` median at the limit for extracted netlists, 10%. The table below gives the figures of arcs run run-20261222T002721Z of CI's sample at `tt_025C_1v80`, on the bench's 10 x 10 grid and its eleven-by-nine setup and hold grid and outside CI, with signoff run on its Liberty. The clock-to-Q median pools the `cell_rise` and `cell_fall` entries and is computed by `reports/histogram.py` from signoff's `models/reference.tt_025C_1v80.csv`. CI fails when it exceeds 10%, because signoff's median over every delay and slew table (24.80%) hid a clock-to-Q median of 33.59% on the kit's shipped netlist in run run-20261220T014420Z. The histogram of every table is `reports/reference_tt_025C_1v80.png`, drawn from the same run. The script writes under `build/reports/CORNER/` unless `--out` names another path. The committed Liberty sample `liberty/flopsettle_tt_025C_1v80.lib` is that run's, and signoff's `rebuilt` check compares it with CI's.

| Figure | Value | Limit |
|---|---|---|
| signoff `reference` median, `dfxtp_1`, delay and slew entries | 4.83% | 10% |
| clock-to-Q median, `dfxtp_1`, 200 entries | 3.12% | 10% |
| worst `arcs` error, `fs_tg_dff_1` (`CLK` to `Q` rise slew) | 6.79 ps (0.40%) | 5% or 2 ps |
| worst `arcs` error, `dfxtp_1` (`CLK` to `Q` fall, between grid points) | 1.48 ps (0.29%) | 5% or 2 ps |
| constraints against the kit's, median, not judged | 12.97% | none |

The whole cell set's Liberty, built outside CI with `flopsettle run --all`, is judged by a second configuration, `signoff/cellset.toml`, which CI does not run. Its build folder is given as `-D build=FOLDER`.

    signoff run signoff/cellset.toml -D build=build

On the Liberty of the seven cells with a view at `tt_025C_1v80`, on the bench's 10 x 10 grid and eleven-by-nine setup and hold grid (the flip-flops of arcs run run-20261222T002721Z, the latches and the synchronizer of run-20261222T004008Z and the kit gates of run-20261221T204905Z), it gave `SIGNOFF PASS`, with `liberty` 28 of 28, `logic` 10 of 10 and `arcs` 100 of 100 items passed, and a `reference` median over the four kit cells of 6.54%. The committed Verilog models in `cells/` take their `specify` values from the committed Liberty samples at the sweep conditions, `fs_tg_dff_1.v` from the flip-flops' run and `fs_jam_latch_1.v` and `fs_sync2_1.v` from `liberty/flopsettle_tt_025C_1v80_latch_sync.lib`. That file is the Liberty of arcs run run-20261222T062456Z, which ran the latch and the synchronizer again on the same code, and its clock-to-Q, setup and hold entries at the sweep conditions equal those of run-20261222T004008Z in the baseline rows to the last digit. Delays are written to the nearest ps, and setup and hold up to the next ps, so that a model never accepts a data edge that the Liberty rejects. signoff did not simulate the synchronizer's setup and hold, and `flopsettle check --only arcs --all` passed them at its first stage's output on that Liberty with growths of 9.99% to 10.00% (limit 8.5% to 11.5%), and at the points off the grid above. The pending list names the gap.

`signoff/corner_CORNER.toml` judges the same cells, listed in `signoff/cellset_cells.toml`, at another corner, again outside CI, with each own cell's Verilog model written for that corner by the Liberty stage. `flopsettle run --corner all --all` builds the Liberty of every corner in turn. `reports/corners.md` gives each corner's verdict and counts, written by `reports/corners.py` from signoff's reports, and names each corner's arcs run. At the ss and ff corners the kit's tables are off its device models for every cell kind measured (`reports/kit_shift.md`), so their configurations set `unlike_kit` and `reference` is not compared there. On b94dc82 every one of the thirteen corners gave `SIGNOFF PASS`, with the inverter back in the Liberty at `ff_027C_1v95` and `ff_100C_1v95`, where the kit's 7 x 7 grid had missed signoff's between-point check. Those runs had the first release's 3 x 3 setup and hold grid. On the eleven-by-nine grid every one of the thirteen corners was run again, each with `SIGNOFF PASS` and 160 of 160 rows of the check off the grid passed, the worst at 0.78 of its bound (`reports/corners.md`, which names each corner's arcs run). The clock-to-Q gate of `dfxtp_1` gave 3.12% at `tt_025C_1v80` and 2.60% at `tt_100C_1v80` (limit 10%). It is not run where the kit's tables are shifted, and its figures against them from earlier runs, 13.57% at `ff_100C_1v95` and 12.43% at `ss_100C_1v60` (arcs runs run-20261221T003116Z and run-20261221T010143Z), stand on the pending list. The slow-corner sample of CI's two cells, `liberty/flopsettle_ss_n40C_1v60.lib` (arcs run run-20261222T002722Z), gave `SIGNOFF PASS` on `signoff/sample_ss_n40C_1v60.toml`, and a test compares its header with the kit's.

The grid holds the kit's tt index points and six midpoints, three of transition and three of load, at every corner. `reports/grid_points.py` runs the kit's inverter and buffer on a grid that holds a study grid and the midpoint of each of its intervals, and reads every table at every midpoint by OpenSTA's interpolation against ngspice's value there, by signoff's bound of 5% or 2 ps. On the kit's 7 x 7 grid the inverter's `cell_fall` missed at 12 to 15 midpoints at `ff_027C_1v95`, `ff_100C_1v95` and `tt_025C_1v80`, the worst past its bound 28.6 ps against 35.0 ps (-18.3%) at `ff_027C_1v95`; on the bench's grid it missed at one midpoint of the eight corners run, at `ff_n40C_1v95` by 2.1 ps (`reports/grid_points.md`).

The setup and hold tables have their own index, eleven clock transitions (`constraint_clock` in `corners.toml`, the tables' `index_1`) by nine data transitions (`constraint`, `index_2`), from 0.01 to 1.5 ns. Both hold the sweep conditions, so the metastability stages, the Verilog models and the baselines read setup and hold as table entries. The first release's 3 x 3 grid (0.01, 0.5 and 1.5 ns) was exact at its points, but between them bilinear interpolation lay up to 11.7 times the bound of 5% or 2 ps from a new search, at 26 of 40 entries of the committed `tt_025C_1v80` sample and 22 of 40 of the `ss_n40C_1v60` sample (arcs runs run-20261221T091354Z and run-20261221T090825Z, checked at five points off the grid by the check below), and several holds were too negative, so STA accepted a data change up to 15.1 ps sooner after the clock than the flip-flop tolerates. `reports/constraint_grid.py` searches both flip-flops' setup and hold on eleven transitions in both axes, the bench's transition grid with the midpoint of its third interval, and reads each candidate grid, a subset of them, at every finer point off it. At `tt_025C_1v80` and `ss_n40C_1v60` (arcs runs run-20261221T193306Z and run-20261221T193307Z, `reports/constraint_grid.md`) every second point of the eleven missed at 32 to 63 finer points per cell and corner, every grid that leaves out one of the nine points missed at 10 to 105 of 912, and nine points in both axes missed at none of their 640. That finer run holds no point between the nine points above 0.122474 ns, so `reports/constraint_intervals.py` searches setup and hold again, by the check's own search, at the midpoint of every interval from 0.2023925 ns upward of either axis with the other at 0.01 or 0.0531329 ns, and of both axes. On the nine-by-nine tables of the samples (arcs runs run-20261221T214221Z and run-20261221T214222Z) its searches, run outside the bench without a run name, missed in two clock intervals at small data transitions: `dfxtp_1`'s setup for `D` fall at CLK 0.86305725 ns and D 0.01 ns read -26.85 ps against -29.16 ps at `tt_025C_1v80`, 1.16 times the bound, and its setup for `D` rise at CLK 0.374419 ns lay 2.02 ps above the search at `ss_n40C_1v60` (bound 2 ps). Every miss lay above the search, so it was pessimistic. The clock axis therefore holds those two midpoints as well. On its tables (arcs runs run-20261222T002721Z and run-20261222T002722Z) the study missed at none of its 232 searches at either corner, the worst at 0.67 of the bound at `tt_025C_1v80` and 0.40 at `ss_n40C_1v60` (`reports/constraint_intervals.md`; its searches' run, run-20261222T004008Z, started in the same second as the latches' arcs run below and shares its name).

`flopsettle check --only arcs` also searches each flip-flop's, latch's and the synchronizer's setup and hold of both data edges again by the arcs stage's own search, with each bracket centred on the table's value, at CLK and D 0.16 ns, at CLK 0.16 ns with D 0.01 ns and the reverse, at CLK and D 0.2 ns and 1.3 ns, the last in the last interval, at CLK 0.558635 ns with D 0.01 ns and CLK 1.28768575 ns with D 0.0531329 ns, the two points of the interval study furthest from the tables, and at the sweep conditions, and fails when the table lies further than 5% or 2 ps from the search. A table value below the search's is marked optimistic. Its report is `build/reports/CORNER/unseen.tsv`. On the committed samples of CI's two cells, arcs runs run-20261222T002721Z at `tt_025C_1v80` and run-20261222T002722Z at `ss_n40C_1v60`, it passed 64 of 64 rows at each corner, the worst at 0.67 of its bound at `tt_025C_1v80` (`dfxtp_1`'s setup for `D` fall at CLK 1.28768575 ns, 1.34 ps off) and 0.56 at `ss_n40C_1v60` (`fs_tg_dff_1`'s setup for `D` rise at CLK 0.16 ns and D 0.01 ns, 1.12 ps off). Their tables lay within 0.187 ps (`tt_025C_1v80`) and 0.147 ps (`ss_n40C_1v60`) of the finer run's at each of the 648 entries that both hold. On the Liberty of every cell at `tt_025C_1v80` (the flip-flops of arcs run run-20261222T002721Z and the latches and the synchronizer of run-20261222T004008Z) it passed the latches' and the synchronizer's 96 rows as well, the worst at 0.52 of its bound (the synchronizer's setup for `D` fall at CLK 1.28768575 ns, 1.03 ps off). The latches and the synchronizer share the eleven-by-nine grid, but were run neither on the finer grid nor in the interval study.

The kit's inverter and buffer (`sky130_fd_sc_hd__inv_1` and `buf_1`, kind `comb` in `cells/cells.toml`) are characterised by the same method, on their extracted netlists, to tell a shift of the kit's tables from a fault of the bench. They have arcs, pin capacitance and a Liberty group, and no metastability stage. `signoff/kit_shift_CORNER.toml` holds them against the kit's tables at each of the six corners at which the kit ships tables. Those configurations set no `unlike_kit`, because they measure the shift. On the bench's grid (arcs runs run-20261221T090646Z to run-20261221T091031Z) the pooled `reference` median lay at 9.78% and 7.65% at `tt_025C_1v80` and `tt_100C_1v80`, and at 11.33% to 23.23% at the four ss and ff corners, where every delay table of both cells is off in the same senses as the flip-flop's. The kit's tables there are therefore off its device models for every cell kind measured, and the cell set's configurations of the ss and ff corners judge it with `unlike_kit`, whose reason quotes the first such runs on the kit's grid (arcs run run-20261221T035316Z). The report `reports/kit_shift.md` gives every median by cell, corner and table, for both runs.

## 3. Performance

CI's budget is 60 minutes on a machine with two cores, and the project holds it to 40. The table below gives the wall time of every step of `.ci/run` on a clean clone of 6f7c0d3 with an empty `HOME`, pinned to cores 0 and 1, the first run with the eleven-by-nine setup and hold grid, beside the clean-clone runs of f5a293d, the first with the nine-point grid, of e6d4727, the first with the probe windows and the 10 x 10 grid, and of add312c, the first with the hand-off jobs and the 12 tau windows, pinned the same way. For the first 12 minutes of the 6f7c0d3 run, through its tests and the first third of its arcs stage, the machine's other six cores ran the arcs stages of two corners. For the first five minutes of the add312c run the machine's other six cores ran the cell set's metastability stages, and later the test suite and a signoff run took some of them for a few minutes at a time. The f5a293d and e6d4727 runs had the machine to themselves. All four runs ended with `SIGNOFF PASS`.

| Step | 6f7c0d3 (s) | f5a293d (s) | e6d4727 (s) | add312c (s) |
|---|---|---|---|---|
| environment | 22 | 22 | 30 | 26 |
| tests | 182 | 141 | 231 | 182 |
| models | 3 | 3 | 5 | 4 |
| arcs | 1082 | 917 | 426 | 380 |
| liberty | 1 | 1 | 2 | 2 |
| check arcs | 87 | 63 | 14 | 17 |
| resolution | 17 | 16 | 26 | 26 |
| meta | 740 | 712 | 992 | 1404 |
| fit | 1 | 1 | 2 | 2 |
| check meta | 1 | 1 | 1 | 2 |
| drift | 1 | 2 | 2 | 2 |
| signoff | 24 | 24 | 29 | 33 |
| clock-to-Q median | 2 | 1 | 1 | 3 |
| total | 2164 (36.1 min) | 1904 (31.7 min) | 1761 (29.4 min) | 2083 (34.7 min) |

On 6f7c0d3 the arcs stage ran 6545 transients, 6135 of them the setup and hold searches of 99 cases a session, and `check arcs` searched the 64 constraints off the grid. On f5a293d the arcs stage ran 5479 transients, 5069 of them the setup and hold searches of 81 cases a session, and `check arcs` searched the 48 constraints off the grid. The metastability stage, which the grid change did not touch, took 712 s against 992 s on e6d4727, so the two runs' times differ by more than the change, and the arcs stage's growth is better read from its transients, 5479 against 1133.

On e6d4727 the arcs stage ran its four probe sessions and 1133 transients in all, on grids of 100 clock-to-Q points per edge where add312c's had 49, and CI's sample runs the hand-off jobs of `fs_tg_dff_1` alone.

The hand-off jobs of both sample cells (the slave's balance search and four falling-edge sweep sessions per cell) and the searches at 12 tau and at `falling_edge_12tau` added 591 s to the metastability stage, which is now two thirds of CI. CI's sample now runs the hand-off jobs for `fs_tg_dff_1` only, as the design budgets them (the `handoff_sample` list of `cells/cells.toml`). `dfxtp_1`'s rows past the falling edge say so in CI and stand under its hand-off's pending row, and a named cell or `--all` runs every cell's hand-off.

The arcs stage of the CI sample ran 920 transients in run run-20261220T172859Z, against 1422 with bisection in run run-20261220T164933Z. The setup and hold searches took 722 of them against 1224, and their constraints lay within 0.089 ps of the bisection's (`reports/constraint_search_tt_025C_1v80.md`, written by `reports/constraint_report.py`). A stage starts its sessions longest first by each job's own estimate of its transients and simulated time, so on many cores the stage ends with its longest session. The table below gives the stage's parallel efficiency, the summed session wall time over the stage wall time times the sessions run at once (`reports/run_tt_025C_1v80.md`, written by `reports/sessions.py`).

| Figure | run-20261220T183621Z | run-20261220T180042Z |
|---|---|---|
| sessions at once | 2 (first CI run of bf87324) | 8 (machine otherwise idle) |
| stage wall time | 371 s | 128 s |
| summed session wall time | 729 s | 902 s |
| longest session | 98 s | 128 s |
| parallel efficiency | 98% | 88% |

On eight cores the stage ends with its longest session, a hold search of `dfxtp_1`, so a constraint job split per grid row would shorten it there. On two cores the split would only add first cases that search their whole bracket, and it is not made.

Each job is one ngspice session that loops over its points. `reports/session_bench.py` times that form against one ngspice process per point that loads the full kit library and simulates from time zero, the way the open characterisers run, on the first 40 points of the rise clock-to-Q grid of `fs_tg_dff_1` at a 1 ps step. In run run-20261220T173227Z (five alternating rounds on one core) the processes took 232.6 s and the session 21.9 s at the median, a ratio of 10.5 against the aim of at least 10, with rounds between 9.0 and 11.8. An earlier run of three rounds, run-20261220T165235Z, gave 9.6, so the aim is met only narrowly. The session's wall time was 1.43 times its transient analysis time (0.55 s against 0.38 s per point), past the aim of 1.2, and the pending list holds that figure. The two forms gave the same clock-to-Q within 0.23 ps (`reports/session_bench_tt_025C_1v80.md`).

## 4. Layout

The repository is laid out by stage.

| Path | Contents |
|---|---|
| `src/flopsettle/` | the package: models, engine, arcs, liberty, flow and the command line |
| `decks/` | SPICE deck templates and control scripts |
| `cells/` | the own cells' netlists and Verilog models, and `cells.toml` |
| `corners.toml`, `conditions.toml` | corners, option sets, the shared Liberty grids and the MTBF conditions |
| `signoff/` | signoff configuration and the pending list |
| `baselines/` | committed baselines of the nominal runs and the drift bounds |
| `liberty/` | committed Liberty samples: CI's two cells at the reference and the slow corner, and the jam latch and the synchronizer at the reference corner |
| `reports/` | committed short reports and the error histogram |
| `doc/` | the design review table |
| `tests/` | tests, with `cases/` for inputs written here and `fixtures/` for files taken from elsewhere |
