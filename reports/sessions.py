#!/usr/bin/env python3
# ==============================================================================
# sessions.py : session and time report of an arcs run
# ==============================================================================

import argparse
import json
import os
import sys
from pathlib import Path


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", default="reports/run_{corner}.md")
    parser.add_argument("--workers", type=int, default=os.cpu_count())
    arguments = parser.parse_args(argv)

    path = Path(arguments.build) / "arcs" / arguments.corner / "sessions.json"
    summary = json.loads(path.read_text())
    jobs = summary["jobs"]
    if not jobs:
        raise SystemExit(f"{path}: no sessions")
    points = sum(job["points"] for job in jobs)
    transients = sum(job["transients"] for job in jobs)
    session_wall = sum(job["wall_s"] for job in jobs)
    analysis = sum(job["analysis_s"] for job in jobs)

    lines = [
        f"# Arcs run {summary['run']} at {arguments.corner}",
        "",
        f"This report is written by `reports/sessions.py` from `{path.as_posix()}` of run "
        f"{summary['run']}, which ran {len(jobs)} ngspice sessions on {arguments.workers} cores "
        "for the arcs stage of the CI sample.",
        "",
        "## 1. Totals",
        "",
        "The table below compares the stage's wall time with the time the sessions spent and the "
        "transient analysis time that ngspice reported.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| sessions | {len(jobs)} |",
        f"| points | {points} |",
        f"| transient analyses | {transients} |",
        f"| stage wall time | {summary['wall_s']:.0f} s |",
        f"| summed session wall time | {session_wall:.0f} s |",
        f"| summed ngspice transient analysis time | {analysis:.0f} s |",
        f"| analysis share of session time | {100 * analysis / session_wall:.0f}% |",
        "",
        "## 2. Sessions",
        "",
        "Each session is one job of one cell at the corner.",
        "",
        "| Session | Points | Transients | Wall (s) | Analysis (s) |",
        "|---|---|---|---|---|",
    ]
    for job in jobs:
        lines.append(f"| `{job['job']}` | {job['points']} | {job['transients']} | "
                     f"{job['wall_s']:.0f} | {job['analysis_s']:.0f} |")
    out = Path(arguments.out.format(corner=arguments.corner))
    out.write_text("\n".join(lines) + "\n")
    print(f"{out}: {len(jobs)} sessions, {points} points, {summary['wall_s']:.0f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
