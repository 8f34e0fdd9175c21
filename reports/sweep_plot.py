#!/usr/bin/env python3
# ==============================================================================
# sweep_plot.py : delay against ln(delta) with the fitted lines
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PS = 1e-12
COLOURS = {"rise": "tab:blue", "fall": "tab:red"}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cell", action="append",
                        default=None, help="cell name (default: every fit of the corner)")
    parser.add_argument("--out", default="reports/sweep_{corner}.png")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.build) / "meta" / arguments.corner
    paths = ([folder / f"{name}.fit.json" for name in arguments.cell] if arguments.cell
             else sorted(folder.glob("*.fit.json")))
    if not paths:
        raise SystemExit(f"{folder}: no fit records")

    # one panel per cell, and beside it the falling-edge sweep of a cell with a slave loop
    panels = []
    for path in paths:
        record = json.loads(path.read_text())
        swept = json.loads(path.with_name(path.name.replace(".fit.", ".meta.")).read_text())
        panels.append((record, swept["sweep"], record["sweep"]["directions"], "clock high"))
        edge = record.get("edge")
        if edge and "error" in edge and "sweep" not in swept.get("edge", {}):
            # a hand-off that was not run has no falling-edge sweep to draw
            continue
        if edge and "error" in edge:
            # the points of a falling-edge sweep whose fit failed, without lines
            panels.append((record, swept["edge"]["sweep"], None,
                           f"clock falling at {swept['edge']['clock_high'] / PS:.1f} ps, no line"))
        elif edge:
            panels.append((record, swept["edge"]["sweep"], edge["directions"],
                           f"clock falling at {edge['clock_high_s'] / PS:.1f} ps"))

    figure, axes = plt.subplots(1, len(panels), figsize=(4.6 * len(panels), 3.8), dpi=90,
                                squeeze=False)
    for axis, (record, sweep, lines, clock) in zip(axes[0], panels):
        for direction in ("rise", "fall"):
            colour = COLOURS[direction]

            # every captured new-side point, then the region's line and points
            captured = [p for p in sweep[direction] if p["status"] == "new"]
            axis.plot([p["delta"] for p in captured], [p["delay"] / PS for p in captured], ".",
                      color=colour, markersize=2, alpha=0.4,
                      label=None if lines else f"D {direction}")
            if lines is None:
                continue
            line = lines[direction]
            curve = np.geomspace(line["bottom_s"], line["top_s"], 50)
            axis.plot(curve, (line["intercept_s"] - line["tau_s"] * np.log(curve)) / PS,
                      color=colour, linewidth=0.8,
                      label=f"D {direction}, tau {line['tau_s'] / PS:.2f} ps, "
                            f"{line['decades']:.2f} decades")
            for name, marker in (("fitted", "o"), ("playback", "x")):
                axis.plot([p["delta"] for p in line[name]], [p["delay"] / PS for p in line[name]],
                          marker, color=colour, markersize=3, fillstyle="none")
        axis.set_xscale("log")
        axis.set_xlabel("delta, s")
        axis.set_ylabel("CLK to Q, ps")
        axis.set_title(f"{record['cell']}, {clock}, {record['run']}", fontsize=7)
        axis.legend(fontsize=6)
    figure.tight_layout()
    out = Path(arguments.out.format(corner=arguments.corner))
    figure.savefig(out)
    print(f"{out}: {len(paths)} cells, {len(panels)} panels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
