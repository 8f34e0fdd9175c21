#!/usr/bin/env python3
# ==============================================================================
# sessions.py : session times and parallel efficiency of arcs runs
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path


def load(text, corner):
    """One run given as BUILD or BUILD:CORES, with its sessions file."""
    folder, _, cores = text.partition(":")
    path = Path(folder) / "arcs" / corner / "sessions.json"
    try:
        summary = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"{path}: cannot be read ({error})")
    if not summary.get("jobs"):
        raise SystemExit(f"{path}: no sessions")
    if cores:
        summary["sessions_at_once"] = int(cores)
    if not summary.get("sessions_at_once"):
        raise SystemExit(f"{path}: sessions at once not recorded; give it as {folder}:CORES")
    summary["_path"] = f"build/arcs/{corner}/sessions.json"
    return summary


def totals(summary):
    jobs = summary["jobs"]
    session_wall = sum(job["wall_s"] for job in jobs)
    return {
        "sessions": len(jobs),
        "points": sum(job["points"] for job in jobs),
        "transients": sum(job["transients"] for job in jobs),
        "stage": summary["wall_s"],
        "session_wall": session_wall,
        "analysis": sum(job["analysis_s"] for job in jobs),
        "longest": max(job["wall_s"] for job in jobs),
        "efficiency": session_wall / (summary["wall_s"] * summary["sessions_at_once"]),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--run", action="append", required=True,
                        help="build folder of an arcs run, as BUILD or BUILD:CORES")
    parser.add_argument("--out", default="reports/run_{corner}.md")
    arguments = parser.parse_args(argv)
    runs = [load(text, arguments.corner) for text in arguments.run]
    figures = [totals(summary) for summary in runs]

    names = ", ".join(summary["run"] for summary in runs)
    lines = [
        f"# Arcs runs at {arguments.corner}",
        "",
        f"This report is written by `reports/sessions.py` from the sessions files of runs {names}, "
        "each the arcs stage of the CI sample.",
        "",
        "## 1. Totals",
        "",
        "The table below compares each run's stage wall time with the time its sessions spent. "
        "The parallel efficiency is the summed session wall time over the stage wall time times "
        "the sessions run at once.",
        "",
        "| Figure | " + " | ".join(summary["run"] for summary in runs) + " |",
        "|---|" + "---|" * len(runs),
        "| sessions at once | " + " | ".join(str(s["sessions_at_once"]) for s in runs) + " |",
    ]
    rows = (("sessions", "sessions", "{:d}"), ("points", "points", "{:d}"),
            ("transient analyses", "transients", "{:d}"), ("stage wall time", "stage", "{:.0f} s"),
            ("summed session wall time", "session_wall", "{:.0f} s"),
            ("longest session", "longest", "{:.0f} s"),
            ("summed ngspice transient analysis time", "analysis", "{:.0f} s"),
            ("parallel efficiency", "efficiency", "{:.0%}"))
    for label, key, form in rows:
        lines.append(f"| {label} | " + " | ".join(form.format(f[key]) for f in figures) + " |")

    for number, summary in enumerate(runs, 2):
        lines += [
            "",
            f"## {number}. Sessions of {summary['run']}",
            "",
            f"The table below lists the sessions of run {summary['run']} in the order they ended, "
            f"from `{summary['_path']}`.",
            "",
            "| Session | Points | Transients | Wall (s) | Analysis (s) |",
            "|---|---|---|---|---|",
        ]
        for job in summary["jobs"]:
            lines.append(f"| `{job['job']}` | {job['points']} | {job['transients']} | "
                         f"{job['wall_s']:.0f} | {job['analysis_s']:.0f} |")
    out = Path(arguments.out.format(corner=arguments.corner))
    out.write_text("\n".join(lines) + "\n")
    efficiencies = [f"{s['run']} {f['efficiency']:.0%}" for s, f in zip(runs, figures)]
    print(f"{out}: {', '.join(efficiencies)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
