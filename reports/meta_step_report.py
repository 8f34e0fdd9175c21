#!/usr/bin/env python3
# ==============================================================================
# meta_step_report.py : the breakpoint step against 0.5 ps throughout, at one corner
# ==============================================================================
# Writes reports/meta_step_CORNER.md and the comparison record
# reports/meta_step_CORNER.json beside it, which stage 5 reads before it takes
# the breakpoint step at a corner of [meta_step] breakpoint in corners.toml.
# With --run it first runs the comparison (flopsettle.stepcheck) on CI's
# sample at the corner, which needs stages 1 to 4 of that corner.
#
#   meta_step_report.py --corner ss_n40C_1v60 --run -j 4

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

from flopsettle import config, stepcheck

ROOT = Path(__file__).resolve().parents[1]


def table(record, comparisons):
    lines = []
    by_key = {(item.cell, item.direction): item for item in comparisons}
    for name, entry in record["cells"].items():
        for direction, item in entry["directions"].items():
            comparison = by_key[(name, direction)]
            tau = comparison.tau
            verdict = "kept" if comparison.kept else "not kept"
            cost = item.get("analysis_s", {})
            lines += ["", f"### `{name}`, {direction}", "",
                      f"tau_ic {tau / 1e-12:.1f} ps; balance offset "
                      f"{item['balance']['fixed'] / 1e-12:.9g} ps with the fixed step and "
                      f"{item['balance']['breakpoint'] / 1e-12:.9g} ps with the breakpoint step. "
                      f"Transient time of the session: {cost.get('fixed', float('nan')):.0f} s "
                      f"with the fixed step and {cost.get('breakpoint', float('nan')):.0f} s with "
                      f"the breakpoint step. Verdict: {verdict}.", "",
                      "| delta (s) | fixed step | delay (ps) | breakpoint step | delay (ps) "
                      "| difference (% of tau) |",
                      "|---|---|---|---|---|---|"]
            for pair in comparison.pairs:
                def delay(value):
                    return "none" if value is None else f"{value / 1e-12:.3f}"
                difference = ("erratic" if pair.erratic
                              else f"{100 * pair.difference / tau:+.4f}")
                lines.append(f"| {pair.delta:.3g} | {pair.reference} | {delay(pair.reference_delay)} "
                             f"| {pair.candidate} | {delay(pair.candidate_delay)} | {difference} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", action="store_true", help="run the comparison first")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()

    setup = config.load(os.environ.get("FLOPSETTLE_ROOT", ROOT))
    corner = config.pick(setup.corners, [args.corner], "corner", "corners.toml")[0]
    if args.run:
        cells = [setup.cells[name] for name in setup.sample]
        _, path = stepcheck.run(setup, corner, cells, args.jobs)
    else:
        path = stepcheck.record_path(setup, corner)
    try:
        comparisons = stepcheck.read_comparisons(path)
        record = json.loads(path.read_text())
    except stepcheck.StepCheckError as error:
        sys.exit(str(error))
    committed = ROOT / "reports" / f"meta_step_{corner.name}.json"
    if path.resolve() != committed.resolve():
        shutil.copy(path, committed)

    kept = stepcheck.corner_kept(comparisons)
    worst = max((abs(item.worst.difference) / item.tau for item in comparisons if item.worst),
                default=None)
    lines = [f"# Breakpoint step at {corner.name}", "",
             f"Written by `reports/meta_step_report.py` from the comparison run {record['run']} "
             f"(record `reports/meta_step_{corner.name}.json`). For each cell of CI's sample "
             "and data direction, the balance search ran with the breakpoint step (a breakpoint "
             f"at least every 0.5 ps from 50 ps before a point's first edge to 50 ps past the "
             "far delay after each clock edge, and a maximum step of tau/100 elsewhere) and then "
             "with the fixed 0.5 ps step "
             "throughout, in a 2 ps bracket around the first, and the same deltas from each "
             "step's own balance offset then ran with each step. The breakpoint step stands at a corner only where every direction has "
             f"at least {stepcheck.MIN_POINTS} compared points, each within "
             f"{100 * stepcheck.LIMIT_TAU:g}% of tau of the fixed step's delay, and no erratic "
             "point (one that either step left without the new value).", "",
             f"Verdict at {corner.name}: the breakpoint step is "
             f"{'kept' if kept else 'not kept, and the corner keeps 0.5 ps'}; the largest "
             "difference was "
             + ("none" if worst is None else f"{100 * worst:.4f}% of tau") + "."]
    lines += table(record, comparisons)
    out = ROOT / "reports" / f"meta_step_{corner.name}.md"
    out.write_text("\n".join(lines) + "\n")
    print(out)


if __name__ == "__main__":
    main()
