#!/usr/bin/env python3
# ==============================================================================
# sweep_plot.py : delay against ln(delta) with the fitted law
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


def law(delta, tau, delta_c, t_far):
    return t_far + tau * np.log(1 + delta_c / delta)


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

    figure, axes = plt.subplots(1, len(paths), figsize=(4.2 * len(paths), 3.6), dpi=100,
                                squeeze=False)
    for axis, path in zip(axes[0], paths):
        record = json.loads(path.read_text())
        sweep = record["sweep"]
        tau = sweep["tau_s"]
        for direction in ("rise", "fall"):
            fitted = sweep["fitted"][direction]
            playback = sweep["playback"][direction]
            deltas = np.array([p["delta"] for p in fitted + playback])
            curve = np.geomspace(deltas.min(), deltas.max(), 200)
            axis.plot(curve / PS, law(curve, tau, sweep["delta_c_s"][direction],
                                      sweep["t_far_s"][direction]) / PS,
                      color=COLOURS[direction], linewidth=0.8, label=f"D {direction} fit")
            axis.plot([p["delta"] / PS for p in fitted], [p["delay"] / PS for p in fitted], "o",
                      color=COLOURS[direction], markersize=3, label=f"D {direction} fit points")
            axis.plot([p["delta"] / PS for p in playback], [p["delay"] / PS for p in playback], "x",
                      color=COLOURS[direction], markersize=4, label=f"D {direction} playback")
        axis.set_xscale("log")
        axis.set_xlabel("delta, ps (log scale)")
        axis.set_ylabel("CLK to Q, ps")
        axis.set_title(f"{record['cell']}\ntau {tau / PS:.2f} ps, {record['run']}", fontsize=8)
        axis.legend(fontsize=6)
    figure.tight_layout()
    out = Path(arguments.out.format(corner=arguments.corner))
    figure.savefig(out)
    print(f"{out}: {len(paths)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
