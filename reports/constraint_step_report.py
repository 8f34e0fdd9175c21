#!/usr/bin/env python3
# ==============================================================================
# constraint_step_report.py : maximum step study of the setup and hold grid
# ==============================================================================
# Writes reports/constraint_step_tt_025C_1v80_ff_n40C_1v95.md. With --run, the
# setup and hold searches of CI's sample run over the whole constraint grid of
# corners.toml at each corner, once at the reference step and once at each
# candidate, after the cell's probe points; records go under
# build/constraint_step/CORNER/. The report gives each candidate's worst move
# from the reference, against the 0.2 ps limit of the arcs step study.
#
#   constraint_step_report.py --run -j 8 > reports/constraint_step_tt_025C_1v80_ff_n40C_1v95.md

import argparse
import dataclasses
import json
import os
import sys

from flopsettle import arcs, config, engine, flow

CORNERS = ["tt_025C_1v80", "ff_n40C_1v95"]
REFERENCE = 0.25e-12
CANDIDATES = [2e-12]
LIMIT_PS = 0.2
CONSTRAINTS = [(kind, edge) for kind in ("setup", "hold") for edge in ("rise", "fall")]


def label(step):
    return f"{step * 1e12:g} ps"


def folder(setup, corner):
    return flow.build_dir(setup) / "constraint_step" / corner.name


def record_path(setup, corner, step):
    return folder(setup, corner) / f"{step * 1e12:g}ps.json"


def run(setup, corners, cells, workers):
    name = flow.run_id()
    benches, probes = {}, {}
    for corner in corners:
        flow.stage_models(setup, corner, cells)
        for cell in cells:
            key = (corner.name, cell.name)
            benches[key] = flow.make_bench(setup, corner, cell)
            probes[key] = arcs.probe_plan(benches[key], setup.grid)
    outcomes, failed = flow.run_cells("probes", {key: [job for job, _ in plan.values()]
                                                  for key, plan in probes.items()}, workers)
    if failed:
        sys.exit(f"probe sessions failed: {failed}")

    plans = {}
    for (corner, cell), bench in benches.items():
        windows = arcs.probe_windows_of(bench, setup.grid, probes[(corner, cell)], outcomes)
        bench = dataclasses.replace(bench, windows=windows)
        for step in [REFERENCE] + CANDIDATES:
            for kind, edge in CONSTRAINTS:
                plans[(corner, step, cell, kind, edge)] = arcs.constraint_job(
                    bench, kind, edge, setup.grid, label=f"step{step * 1e12:g}ps", step=step)
    jobs = [job for job, _ in plans.values()]
    # the reference sessions take about four times their estimate, so they start first
    jobs.sort(key=lambda job: -job.cost * (4 if "/step0.25ps_" in job.name else 1))
    done = engine.run_jobs(jobs, workers, "step")

    for corner in corners:
        for step in [REFERENCE] + CANDIDATES:
            record = {"run": name, "corner": corner.name, "step_s": step,
                      "hold_clock": "whole bracket",
                      **{key: value for key, value in arcs.record_axes(setup.grid).items()
                         if key.startswith("constraint")},
                      "cells": {}, "sessions": []}
            for cell in cells:
                tables = {}
                for kind, edge in CONSTRAINTS:
                    job, cases = plans[(corner.name, step, cell.name, kind, edge)]
                    values = arcs.constraint_values(done[job.name], cases)
                    tables[f"{kind}_{edge}_constraint"] = arcs.constraint_table(
                        cases, values, setup.grid)
                    record["sessions"].append({"job": job.name, "wall_s": done[job.name].wall_s,
                                               "analysis_s": done[job.name].analysis_s,
                                               "transients": done[job.name].transients})
                record["cells"][cell.name] = tables
            path = record_path(setup, corner, step)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record, indent=1) + "\n")


def load(setup, corner, step):
    path = record_path(setup, corner, step)
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        sys.exit(f"{path}: {error}")


def axes(record):
    """The clock and data transitions of a record's tables; a record without a
    clock axis of its own has the data's on both."""
    data = record.get("constraint_ns")
    return record.get("constraint_clock_ns", data), data


