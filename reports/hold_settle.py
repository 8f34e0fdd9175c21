#!/usr/bin/env python3
# ==============================================================================
# hold_settle.py : hold against the time the data has settled before the clock
# ==============================================================================
# Writes reports/hold_settle_ss_n40C_1v60.md. With --run, the arcs stage's hold
# search of sky130_fd_sc_hd__dfxtp_1 runs at five points of the constraint grid
# at ss_n40C_1v60, once with the hold layout of the arcs stage and once with
# the data pulse of each hold point (arcs.HOLD_PULSE) lengthened by each of
# EXTRA, which places the clock that much later after the data has settled.
# Each search's bracket is centred on the Liberty's entry of the build folder,
# and the probe windows come from its clock-to-Q tables. Records go under
# build/hold_settle/CORNER/.
#
#   FLOPSETTLE_BUILD=FOLDER hold_settle.py --run -j 2 > reports/hold_settle_ss_n40C_1v60.md

import argparse
import dataclasses
import json
import os
import re
import sys

from flopsettle import arcs, config, crosscheck, engine, flow, unseen

CORNER = "ss_n40C_1v60"
CELL = "sky130_fd_sc_hd__dfxtp_1"
# clock and data transitions in ns, all of them grid points
POINTS = [(0.0531329, 0.466527), (0.01, 0.466527), (0.01, 0.282311), (0.0531329, 0.01),
          (1.5, 1.5)]
EXTRA = [1e-9, 3e-9]
LIMIT_PS = 0.2
EDGES = ("rise", "fall")


def record_path(setup, corner):
    return flow.build_dir(setup) / "hold_settle" / corner.name / f"{CELL}.json"


def settled_ns(pulse, data_ns):
    """Time from the end of the data's first ramp to the clock's midpoint, in ns,
    in arcs.constraint_job's hold layout; a hold point's offset does not move it."""
    low = arcs.BRACKET["hold"][0]
    return (arcs.ramp(data_ns * arcs.NS) / 2 + pulse - low) / arcs.NS


def run(setup, corner, workers):
    cell = setup.cells[CELL]
    flow.stage_models(setup, corner, [cell])
    library = flow.liberty_path(setup, corner)
    bench = flow.make_bench(setup, corner, cell)
    bench = dataclasses.replace(bench, windows=crosscheck.library_windows(library, [cell])[CELL])
    points = [(f"{clock:g}/{data:g}", clock, data) for clock, data in POINTS]
    try:
        seeds = unseen.table_values(library, [cell], points)
    except unseen.UnseenError as error:
        sys.exit(str(error))
    base = arcs.HOLD_PULSE
    plans = {}
    for extra in [0.0] + EXTRA:
        # the layout reads arcs.HOLD_PULSE when the job is made
        arcs.HOLD_PULSE = base + extra
        for edge in EDGES:
            cases = [(edge, k, k, clock * arcs.NS, data * arcs.NS)
                     for k, (clock, data) in enumerate(POINTS)]
            centres = [seeds[(CELL, "hold", edge, name)] * arcs.NS for name, _, _ in points]
            plans[(extra, edge)] = arcs.constraint_job(
                bench, "hold", edge, None, cases=cases, seeds=centres,
                label=f"settle{extra / arcs.NS:g}ns")
    arcs.HOLD_PULSE = base
    done = engine.run_jobs([job for job, _ in plans.values()], workers, "settle")
    written = re.search(r"Written by flopsettle \S+, (run-\w+)\.", library.read_text())
    record = {"run": flow.run_id(), "corner": corner.name, "cell": CELL,
              "library_run": written.group(1) if written else "unnamed",
              "pulse_ns": base / arcs.NS, "points": POINTS,
              "holds": {}}
    for (extra, edge), (job, cases) in plans.items():
        values = arcs.constraint_values(done[job.name], cases)
        record["holds"][f"{extra / arcs.NS:g}/{edge}"] = [value / arcs.NS for value in values]
    path = record_path(setup, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def load(setup, corner):
    path = record_path(setup, corner)
    try:
        record = json.loads(path.read_text())
        holds = record["holds"]
        for extra in [0.0] + EXTRA:
            for edge in EDGES:
                if len(holds[f"{extra / arcs.NS:g}/{edge}"]) != len(POINTS):
                    raise ValueError(f"{edge} at {extra / arcs.NS:g} ns holds another count")
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"{path}: {error}")
    return record


def moves(record):
    """Each lengthening's largest move in ps from the arcs stage's layout, with
    its edge, point and the layout's value."""
    holds = record["holds"]
    found = {}
    for extra in EXTRA:
        candidates = []
        for edge in EDGES:
            for k, point in enumerate(POINTS):
                value = holds[f"0/{edge}"][k]
                other = holds[f"{extra / arcs.NS:g}/{edge}"][k]
                candidates.append((abs(other - value) * 1000, edge, tuple(point), value * 1000))
        found[extra] = max(candidates)
    return found


def report(setup, corner):
    record = load(setup, corner)
    pulse = record["pulse_ns"] * arcs.NS
    lines = [f"# Hold against the data's settled time at {corner.name}", "",
             f"This report is written by `reports/hold_settle.py` from run {record['run']}, "
             f"whose record lies under `build/hold_settle/`.", "",
             f"The hold of `{CELL}` for both data edges was searched by the arcs stage's own "
             "search at five points of the constraint grid, each bracket centred on the entry "
             f"of the Liberty of arcs run {record.get('library_run', 'unnamed')}, once with the arcs stage's hold "
             f"layout and once each with the data settled "
             f"{' and '.join(f'{e / arcs.NS:g} ns' for e in EXTRA)} longer before the clock. With the arcs stage's layout the data's first ramp "
             f"ends {settled_ns(pulse, 0.01):.2f} ns (D 0.01 ns) to "
             f"{settled_ns(pulse, 1.5):.2f} ns (D 1.5 ns) before the clock's midpoint, whatever "
             "the point's offset. A lengthening's worst move is the largest absolute "
             f"difference from the arcs stage's layout over both edges and the five points, "
             f"against the {LIMIT_PS:g} ps limit of the step studies.", "",
             "| Points (CLK, D in ns) | Edge | Arcs stage's layout (ps) | "
             + " | ".join(f"{e / arcs.NS:g} ns longer (ps)" for e in EXTRA) + " |",
             "|---|---|---|" + "---|" * len(EXTRA)]
    holds = record["holds"]
    for edge in EDGES:
        for k, (clock, data) in enumerate(POINTS):
            cells = [f"{1000 * holds[f'{e / arcs.NS:g}/{edge}'][k]:.2f}" for e in EXTRA]
            lines.append(f"| {clock:g}, {data:g} | {edge} | {1000 * holds[f'0/{edge}'][k]:.2f} | "
                         + " | ".join(cells) + " |")
    lines += ["", "| Lengthening | Worst move (ps) | Where | Within limit |", "|---|---|---|---|"]
    for extra, (move, edge, (clock, data), value) in moves(record).items():
        lines.append(f"| {extra / arcs.NS:g} ns | {move:.3f} | {edge}, CLK {clock:g} ns, "
                     f"D {data:g} ns ({value:.2f} ps) | {'yes' if move <= LIMIT_PS else 'no'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", action="store_true", help="run the study before the report")
    parser.add_argument("-j", "--jobs", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
    corner = config.pick(setup.corners, [CORNER], "corner", "corners.toml")[0]
    if args.run:
        run(setup, corner, args.jobs)
    print(report(setup, corner))


if __name__ == "__main__":
    main()
