#!/usr/bin/env python3
# ==============================================================================
# constraint_grid.py : setup and hold grids between their points
# ==============================================================================
# Writes reports/constraint_grid.md. A copy of the project gets a constraint
# grid that holds every candidate grid below, and `flopsettle models` and
# `flopsettle arcs` run the flip-flops there at each named corner (--run).
# Each candidate's setup and hold tables are then read, by OpenSTA's
# interpolation, at every point of the finer grid that the candidate does not
# hold, and compared with ngspice's search there by the bound of the unseen
# points, 5% or 2 ps, whichever is larger (flopsettle.gridcheck).
#
#   constraint_grid.py --corner tt_025C_1v80 --build /tmp/cgrid_tt --run
#   constraint_grid.py --corner tt_025C_1v80 ss_n40C_1v60 --build /tmp/cgrid_tt \
#                      --build /tmp/cgrid_ss > reports/constraint_grid.md

import argparse
import os
import sys
from pathlib import Path

import grid_points
from flopsettle import gridcheck

CELLS = ("fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1")

# the finer run: the bench's transition grid with the midpoint of its third
# interval, times in ns
FINER = [0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527,
         0.650743, 1.0753715, 1.5]

# candidate grids, each a subset of the finer run: every second point, that
# with the midpoints of its two largest clock intervals, the bench's
# constraint grid, and the bench's transition grid
CANDIDATES = {
    "six points": [0.01, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
    "eight points": [0.01, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 1.0753715, 1.5],
    "nine points": [0.01, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743,
                    1.0753715, 1.5],
    "ten points": [0.01, 0.0230506, 0.0531329, 0.122474, 0.2023925, 0.282311, 0.466527,
                   0.650743, 1.0753715, 1.5],
}


def run(folder, corners, jobs):
    grid_points.run({"constraint": FINER, "constraint_clock": FINER}, folder, corners, jobs, CELLS)


def _worst(misses):
    miss = gridcheck.worst(misses)
    return (f"`{miss.table}` at CLK {miss.transition_ns:.4g} ns, D {miss.load_pf:.4g} ns: "
            f"{1000 * miss.table_ns:.1f} ps against {1000 * miss.ngspice_ns:.1f} ps "
            f"({miss.over:.2f} times the bound)")


def section(folder, corners):
    lines = ["| Corner | Cell | arcs run | Grid | points compared | misses | worst miss |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        for cell in CELLS:
            path, record = grid_points.read_record(folder, corner, cell)
            for name, grid in CANDIDATES.items():
                try:
                    misses, compared = gridcheck.off_study(record, grid, where=str(path))
                except gridcheck.GridError as error:
                    sys.exit(str(error))
                worst = _worst(misses) if misses else "none"
                lines.append(f"| `{corner}` | `{cell}` | {record['run']} | {name} | {compared} "
                             f"| {len(misses)} | {worst} |")
    return lines


def left_out(runs, grid_name="nine points"):
    """Misses of the grid with each of its inner points left out, over every run."""
    grid = CANDIDATES[grid_name]
    name = grid_name.replace(" points", "-point")
    lines = [f"The table below gives the misses of the {name} grid with one of its inner "
             "points left out, over both cells at every corner above.", "",
             "| Point left out (ns) | points compared | misses | worst, times the bound |",
             "|---|---|---|---|"]
    for point in grid[1:-1]:
        # the sweep point stays, since the tables are read there as entries
        if point == 0.0531329:
            continue
        study = [value for value in grid if value != point]
        misses, compared = [], 0
        for corner, folder in runs:
            for cell in CELLS:
                path, record = grid_points.read_record(folder, corner, cell)
                try:
                    found, count = gridcheck.off_study(record, study, where=str(path))
                except gridcheck.GridError as error:
                    sys.exit(str(error))
                misses += found
                compared += count
        worst = f"{gridcheck.worst(misses).over:.2f}" if misses else "none"
        lines.append(f"| {point:.9g} | {compared} | {len(misses)} | {worst} |")
    return lines


HEADER = """\
# Setup and hold grids between their points

Written by `reports/constraint_grid.py`. The setup and hold of both flip-flops
were searched by the arcs stage, in a copy of the project, on a finer
constraint grid in both axes, clock and data transition ({finer} ns). Each
candidate grid below, a subset of it, was read at every finer point that it
does not hold in one axis or both, inside its range, by the interpolation that
OpenSTA uses, and compared with the search there. A miss lies further from the
search than 5% or 2 ps, whichever is larger, and the worst miss is the one
furthest past its bound, as a multiple of the bound. The finer run holds no
point between the nine-point grid's points above 0.122474 ns, so it compares
that grid at 0.0230506 and 0.0878035 ns alone, in either axis. The latches and
the synchronizer were not run on the finer grid.

| Grid | Points (ns) |
|---|---|
{grids}
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", required=True)
    parser.add_argument("--build", type=Path, required=True, action="append",
                        help="the study folder, once for all corners or once for each")
    parser.add_argument("--run", action="store_true", help="run the study before the report")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    folders = args.build * len(args.corner) if len(args.build) == 1 else args.build
    if len(folders) != len(args.corner):
        parser.error("give one --build folder, or one for each corner")

    grids = "\n".join(f"| {name} | {', '.join(f'{v:.9g}' for v in grid)} |"
                      for name, grid in CANDIDATES.items())
    lines = HEADER.format(finer=", ".join(f"{v:.9g}" for v in FINER), grids=grids).splitlines()
    for corner, folder in zip(args.corner, folders):
        if args.run:
            run(folder, [corner], args.jobs)
        lines += [""] + section(folder, [corner])
    lines += [""] + left_out(list(zip(args.corner, folders)))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