def worst(reference, candidate, clock, data):
    """The largest move in ps of any entry from the reference, with its cell, table,
    clock and data transitions and reference value; an entry that either record
    lacks fails."""
    moves = []
    for cell, tables in reference["cells"].items():
        for name, table in tables.items():
            other = candidate["cells"].get(cell, {}).get(name)
            if other is None or len(table) != len(clock) or len(other) != len(clock) or any(
                    len(row) != len(data) for row in table + other):
                sys.exit(f"{cell} {name}: the candidate lacks the table, or a table is not "
                         f"{len(clock)} x {len(data)}")
            for i, row in enumerate(table):
                for j, value in enumerate(row):
                    moves.append((abs(other[i][j] - value) * 1000, cell, name, clock[i], data[j],
                                  value * 1000))
    if not moves:
        sys.exit("the reference holds no entry")
    return max(moves)


def times(record):
    return (sum(s["wall_s"] for s in record["sessions"]),
            sum(s["analysis_s"] for s in record["sessions"]),
            sum(s["transients"] for s in record["sessions"]))


# records written before the hold points kept their clock where the data has
# settled for the whole bracket carry no hold_clock
EARLY_HOLD = (" The hold points of these runs placed their clock 1 ns after the data had "
              "settled, where the arcs stage keeps it where the data has settled for the whole "
              "bracket, so their hold entries are not the tables', while the step compared is "
              "the same.")


def early_hold(setup, corners):
    return any("hold_clock" not in load(setup, corner, step)
               for corner in corners for step in [REFERENCE] + CANDIDATES)


def report(setup, corners):
    # the grid of the study's records, which a later grid of corners.toml may differ from
    clock, data = axes(load(setup, corners[0], REFERENCE))
    runs = sorted({load(setup, corner, step).get("run", "unnamed") for corner in corners
                   for step in [REFERENCE] + CANDIDATES})
    lines = [f"# Setup and hold step at {' and '.join(c.name for c in corners)}", "",
             f"This report is written by `reports/constraint_step_report.py` from run "
             f"{', '.join(runs)}, whose records lie under `build/constraint_step/`.", "",
             f"The setup and hold tables of {' and '.join(f'`{c}`' for c in setup.sample)} were "
             f"searched over the whole {len(clock)} x {len(data)} constraint grid, both data edges, "
             f"once with each point's transient at the reference maximum step of "
             f"{label(REFERENCE)} and once under each candidate, while the prefix kept "
             f"{label(arcs.ARC_STEP)}. A candidate's worst move is the largest absolute "
             "difference from the reference over every entry at a corner. The limit is "
             f"{LIMIT_PS:g} ps.{EARLY_HOLD if early_hold(setup, corners) else ''} The "
             "sessions ran on every core beside other runs, so their times compare the steps "
             "only roughly.", "",
             "| Corner | Step | Worst move (ps) | Entry | Reference (ps) | Session wall (s) "
             "| Analysis (s) | Transients | Within limit |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        reference = load(setup, corner, REFERENCE)
        for step in [REFERENCE] + CANDIDATES:
            if axes(load(setup, corner, step)) != (clock, data):
                sys.exit(f"{record_path(setup, corner, step)}: another constraint grid")
        wall, analysis, transients = times(reference)
        lines.append(f"| `{corner.name}` | {label(REFERENCE)}, reference | | | | {wall:.0f} | "
                     f"{analysis:.0f} | {transients} | |")
        for step in CANDIDATES:
            record = load(setup, corner, step)
            move, cell, name, at_clock, at_data, value = worst(reference, record, clock, data)
            wall, analysis, transients = times(record)
            lines.append(f"| `{corner.name}` | {label(step)} | {move:.3f} | `{cell}` `{name}` "
                         f"(CLK {at_clock:g} ns, D {at_data:g} ns) | {value:.2f} | {wall:.0f} | "
                         f"{analysis:.0f} | {transients} | "
                         f"{'yes' if move <= LIMIT_PS else 'no'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run the study before the report")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
    corners = config.pick(setup.corners, CORNERS, "corner", "corners.toml")
    cells = [setup.cells[name] for name in setup.sample]
    if args.run:
        run(setup, corners, cells, args.jobs)
    print(report(setup, corners))


if __name__ == "__main__":
    main()
