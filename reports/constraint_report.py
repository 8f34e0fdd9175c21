#!/usr/bin/env python3
# ==============================================================================
# constraint_report.py : seeded search against bisection, per constraint
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from flopsettle import stepstudy

CELLS = ["fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1"]


def read(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"{path}: cannot be read ({error})")


def load(build, corner):
    """Arc records of the cells and the sessions file of one build."""
    folder = Path(build) / "arcs" / corner
    records = {cell: read(folder / f"{cell}.json") for cell in CELLS}
    sessions = read(folder / "sessions.json")
    runs = {record["run"] for record in records.values()}
    if len(runs) != 1 or sessions.get("run") not in runs:
        raise SystemExit(f"{folder}: records and sessions of more than one run")
    counts = {job["job"]: job["transients"] for job in sessions["jobs"]}
    return records, counts, runs.pop()


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--before", required=True, help="build folder of the bisection run")
    parser.add_argument("--after", required=True, help="build folder of the seeded search run")
    parser.add_argument("--out", default="reports/constraint_search_{corner}.md")
    arguments = parser.parse_args(argv)

    before, counts_before, run_before = load(arguments.before, arguments.corner)
    after, counts_after, run_after = load(arguments.after, arguments.corner)
    size = len(before[CELLS[0]]["constraint_ns"])
    shape = (size, size)
    tables = {name: {cell: {table: record[table] for table in stepstudy.CONSTRAINTS}
                     for cell, record in records.items()}
              for name, records in (("before", before), ("after", after))}
    worst, kept = stepstudy.constraints_kept(tables["before"], tables["after"], CELLS, shape)

    lines = [
        f"# Seeded constraint search at {arguments.corner}",
        "",
        f"This report is written by `reports/constraint_report.py` from the arc records of run "
        f"{run_before}, whose setup and hold searches bisect their whole bracket, and run "
        f"{run_after}, whose searches seed each grid point's bracket from its solved neighbours "
        "and continue by regula falsi once both ends carry a delay. Both resolve the offset to "
        "0.1 ps at a maximum step of 1 ps.",
        "",
        "## 1. Constraints",
        "",
        "The table below gives, for each table of the CI sample, the largest difference of an "
        f"entry between the two runs. The limit is {stepstudy.CONSTRAINT_LIMIT_PS:g} ps.",
        "",
        "| Cell | Table | Largest difference (ps) | Entry (clock, data transition) | Bisection (ns) |",
        "|---|---|---|---|---|",
    ]
    grid = before[CELLS[0]]["constraint_ns"]
    for cell in CELLS:
        for table in stepstudy.CONSTRAINTS:
            move = stepstudy.worst_move(tables["before"], tables["after"], [cell], shape,
                                        "after", (table,))
            lines.append(f"| `{cell}` | `{table}` | {move.move_ps:.3f} | "
                         f"({grid[move.row]:g} ns, {grid[move.column]:g} ns) | "
                         f"{move.reference_ns:.6f} |")
    verdict = "within" if kept else "past"
    lines += [
        "",
        f"The largest difference over every entry is {worst.move_ps:.3f} ps "
        f"(`{worst.cell}` `{worst.table}`), {verdict} the limit.",
        "",
        "## 2. Transients",
        "",
        "The table below gives the transient analyses of each constraint session in both runs.",
        "",
        f"| Session | {run_before} | {run_after} |",
        "|---|---|---|",
    ]
    total_before = total_after = 0
    for job, count in counts_before.items():
        if job.rsplit("/", 1)[-1].split("_")[0] not in ("setup", "hold"):
            continue
        if job not in counts_after:
            raise SystemExit(f"{arguments.after}: no session {job}")
        total_before += count
        total_after += counts_after[job]
        lines.append(f"| `{job}` | {count} | {counts_after[job]} |")
    lines += [f"| all constraint sessions | {total_before} | {total_after} |",
              f"| whole arcs stage | {sum(counts_before.values())} | "
              f"{sum(counts_after.values())} |"]
    out = Path(arguments.out.format(corner=arguments.corner))
    out.write_text("\n".join(lines) + "\n")
    print(f"{out}: largest difference {worst.move_ps:.3f} ps, {verdict} the limit; "
          f"constraint transients {total_before} to {total_after}")
    return 0 if kept else 1


if __name__ == "__main__":
    sys.exit(main())
