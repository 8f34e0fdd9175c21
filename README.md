# flopsettle

flopsettle is a regression bench for the timing and metastability figures of a small set of sky130 latches and flip-flops. Every figure comes from the bench's own ngspice runs with the kit's device models. Each measurement job is one ngspice batch session that loops over its points inside the session, and Python renders the decks, reads the results strictly and writes one Liberty file per corner. The Liberty file carries the kit's header and the bench's own tables for clock-to-Q, output transition, setup, hold and pin capacitance.

## 1. Set-up

Two commands set up a fresh machine with ngspice 45, OpenSTA, Yosys, Icarus Verilog and the sky130A kit under `$PDK_ROOT`. The first builds the package and runs the main job on its default, the built cells at `tt_025C_1v80`. The second runs the tests.

    python3 -m venv .venv && .venv/bin/pip install -e ".[test,plot]" && .venv/bin/flopsettle run
    .venv/bin/python -m pytest -q

The run writes `build/lib/tt_025C_1v80/flopsettle_tt_025C_1v80.lib`. `flopsettle run --corner NAME --cell NAME -j N` selects corners, cells and the number of sessions at once, and `flopsettle models`, `arcs` and `liberty` run one stage from the files of the stages before it. `flopsettle check` simulates one setup and one hold value per data edge (CLK transition 0.5 ns, D transition 0.01 ns) and every pin capacitance again by a second method, and fails when a clock-to-Q growth lies outside 8.5% to 11.5% or a capacitance is more than 20% off the written value. Its report is `build/reports/CORNER/crosscheck.tsv`.

The metastability stages run alone: `flopsettle resolution` finds each loop's saddle and tau by the `.ic` method, `flopsettle meta` runs the balance, sweep and direct window sessions, and `flopsettle fit` writes `build/meta/CORNER.tsv`, which `flopsettle check --only meta` judges. They are not part of `run` or of CI yet, because the sweep fit misses its residual limit, as the pending list states.

## 2. Sign-off

The bench needs the machine's `signoff` command, which judges the written Liberty against fresh ngspice runs, OpenSTA, Yosys and the kit's own tables.

    signoff run signoff/flopsettle.toml

Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on the pending list `signoff/pending`, which also holds every part of the design that is not built yet. `.ci/run` runs the tests, the CI sample, `flopsettle check --only arcs` and `signoff run`, and prints the pending list.

## 3. Layout

The repository is laid out by stage.

| Path | Contents |
|---|---|
| `src/flopsettle/` | the package: models, engine, arcs, liberty, flow and the command line |
| `decks/` | SPICE deck templates and control scripts |
| `cells/` | the own cells' netlists and Verilog models, and `cells.toml` |
| `corners.toml`, `conditions.toml` | corners, option sets, the shared Liberty grids and the MTBF conditions |
| `signoff/` | signoff configuration and the pending list |
| `liberty/` | committed Liberty sample of the reference corner |
| `reports/` | committed short reports and the error histogram |
| `doc/` | the design review table |
| `tests/` | tests, with `cases/` for inputs written here and `fixtures/` for files taken from elsewhere |
