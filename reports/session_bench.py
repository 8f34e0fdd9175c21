#!/usr/bin/env python3
# ==============================================================================
# session_bench.py : looping session against one process per point
# ==============================================================================

import argparse
import dataclasses
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from flopsettle import arcs, config, engine, flow, performance
from flopsettle.performance import PerformanceError

PROCESS_LIMIT_S = 600

# points whose clock-to-Q differs by this much are listed in the report
LISTED_DIFFERENCE_S = 0.01e-12


def run_session(job, folder):
    outcome = engine.run_job(dataclasses.replace(job, folder=folder))
    log = (folder / "ngspice.log").read_text(errors="replace")
    return performance.session_result(outcome, log, len(job.keys), folder / "ngspice.log")


def run_processes(bench, points, library, section, folder):
    """Every point as its own ngspice process, one after the other."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    delays, wall, analysis = {}, 0.0, 0.0
    for key, point in enumerate(points):
        where = folder / f"point_{key:02d}"
        where.mkdir(parents=True)
        (where / "point.cir").write_text(performance.standalone_deck(bench, point, library, section))
        (where / "cell.spice").write_text(bench.netlist)
        start = time.monotonic()
        with open(where / "ngspice.log", "w") as log:
            try:
                code = subprocess.run([engine.ngspice_command(), "-b", "point.cir"], cwd=where,
                                      stdout=log, stderr=subprocess.STDOUT,
                                      stdin=subprocess.DEVNULL, env=environment,
                                      timeout=PROCESS_LIMIT_S).returncode
            except subprocess.TimeoutExpired:
                raise PerformanceError(f"{where}: process killed after {PROCESS_LIMIT_S} s") from None
        wall += time.monotonic() - start
        text = (where / "ngspice.log").read_text(errors="replace")
        delays[str(key)], seconds = performance.process_result(
            text, code, where / "ngspice.log", bench.vdd, point[0])
        analysis += seconds
    return delays, performance.Timing(wall, analysis, len(points))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def row(label, values, digits=2):
    figure = performance.spread(values, label)
    return (f"| {label} | {figure.median:.{digits}f} | {figure.low:.{digits}f} | "
            f"{figure.high:.{digits}f} |")


def write_report(path, record):
    count, repeats = record["points"], record["repeats"]
    session = [performance.Timing(**timing) for timing in record["session"]]
    processes = [performance.Timing(**timing) for timing in record["processes"]]
    delays = record["delays"]
    ratio = performance.ratio_aim([t.wall_s for t in processes], [t.wall_s for t in session])
    overhead = performance.overhead_aim([t.wall_s for t in session],
                                        [t.analysis_s for t in session])

    session_delays, process_delays = delays["session"][0], delays["processes"][0]
    key, difference = performance.largest_difference(process_delays, session_delays)
    transition, load = record["grid"][int(key)]
    repeat_spread = max(abs(performance.largest_difference(run, runs[0])[1])
                        for runs in delays.values() for run in runs)

    lines = [
        f"# Session benchmark at {record['corner']}",
        "",
        f"This report is written by `reports/session_bench.py` from run {record['run']}, which "
        f"timed the first {count} points of the rise clock-to-Q grid of `{record['cell']}` in "
        f"two forms, {repeats} times each, alternating, on core "
        f"{', '.join(map(str, record['cores']))}. The machine's one-minute load average, read "
        f"before each form started, lay between {min(record['load']):.1f} and "
        f"{max(record['load']):.1f} on its {record['machine_cores']} cores.",
        "",
        "## 1. Forms",
        "",
        "The looping session is the bench's own rise clock-to-Q job cut to its first points. "
        "It simulates the prefix cycle once, then sources each point's testbench with the model "
        f"subset `{record['models']}` and runs it from the prefix state with `uic`. "
        "The per-point processes run one standalone deck each, one after the other. "
        f"Every deck includes the full kit library (`.lib {record['library']} {record['section']}`) "
        "and the cell netlist, and simulates the prefix cycle and the point from time zero in one "
        "`tran`. It carries the point's load through the prefix cycle, where the session's prefix "
        f"has {arcs.CONSTRAINT_LOAD / 1e-15:g} fF. Both forms run at a maximum step of "
        f"{arcs.ARC_STEP * 1e12:g} ps with `OMP_NUM_THREADS=1` and `set num_threads=1`, and "
        "measure the clock-to-Q from 50% of the clock's rising edge to 50% of "
        "`Q`'s last rising edge.",
        "",
        "Wall time runs from the start of an ngspice process to its exit. The session's includes "
        "the prefix segment, and the processes' is the sum over their runs.",
        "",
        "## 2. Timing",
        "",
        f"The table below gives the median, least and greatest figure over the {repeats} runs of "
        "each form. Analysis time is the sum of the `Transient analysis time` lines that "
        "`rusage trantime` prints after each point.",
        "",
        "| Figure | Median | Least | Greatest |",
        "|---|---|---|---|",
        row("session wall time (s)", [t.wall_s for t in session]),
        row("session analysis time (s)", [t.analysis_s for t in session]),
        row("session wall time per point (s)", [t.wall_s / count for t in session], 3),
        row("session analysis time per point (s)", [t.analysis_s / count for t in session], 3),
        row("processes wall time (s)", [t.wall_s for t in processes]),
        row("processes analysis time (s)", [t.analysis_s for t in processes]),
        row("processes wall time per point (s)", [t.wall_s / count for t in processes], 3),
        "",
        "## 3. Aims",
        "",
        "Each aim is a quotient taken run by run, with the session and the processes of the "
        "same round paired, and is judged on its median.",
        "",
        "| Aim | Limit | Median | Least | Greatest | Met |",
        "|---|---|---|---|---|---|",
    ]
    for aim in (ratio, overhead):
        limit = f"{'at least' if aim.at_least else 'at most'} {aim.limit:g}"
        lines.append(f"| {aim.name} | {limit} | {aim.value:.3f} | {aim.figure.low:.3f} | "
                     f"{aim.figure.high:.3f} | {'yes' if aim.met else 'no'} |")

    lines += [
        "",
        "## 4. Clock-to-Q",
        "",
        "The table below compares the clock-to-Q of the per-point processes, which start from "
        "the operating point at time zero, with that of the looping session, which starts from "
        "the stored prefix state.",
        "",
        "| Figure | Value |",
        "|---|---|",
        f"| largest difference, processes less session | {difference * 1e12:+.3f} ps |",
        f"| at point | {key} (CLK transition {transition:g} ns, load {load:g} pF, "
        f"session {session_delays[key] * 1e12:.2f} ps) |",
        f"| largest difference between runs of the same form | {repeat_spread * 1e12:.3f} ps |",
        "",
    ]
    listed = [key for key in session_delays
              if abs(process_delays[key] - session_delays[key]) >= LISTED_DIFFERENCE_S]
    if not listed:
        lines.append(f"No point differs by {LISTED_DIFFERENCE_S * 1e12:g} ps or more.")
    else:
        lines += [
            f"The table below lists the {len(listed)} points of {count} at which the two forms "
            f"differ by {LISTED_DIFFERENCE_S * 1e12:g} ps or more.",
            "",
            "| Point | CLK transition (ns) | Load (pF) | Session (ps) | Processes (ps) | "
            "Difference (ps) |",
            "|---|---|---|---|---|---|",
        ]
        for key in listed:
            transition, load = record["grid"][int(key)]
            lines.append(f"| {key} | {transition:g} | {load:g} | {session_delays[key] * 1e12:.3f} | "
                         f"{process_delays[key] * 1e12:.3f} | "
                         f"{(process_delays[key] - session_delays[key]) * 1e12:+.3f} |")
    Path(path).write_text("\n".join(lines) + "\n")
    return ratio, overhead, difference


def shown(path, root, name=None):
    """A path below root as the report writes it, with name in place of root."""
    try:
        below = Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()
    return f"{name}/{below}" if name else below


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def measure(arguments):
    """Both forms, alternating, and the record of the run."""
    setup = config.load()
    corner, = config.pick(setup.corners, [arguments.corner], "corner", "corners.toml")
    cell, = config.pick(setup.cells, [arguments.cell], "cell", "cells/cells.toml")
    if cell.kind != "ff":
        raise PerformanceError(f"cell {cell.name} is not a flip-flop")
    bench = flow.make_bench(setup, corner, cell)
    # both forms at the arcs jobs' 1 ps, the step of the committed report
    job, points = arcs.ctoq_job(bench, "rise", setup.grid, step=arcs.StepRule.fixed(arcs.ARC_STEP))
    job = performance.cut_job(job, arguments.points)
    points = points[:arguments.points]

    run = flow.run_id()
    folder = flow.build_dir(setup) / "session_bench" / run
    session, processes = [], []
    delays = {"session": [], "processes": []}
    load = []
    for repeat in range(1, arguments.repeats + 1):
        load.append(os.getloadavg()[0])
        found, timing = run_session(job, folder / f"session_{repeat}")
        delays["session"].append(found)
        session.append(timing)
        print(f"session   {repeat}/{arguments.repeats}  {timing.wall_s:7.1f} s wall  "
              f"{timing.analysis_s:7.1f} s analysis", flush=True)

        load.append(os.getloadavg()[0])
        found, timing = run_processes(bench, points, setup.kit_library, corner.process,
                                      folder / f"processes_{repeat}")
        delays["processes"].append(found)
        processes.append(timing)
        print(f"processes {repeat}/{arguments.repeats}  {timing.wall_s:7.1f} s wall  "
              f"{timing.analysis_s:7.1f} s analysis", flush=True)

    record = {"run": run, "corner": corner.name, "cell": cell.name,
              "points": arguments.points, "repeats": arguments.repeats,
              "cores": sorted(os.sched_getaffinity(0)), "machine_cores": os.cpu_count(),
              "load": load,
              "models": shown(flow.models_path(setup, corner), setup.root),
              "library": shown(setup.kit_library, os.environ["PDK_ROOT"], "$PDK_ROOT"),
              "section": corner.process,
              "grid": [(transition / arcs.NS, load / arcs.PF)
                       for _, _, _, transition, load in points],
              "session": [dataclasses.asdict(t) for t in session],
              "processes": [dataclasses.asdict(t) for t in processes],
              "delays": delays}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cell", default="fs_tg_dff_1")
    parser.add_argument("--points", type=int, default=40)
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--figures", help="write the report from this run's figures.json")
    parser.add_argument("--out", default="reports/session_bench_{corner}.md")
    arguments = parser.parse_args(argv)

    try:
        if arguments.figures:
            try:
                record = json.loads(Path(arguments.figures).read_text())
            except (OSError, ValueError) as error:
                raise PerformanceError(f"{arguments.figures}: {error}") from None
        else:
            record = measure(arguments)
        try:
            out = Path(arguments.out.format(corner=record["corner"]))
            ratio, overhead, difference = write_report(out, record)
        except KeyError as error:
            raise PerformanceError(f"the run's figures have no {error}") from None
    except (config.ConfigError, engine.JobError, flow.StageError, PerformanceError) as error:
        print(f"session_bench: {error}", file=sys.stderr)
        return 1

    print(f"{out}: run {record['run']}, ratio {ratio.value:.2f} (met: {ratio.met}), wall per "
          f"analysis {overhead.value:.3f} (met: {overhead.met}), largest clock-to-Q difference "
          f"{difference * 1e12:+.3f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
