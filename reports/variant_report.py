#!/usr/bin/env python3
# ==============================================================================
# variant_report.py : tau and fit region under each option set
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

from flopsettle import config, drift, fit, flow

PS = 1e-12
SETS = ("nominal", "reltol_loose", "reltol_tight", "gear", "maxstep_half", "maxstep_double")


def main(argv=None):
    parser = argparse.ArgumentParser(description="tau and fit region under each option set.")
    parser.add_argument("--corner", default="tt_027C_1v80")
    parser.add_argument("--cells", nargs="+", default=["fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1"])
    parser.add_argument("--out", default="reports/variants_{corner}.md")
    arguments = parser.parse_args(argv)

    setup = config.load()
    corner = setup.corners[arguments.corner]
    bounds = drift.read_bounds(setup.root / "baselines" / "bounds.toml")
    baselines = drift.read_baselines(setup.root / "baselines")

    rows, runs = [], {}
    for options in SETS:
        cells = config.pick(setup.cells, arguments.cells, "cell", "cells/cells.toml")
        run, figures = flow.drift_figures(setup, corner, cells, options, drift.NAMES)
        failed = [f"{row.key} {name}, {reason}" for row in figures
                  for name, reason in row.failed.items()]
        if failed:
            raise SystemExit(f"{len(failed)} figures cannot be compared: {failed[0]}")
        runs[options] = run
        result = drift.compare(figures, baselines, bounds)
        for row in figures:
            record = json.loads((flow.meta_dir(setup, corner, options)
                                 / f"{row.key.cell}.fit.json").read_text())
            lines = fit.from_record(record["sweep"]).lines
            drifts = {item.figure: item for item in result.drifts if item.key == row.key}
            rows.append((row, drifts, lines, options))

    lines = [
        f"# Option variants at {corner.name}", "",
        "This report is written by `reports/variant_report.py` from the metastability tables of "
        f"the runs below and `baselines/{corner.name}.tsv`. Each option set changes one "
        "simulator option of the metastability jobs, and each is compared with the nominal "
        "baseline row of the same cell. The bound of both tau figures is 3%, and that of T0 "
        "10%.", "",
        "| Option set | Run |", "|---|---|",
    ]
    lines += [f"| `{options}` | {run} |" for options, run in runs.items()]
    lines += [
        "", "## 1. tau and T0", "",
        "The table below gives tau by both methods and T0 under each option set, with each "
        "figure's drift from the nominal baseline and the span of each direction's fit region.",
        "",
        "| Cell | Option set | tau_ic (ps) | drift | fitted tau (ps) | drift | T0 (ps) | drift "
        "| rise region (decades) | fall region (decades) | Flagged |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row, drifts, fits, options in sorted(rows, key=lambda item: item[0].key.cell):
        flagged = ", ".join(name for name, item in drifts.items() if item.flagged) or "none"
        lines.append(
            f"| `{row.key.cell}` | `{options}` | {row.tau_ic / PS:.3f} "
            f"| {100 * drifts['tau_ic'].drift:+.3f}% | {row.tau_fit / PS:.3f} "
            f"| {100 * drifts['tau_fit'].drift:+.3f}% | {row.t0 / PS:.3f} "
            f"| {100 * drifts['t0'].drift:+.2f}% | {fits['rise'].decades:.2f} "
            f"| {fits['fall'].decades:.2f} | {flagged} |")

    out = Path(arguments.out.format(corner=corner.name))
    out.write_text("\n".join(lines) + "\n")
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
