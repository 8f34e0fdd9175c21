#!/usr/bin/env python3
# ==============================================================================
# constraint_intervals.py : setup and hold at the midpoints of their intervals
# ==============================================================================
# Writes reports/constraint_intervals.md. With --run, the check off the grid's
# search (flopsettle.unseen) runs for CI's two flip-flops in each named build
# folder, at the midpoint of every interval from 0.2023925 ns upward of the
# Liberty's clock axis with D at 0.01 and 0.0531329 ns, of its data axis with
# CLK at the same two, and of both axes together, each bracket centred on the
# table's value there. The record goes to build/constraint_intervals/CORNER.json
# of the folder. The report compares each table with its search by the bound of
# the check off the grid, 5% or 2 ps, whichever is larger.
#
#   constraint_intervals.py --corner tt_025C_1v80 --build /tmp/tt --run -j 4
#   constraint_intervals.py --corner tt_025C_1v80 ss_n40C_1v60 --build /tmp/tt \
#                           --build /tmp/ss > reports/constraint_intervals.md

import argparse
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

from flopsettle import config, crosscheck, engine, flow, liberty, unseen

# intervals are taken from this transition upward, where the finer run of
# "Setup and hold grids between their points" holds no point
FROM_NS = 0.2023925
SMALL_NS = (0.01, 0.0531329)


def record_path(build, corner):
    return Path(build) / "constraint_intervals" / f"{corner}.json"


def axes(path, cell):
    """Clock and data transitions of the cell's setup table for D rise."""
    try:
        library = liberty.read_library(path)
        entry = library["cells"][cell.name]
    except (liberty.LibertyError, KeyError) as error:
        sys.exit(f"{path}: {error}")
    sense = "falling" if cell.capture_edge == "fall" else "rising"
    table = entry["tables"].get((cell.data, cell.clock, f"setup_{sense}", "rise_constraint"))
    if table is None or table.index_2 is None:
        sys.exit(f"{path}: {cell.name} has no 2-D setup table")
    return list(table.index_1), list(table.index_2)


def midpoints(index):
    """The midpoint of every interval of index from FROM_NS upward."""
    return [(low + high) / 2 for low, high in zip(index, index[1:]) if low >= FROM_NS * (1 - 1e-9)]


def points(clock, data):
    """(name, clock, data) of every point, off the grid in one axis or both."""
    found = []
    for small in SMALL_NS:
        found += [(f"clock {c:.6g}, D {small:g}", c, small) for c in midpoints(clock)]
        found += [(f"data {d:.6g}, CLK {small:g}", small, d) for d in midpoints(data)]
    # each data midpoint with the clock midpoint nearest to it
    for d in midpoints(data):
        c = min(midpoints(clock), key=lambda c: (abs(c - d), c))
        found.append((f"both {c:.6g}, {d:.6g}", c, d))
    return found


def run(build, corner_name, workers):
    os.environ["FLOPSETTLE_BUILD"] = str(build)
    setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
    corner = config.pick(setup.corners, [corner_name], "corner", "corners.toml")[0]
    cells = [setup.cells[name] for name in setup.sample]
    path = flow.liberty_path(setup, corner)
    clock, data = axes(path, cells[0])
    chosen = points(clock, data)
    try:
        values = unseen.table_values(path, cells, chosen)
        windows = crosscheck.library_windows(path, cells)
    except (unseen.UnseenError, crosscheck.CrossCheckError) as error:
        sys.exit(str(error))
    plans = {}
    for cell in cells:
        bench = dataclasses.replace(flow.make_bench(setup, corner, cell), windows=windows[cell.name])
        plans[cell.name] = unseen.plan(bench, values, chosen)
    name = flow.run_id()
    outcomes = engine.run_jobs([job for plan in plans.values() for job, _ in plan.values()],
                               workers, "intervals")
    rows = [row for cell in cells
            for row in unseen.rows_of(cell, plans[cell.name], outcomes, values, corner.vdd, chosen)]
    written = re.search(r"Written by flopsettle \S+, (run-\w+)\.", path.read_text())
    record = {"run": name, "corner": corner.name,
              "library_run": written.group(1) if written else "unnamed",
              "clock_ns": clock, "data_ns": data,
              "rows": [dataclasses.asdict(row) for row in rows]}
    target = record_path(build, corner.name)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(json.dumps(record, indent=1) + "\n")


def load(build, corner):
    path = record_path(build, corner)
    try:
        record = json.loads(path.read_text())
        rows = [unseen.Row(**row) for row in record["rows"]]
        if not rows or record["corner"] != corner:
            raise ValueError("no rows, or another corner")
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"{path}: {error}")
    return record, rows


def section(record, rows):
    failed = [row for row in rows if not row.passed]
    worst = max(rows, key=lambda row: row.over)
    clock, data = record["clock_ns"], record["data_ns"]
    lines = [f"## `{record['corner']}`, {len(clock)} clock by {len(data)} data transitions", "",
             f"Tables of arcs run {record['library_run']}, searches of run {record['run']}: "
             f"{len(rows)} searches, {len(failed)} missed. The worst lies at "
             f"{worst.over:.2f} of its bound: `{worst.cell}` {worst.figure}, "
             f"{1000 * worst.table_ns:.2f} ps against {1000 * worst.ngspice_ns:.2f} ps."]
    if failed:
        lines += ["", "| Cell | Entry, point | CLK (ns) | D (ns) | Table (ps) | Search (ps) "
                  "| Over the bound | Sense |", "|---|---|---|---|---|---|---|---|"]
        for row in sorted(failed, key=lambda row: row.over, reverse=True):
            lines.append(f"| `{row.cell}` | {row.figure} | {row.clock_ns:.6g} | "
                         f"{row.data_ns:.6g} | {1000 * row.table_ns:.2f} | "
                         f"{1000 * row.ngspice_ns:.2f} | {row.over:.2f} | "
                         f"{'optimistic' if row.optimistic else 'pessimistic'} |")
    return lines


HEADER = """\
# Setup and hold at the midpoints of their intervals

Written by `reports/constraint_intervals.py`. The finer run of "Setup and hold
grids between their points" holds no point between the grid's points from
0.2023925 ns upward, and the check off the grid reaches those intervals only at
a few points. Here the check's own search ran for both flip-flops
of CI's sample, each bracket centred on the table's value, at the midpoint of
every such interval of the clock axis with D at 0.01 and 0.0531329 ns, of the
data axis with CLK at the same two, and of both axes together. A search misses
where the table, read by the interpolation that OpenSTA uses, lies further from
it than 5% or 2 ps, whichever is larger.
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", required=True)
    parser.add_argument("--build", type=Path, required=True, action="append",
                        help="the build folder of each corner's arcs run, in the same order")
    parser.add_argument("--run", action="store_true", help="run the searches before the report")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    if len(args.build) != len(args.corner):
        parser.error("give one --build folder for each corner")
    if args.run:
        for corner, build in zip(args.corner, args.build):
            run(build, corner, args.jobs)
    lines = HEADER.splitlines()
    for corner, build in zip(args.corner, args.build):
        lines += [""] + section(*load(build, corner))
    print("\n".join(lines).rstrip())


if __name__ == "__main__":
    main()
