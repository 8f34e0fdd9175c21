#!/usr/bin/env python3
# ==============================================================================
# cellset_report.py : metastability table and checks of the cell set
# ==============================================================================

import argparse
import csv
import json
import sys
from pathlib import Path

from flopsettle import config, fit, flow, metatable, mtbf

PS = 1e-12


def _checks(path):
    """The check rows of stage 7 by cell."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle, delimiter="\t"))
    except OSError:
        raise SystemExit(f"{path}: no metastability check report; run flopsettle check") from None
    if not rows or "result" not in rows[0]:
        raise SystemExit(f"{path}: not a metastability check report")
    by_cell = {}
    for row in rows:
        by_cell.setdefault(row["cell"], []).append(row)
    return by_cell


def _runs(text):
    runs = text.split(",")
    return f"run {runs[0]}" if len(runs) == 1 else "runs " + ", ".join(runs)


def _mtbf(row, name):
    if name in row.not_applicable:
        return "not applicable"
    figures = row.mtbf[name]
    return "left out" if figures is None else f"{figures.log10_mtbf:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Metastability table and checks of the cell set.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--out", default="reports/cellset_{corner}.md")
    arguments = parser.parse_args(argv)

    setup = config.load()
    corner = setup.corners[arguments.corner]
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    table = metatable.read(flow.meta_table_path(setup, corner), conditions)
    checks = _checks(flow.meta_report_path(setup, corner))
    cells = [name for name in setup.cells if name in table.rows]
    build = str(flow.build_dir(setup))
    sides = {}
    for name in cells:
        record = json.loads((flow.meta_dir(setup, corner) / f"{name}.fit.json").read_text())
        lines = fit.from_record(record["sweep"]).lines
        sides[name] = {d: lines[d].side if lines[d].stop is None
                       else f"old below {lines[d].stop:.3g} s" for d in fit.DIRECTIONS}

    lines = [
        f"# Metastability of the cell set at {corner.name}", "",
        f"This report is written by `reports/cellset_report.py` from the metastability table of "
        f"{_runs(table.run)} and the checks of `flopsettle check --only meta` on it. tau_ic is "
        "measured from the saddle by the `.ic` method and the fitted tau is the larger slope of "
        "the two data directions' lines in ln(delta). A direction whose new side stops growing, "
        "because its output crosses 50% while it relaxes toward its saddle level, is fitted on "
        "the old side's late returns below the offset at which it stops, which the sides column "
        "gives. Each direct window adds the sides that hold a late event at its resolution time.",
        "",
        "## 1. tau and T0", "",
        "The table below gives tau by both methods, the fit of each direction and T0.", "",
        "| Cell | tau_ic (ps) | slave tau_ic (ps) | fitted tau (ps) | against tau_ic | tau_rise (ps) "
        "| tau_fall (ps) | sides (rise, fall) | regions (decades) | T0 (ps) | t_far rise, fall (ps) |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name in cells:
        row = table.rows[name]
        slave = "none" if row.tau_slave is None else f"{row.tau_slave / PS:.2f}"
        lines.append(
            f"| `{name}` | {row.tau_ic / PS:.2f} | {slave} | {row.tau_fit / PS:.2f} "
            f"| {row.tau_difference:+.2f}% | {row.tau_rise / PS:.2f} | {row.tau_fall / PS:.2f} "
            f"| {sides[name]['rise']}, {sides[name]['fall']} "
            f"| {row.region_rise:.2f}, {row.region_fall:.2f} | {row.t0 / PS:.2f} "
            f"| {row.t_far_rise / PS:.1f}, {row.t_far_fall / PS:.1f} |")

    # the hand-off of the cells with a slave loop, from the fit records, since
    # the table leaves out a hand-off that misses
    slaves = [name for name in cells if table.rows[name].tau_slave is not None]
    if slaves:
        lines += ["", "The table below gives the hand-off to the slave of each cell with a slave "
                  "loop, from stage 6's fit records: the falling-edge sweep's slope past the "
                  "edge in each direction (tau'_d, the larger checked against the slave's tau_ic "
                  "within 5%), the span of each direction's region (at least two decades for the "
                  "larger tau'_d) and the hand-off factor H_d, the falling-edge line's window at "
                  "the edge over the clock-high line's. The table holds them only where the "
                  "hand-off meets its checks; otherwise it stands on the pending list and every "
                  "figure past the falling edge is left out.", "",
                  "| Cell | slave tau_ic (ps) | tau'_rise (ps) | tau'_fall (ps) "
                  "| against slave tau_ic | regions past the edge (decades) | H_rise | H_fall "
                  "| in the table |", "|---|---|---|---|---|---|---|---|---|"]
        for name in slaves:
            row = table.rows[name]
            folder = flow.meta_dir(setup, corner)
            path = folder / f"{name}.fit.json"
            record = json.loads(path.read_text())
            handoff = flow.read_handoff(
                record, json.loads((folder / f"{name}.meta.json").read_text()), path)
            if isinstance(handoff, mtbf.FailedHandoff):
                lines.append(f"| `{name}` | {row.tau_slave / PS:.2f} | no line | no line | | | "
                             f"| | no: {handoff.error.split(': ', 2)[-1]} |")
                continue
            edge_lines = handoff.lines
            clock = fit.from_record(record["sweep"]).lines
            factor = {d: handoff.factor(d, clock[d]) for d in fit.DIRECTIONS}
            larger = handoff.tau_edge
            lines.append(
                f"| `{name}` | {row.tau_slave / PS:.2f} | {edge_lines['rise'].tau / PS:.2f} "
                f"| {edge_lines['fall'].tau / PS:.2f} "
                f"| {100 * (larger - row.tau_slave) / row.tau_slave:+.2f}% "
                f"| {edge_lines['rise'].decades:.2f}, {edge_lines['fall'].decades:.2f} "
                f"| {factor['rise']:.3f} | {factor['fall']:.3f} "
                f"| {'yes' if row.handoff_rise is not None else 'no, listed'} |")

    # a combinational cell has no metastability row to miss
    missing = [name for name, cell in setup.cells.items()
               if name not in table.rows and cell.kind != "comb"]
    if missing:
        lines += ["", "The table holds no row for " + ", ".join(f"`{name}`" for name in missing)
                  + ", whose rows on `signoff/pending` give the reason."]

    lines += ["", "## 2. MTBF", "",
              "The table below gives log10 MTBF in seconds from the windows, for a 100 MHz clock "
              "and 10 MHz data. A cell with one loop has no slave to hold its value past a "
              "falling clock edge, so the conditions that need one do not apply to it.", "",
              "| Cell | " + " | ".join(f"`{c.name}`" + (" (model only)" if c.model_only else "")
                                      for c in conditions) + " |",
              "|---|" + "---|" * len(conditions)]
    for name in cells:
        row = table.rows[name]
        lines.append(f"| `{name}` | " + " | ".join(_mtbf(row, c.name) for c in conditions) + " |")

    lines += ["", "## 3. Checks", "",
              "The table below gives each cell's checks: the fitted tau within 5% of tau_ic, the "
              "playback within 5% or 2 ps, a region of four decades, the same three on the "
              "falling-edge lines against the slave's tau_ic with a region of two decades, the "
              "MTBF from the windows "
              "within 0.3 decades of the direct windows, the line's windows within 10% of the "
              "direct ones and every direct window a hundred times above the floor. A listed row "
              "misses and stands on the pending list with its figures left out of the table.", "",
              "| Cell | Passed | Failed | Listed | Failed or listed rows |", "|---|---|---|---|---|"]
    for name in cells:
        rows = checks.get(name, [])
        if not rows:
            raise SystemExit(f"no check rows for {name}")
        counts = {word: sum(row["result"] == word for row in rows)
                  for word in ("pass", "fail", "listed")}
        # paths of the run's build folder are given from the project's root
        named = "; ".join(f"{row['figure']}: {row['value']}" for row in rows
                          if row["result"] in ("fail", "listed")).replace(build, "build") or "none"
        lines.append(f"| `{name}` | {counts['pass']} | {counts['fail']} | {counts['listed']} "
                     f"| {named} |")

    out = Path(arguments.out.format(corner=corner.name))
    out.write_text("\n".join(lines) + "\n")
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
