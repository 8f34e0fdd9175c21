#!/usr/bin/env python3
# ==============================================================================
# step_report.py : sweep floor and cost at two maximum steps
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

DIRECTIONS = ("rise", "fall")


def load(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"step_report: {path}: {error}") from None


def figures(meta, fitted, direction, vdd):
    """Region, floor, cost per point and the deepest old-side dip of one direction."""
    line = fitted["sweep"]["directions"][direction]
    sessions = {entry["job"].rsplit("/", 1)[1]: entry for entry in meta["sessions"]}
    new = sessions[f"sweep_{direction}"]
    old = meta["sweep"][f"{direction}_old"]

    # Q's swing toward the new value on the old side, as a share of VDD
    def dip(point):
        return point["peak"] / vdd if direction == "rise" else 1 - point["peak"] / vdd
    deepest = max(old, key=dip)
    late = [point for point in old if point["delay"] > 0]
    floor = line["floor_s"]
    return {
        "points": new["points"],
        "deepest": meta["sweep"][direction][-1]["delta"],
        "floor": "none" if floor is None else f"{floor:.3g} s",
        "region": f"{line['top_s']:.3g} to {line['bottom_s']:.3g} s",
        "decades": f"{line['decades']:.2f}",
        "ended": line["ended_by"],
        "tau": f"{line['tau_s'] / 1e-12:.2f}",
        "analysis": f"{new['analysis_s'] / new['transients']:.2f}",
        "wall": f"{new['wall_s'] / new['points']:.2f}",
        "dip": f"{100 * dip(deepest):.1f}% at {deepest['delta']:.3g} s",
        "late": str(len(late)),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep floor and cost at two maximum steps.")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--build", default="build")
    parser.add_argument("--cells", nargs="+", default=["fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1"])
    parser.add_argument("--sets", nargs="+", default=["nominal:0.5", "maxstep_double:1"])
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="reports/step_{corner}.md")
    arguments = parser.parse_args(argv)

    rows, runs = [], {}
    for entry in arguments.sets:
        options, step = entry.split(":")
        folder = Path(arguments.build, "meta", arguments.corner)
        if options != "nominal":
            folder /= options
        for cell in arguments.cells:
            meta = load(folder / f"{cell}.meta.json")
            fitted = load(folder / f"{cell}.fit.json")
            runs[options] = meta["run"]
            for direction in DIRECTIONS:
                rows.append((cell, direction, step, figures(meta, fitted, direction, arguments.vdd)))

    lines = [
        f"# Sweep step at {arguments.corner}", "",
        "This report is written by `reports/step_report.py` from the metastability runs "
        + " and ".join(f"{run} ({options})" for options, run in runs.items())
        + f", which swept both flip-flops at {arguments.corner} with a maximum step of 0.5 ps "
        "(the nominal set) and 1 ps (`maxstep_double`). Each new side runs from its top down to "
        "the balance search's last bracket, and each old side over the same range at four "
        "points per decade.", "",
        "## 1. Region, floor and cost", "",
        "The table below gives, for each cell, direction and step, the fit region that stage 6 "
        "chose, the floor it found, the tau of the line and the ngspice transient time and "
        "session wall time per new-side point.", "",
        "| Cell | Direction | Step (ps) | Points | Deepest delta (s) | Floor | Region | Decades "
        "| Region ended by | tau_d (ps) | Analysis per point (s) | Wall per point (s) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for cell, direction, step, row in rows:
        lines.append(f"| `{cell}` | {direction} | {step} | {row['points']} | {row['deepest']:.3g} "
                     f"| {row['floor']} | {row['region']} | {row['decades']} | {row['ended']} "
                     f"| {row['tau']} | {row['analysis']} | {row['wall']} |")
    lines += [
        "", "## 2. Old side", "",
        "The table below gives the deepest swing of `Q` toward the new value on the old side, "
        "as a share of VDD, and the number of old-side points whose `Q` crossed 50% and came "
        "back (late events).", "",
        "| Cell | Direction | Step (ps) | Deepest swing | Late events |",
        "|---|---|---|---|---|",
    ]
    for cell, direction, step, row in rows:
        lines.append(f"| `{cell}` | {direction} | {step} | {row['dip']} | {row['late']} |")

    out = Path(arguments.out.format(corner=arguments.corner))
    out.write_text("\n".join(lines) + "\n")
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
