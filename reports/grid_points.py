#!/usr/bin/env python3
# ==============================================================================
# grid_points.py : the Liberty grid between its points, from a finer arcs run
# ==============================================================================
# Writes reports/grid_points.md. For a study grid, the kit's tt index grid or
# the bench's [grid] of corners.toml, a copy of the project gets a [grid] that
# holds every point of the study grid and the midpoint of each of its
# intervals, and `flopsettle models` and `flopsettle arcs` run the kit's
# combinational cells there at each named corner (--run). Each delay and slew
# table of the study grid is then read at the midpoints by OpenSTA's
# interpolation and compared with ngspice's value there, by the bound of
# signoff's between-point check (flopsettle.gridcheck).
#
#   grid_points.py --grid kit --corner tt_025C_1v80 --build /tmp/kit --run
#   grid_points.py --grid kit --corner ... --build /tmp/kit \
#                  --grid bench --corner ... --build /tmp/bench > reports/grid_points.md

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from flopsettle import gridcheck

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")

# the kit's tt_025C_1v80 flip-flop index grids, times in ns and loads in pF
KIT_GRID = {"transition": [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5],
            "load": [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331,
                     0.162058]}


def study_grid(name):
    if name == "kit":
        return KIT_GRID
    with open(ROOT / "corners.toml", "rb") as handle:
        grid = tomllib.load(handle)["grid"]
    return {"transition": grid["transition"], "load": grid["load"]}


def _list(values):
    return "[" + ", ".join(f"{value:.9g}" for value in values) + "]"


def make_project(lines, folder):
    """A copy of the project whose [grid] lines are replaced, by axis name."""
    project = folder / "project"
    if project.exists():
        shutil.rmtree(project)
    shutil.copytree(ROOT, project, ignore=shutil.ignore_patterns(
        ".git", ".venv", "build", "__pycache__", "*.egg-info", ".pytest_cache"))
    path = project / "corners.toml"
    text = path.read_text()
    for axis, values in lines.items():
        line = f"{axis:<11} = {_list(values)}"
        text, count = re.subn(rf"^{axis} +=\s*\[[^\]]*\]", line, text, count=1, flags=re.MULTILINE)
        if count != 1:
            sys.exit(f"{path}: no {axis} line in [grid]")
    path.write_text(text)
    return project


def run(lines, folder, corners, jobs, cells=CELLS):
    """models and arcs of the cells at each corner, in a copy of the project with
    the [grid] lines replaced."""
    project = make_project(lines, folder)
    env = {**os.environ, "FLOPSETTLE_ROOT": str(project), "FLOPSETTLE_BUILD": str(folder / "build")}
    names = [word for cell in cells for word in ("--cell", cell)]
    for corner in corners:
        for stage in (["models"], ["arcs", "-j", str(jobs)]):
            command = ["flopsettle", *stage, "--corner", corner, *names]
            if subprocess.run(command, env=env, cwd=project).returncode != 0:
                sys.exit(f"{' '.join(command)} failed")


def read_record(folder, corner, cell):
    """A cell's arcs record of a study run, which must name its run."""
    path = folder / "build" / "arcs" / corner / f"{cell}.json"
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        sys.exit(f"{path}: {error}")
    if "run" not in record:
        sys.exit(f"{path}: no run name")
    return path, record


def section(name, grid, folder, corners):
    lines = [f"## The {'kit' if name == 'kit' else 'bench'}'s grid",
             "",
             f"Transitions (ns): {', '.join(f'{v:g}' for v in grid['transition'])}.",
             f"Loads (pF): {', '.join(f'{v:g}' for v in grid['load'])}.",
             "",
             "| Corner | Cell | arcs run | midpoints compared | misses | worst miss |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for cell in CELLS:
            path, record = read_record(folder, corner, cell)
            try:
                misses, compared = gridcheck.between(record, grid["transition"], grid["load"],
                                                     where=str(path))
            except gridcheck.GridError as error:
                sys.exit(str(error))
            worst = "none"
            if misses:
                miss = gridcheck.worst(misses)
                worst = (f"`{miss.table}` at {miss.transition_ns:.4g} ns, "
                         f"{1000 * miss.load_pf:.3g} fF: {1000 * miss.table_ns:.1f} ps against "
                         f"{1000 * miss.ngspice_ns:.1f} ps ({miss.error_pct:+.1f}%)")
            lines.append(f"| `{corner}` | `{cell}` | {record['run']} | {compared} | {len(misses)} "
                         f"| {worst} |")
    return lines


HEADER = """\
# The Liberty grid between its points

Written by `reports/grid_points.py`. signoff's `arcs` check compares each delay
and slew table with ngspice at one point between grid points, and allows 5% or
2 ps, whichever is larger. That one point per table does not show where a grid
is too coarse, so each study grid below was run, for the kit's inverter and
buffer, on a grid that holds its points and the midpoint of each of its
intervals in both axes, and every table was read at every midpoint by the
interpolation that OpenSTA uses inside a grid. A miss is a midpoint where the
table's value lies further from ngspice's than that bound, and the worst miss
is the one furthest past its bound, as a share of the bound. The flip-flops and
latches were not run on the finer grids.
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", action="append", choices=("kit", "bench"), required=True)
    parser.add_argument("--corner", action="append", nargs="+", required=True,
                        help="the corners of each --grid, in the same order")
    parser.add_argument("--build", action="append", type=Path, required=True,
                        help="the study folder of each --grid")
    parser.add_argument("--run", action="store_true", help="run the study before the report")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    if not len(args.grid) == len(args.corner) == len(args.build):
        parser.error("give one --corner list and one --build folder for each --grid")

    lines = HEADER.splitlines()
    for name, corners, folder in zip(args.grid, args.corner, args.build):
        grid = study_grid(name)
        if args.run:
            run({axis: gridcheck.midpoints(grid[axis]) for axis in ("transition", "load")},
                folder, corners, args.jobs)
        lines += [""] + section(name, grid, folder, corners)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
