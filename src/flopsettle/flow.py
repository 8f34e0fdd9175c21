# ==============================================================================
# flow.py : the stages of one run
# ==============================================================================

import json
import os
import re
import time
from datetime import datetime, timezone
from pathlib import Path

from . import __version__, arcs, config, engine, liberty, models

BUILD = "build"


class StageError(Exception):
    pass


def build_dir(setup):
    return Path(os.environ.get("FLOPSETTLE_BUILD", setup.root / BUILD))


def run_id():
    return datetime.now(timezone.utc).strftime("run-%Y%m%dT%H%M%SZ")


def _read_json(path, what):
    try:
        return json.loads(Path(path).read_text())
    except OSError:
        raise StageError(f"{path}: no {what}; run the stage before it") from None
    except json.JSONDecodeError as error:
        raise StageError(f"{path}:{error.lineno}: {what} does not parse") from None


# ------------------------------------------------------------------------------
# Stage 1: models
# ------------------------------------------------------------------------------

def models_path(setup, corner):
    return build_dir(setup) / "models" / f"{corner.name}.spice"


def stage_models(setup, corner, cells, lib_line=None):
    lib_line = lib_line or f".lib {setup.kit_library} {corner.process}"
    netlists = [config.cell_netlist(setup, cell) for cell in cells]
    return models.build_models(lib_line, netlists, models_path(setup, corner))


# ------------------------------------------------------------------------------
# Stage 2: arcs
# ------------------------------------------------------------------------------

def arcs_path(setup, corner, cell):
    return build_dir(setup) / "arcs" / corner.name / f"{cell.name}.json"


def make_bench(setup, corner, cell):
    netlist = config.cell_netlist(setup, cell)
    model_file = models_path(setup, corner)
    if not model_file.is_file():
        raise StageError(f"{model_file}: no model file; run the models stage first")
    run = build_dir(setup) / "runs" / corner.name / cell.name
    return arcs.Bench(cell, corner, setup.options["nominal"], model_file, netlist,
                      engine.subckt_table(netlist), run)


def stage_arcs(setup, corner, cells, workers=None, run=None):
    """Every Liberty table job of the cells at one corner, in parallel."""
    plans, jobs = {}, []
    for cell in cells:
        if cell.kind != "ff":
            raise StageError(f"cell {cell.name}: arcs of kind {cell.kind} are not built")
        bench = make_bench(setup, corner, cell)
        plan = {}
        for edge in ("rise", "fall"):
            job, points = arcs.ctoq_job(bench, edge, setup.grid)
            plan[("ctoq", edge)] = (job, points)
            for kind in ("setup", "hold"):
                job, cases = arcs.constraint_job(bench, kind, edge, setup.grid)
                plan[(kind, edge)] = (job, cases)
        plan[("pincap", None)] = (arcs.pincap_job(bench), None)
        plans[cell.name] = plan
        jobs += [job for job, _ in plan.values()]

    # longest sessions first, so the last worker is not left with one
    jobs.sort(key=lambda job: 0 if job.keys is None else 1)
    start = time.monotonic()
    outcomes = engine.run_jobs(jobs, workers)
    wall = time.monotonic() - start

    summary = {"run": run or run_id(), "corner": corner.name, "wall_s": wall, "jobs": []}
    for cell in cells:
        plan = plans[cell.name]
        record = {"cell": cell.name, "corner": corner.name, "run": summary["run"],
                  "transition_ns": list(setup.grid.transition), "load_pf": list(setup.grid.load),
                  "constraint_ns": list(setup.grid.constraint)}
        for edge in ("rise", "fall"):
            job, points = plan[("ctoq", edge)]
            outcome = outcomes[job.name]
            delay = [[None] * len(setup.grid.load) for _ in setup.grid.transition]
            slew = [[None] * len(setup.grid.load) for _ in setup.grid.transition]
            for point in outcome.points:
                _, i, j, _, _ = points[int(point.key)]
                if point.status != "new":
                    raise StageError(f"{job.name}: point {point.key} did not capture ({point.status})")
                delay[i][j] = point.values["tcq"] / arcs.NS
                slew[i][j] = abs(point.values["tq80"] - point.values["tq20"]) / arcs.NS
            record[f"cell_{edge}"] = delay
            record[f"{edge}_transition"] = slew
            for kind in ("setup", "hold"):
                job, cases = plan[(kind, edge)]
                values = arcs.constraint_values(outcomes[job.name], cases)
                size = len(setup.grid.constraint)
                table = [[None] * size for _ in range(size)]
                for (_, i, j, _, _), value in zip(cases, values):
                    table[i][j] = value / arcs.NS
                record[f"{kind}_{edge}_constraint"] = table
        job, _ = plan[("pincap", None)]
        caps = arcs.pincap_values(outcomes[job.name], corner.vdd)
        record["capacitance_pf"] = {f"{pin}_{edge}": value / arcs.PF for (pin, edge), value in caps.items()}

        path = arcs_path(setup, corner, cell)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(record, indent=1) + "\n")
        for job, _ in plan.values():
            outcome = outcomes[job.name]
            summary["jobs"].append({"job": job.name, "points": len(outcome.points),
                                    "transients": outcome.transients, "wall_s": outcome.wall_s,
                                    "analysis_s": outcome.analysis_s})

    summary_path = build_dir(setup) / "arcs" / corner.name / "sessions.json"
    summary_path.write_text(json.dumps(summary, indent=1) + "\n")
    return summary


# ------------------------------------------------------------------------------
# Stage 3: liberty
# ------------------------------------------------------------------------------

def liberty_path(setup, corner):
    return build_dir(setup) / "lib" / corner.name / f"flopsettle_{corner.name}.lib"


def kit_area(setup, cell):
    """Area of a kit cell from the SIZE of its LEF macro."""
    try:
        text = setup.kit_lef.read_text()
    except OSError:
        raise StageError(f"{setup.kit_lef}: kit LEF not found") from None
    match = re.search(rf"^MACRO {re.escape(cell.name)}\s*$(.*?)^END {re.escape(cell.name)}",
                      text, re.MULTILINE | re.DOTALL)
    size = match and re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)", match.group(1))
    if not size:
        raise StageError(f"{setup.kit_lef}: no SIZE for {cell.name}")
    return float(size.group(1)) * float(size.group(2))


def _table(record, name, rows, columns):
    values = record.get(name)
    if not isinstance(values, list) or len(values) != len(rows) or any(
            not isinstance(row, list) or len(row) != len(columns) or
            any(not isinstance(v, (int, float)) for v in row) for row in values):
        raise StageError(f"{record['_path']}: table {name} is missing or not {len(rows)} x {len(columns)}")
    return liberty.Table(list(rows), list(columns), values)


def liberty_cell(setup, cell, record):
    transition, load = record["transition_ns"], record["load_pf"]
    constraint = record["constraint_ns"]
    delays = {name: _table(record, name, transition, load)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    checks = {}
    for kind in ("setup", "hold"):
        checks[kind] = {
            f"{edge}_constraint": _table(record, f"{kind}_{edge}_constraint", constraint, constraint)
            for edge in ("rise", "fall")}
    caps = record.get("capacitance_pf", {})
    try:
        clock_caps = (caps["clock_rise"], caps["clock_fall"])
        data_caps = (caps["data_rise"], caps["data_fall"])
    except KeyError as error:
        raise StageError(f"{record['_path']}: no capacitance {error.args[0]}") from None

    pins = [
        liberty.Pin(cell.clock, "input", rise_capacitance=clock_caps[0],
                    fall_capacitance=clock_caps[1], clock=True),
        liberty.Pin(cell.data, "input", rise_capacitance=data_caps[0], fall_capacitance=data_caps[1],
                    timings=[liberty.Timing(cell.clock, "setup_rising", None, checks["setup"]),
                             liberty.Timing(cell.clock, "hold_rising", None, checks["hold"])]),
        liberty.Pin(cell.output, "output", function="IQ",
                    timings=[liberty.Timing(cell.clock, "rising_edge", "non_unate", delays)]),
    ]
    area = kit_area(setup, cell) if cell.netlist == "kit" else 0.0
    return liberty.Cell(cell.name, area, pins, ff=("IQ", "IQ_N", cell.clock, cell.data))


def left_out(setup, corner):
    """Cells whose model misses an accuracy check, from their pending rows."""
    path = setup.root / "signoff" / "pending"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise StageError(f"{path}: no pending list") from None
    cells = set()
    for line in lines:
        words = line.split()
        match = words and re.fullmatch(r"flopsettle:liberty:([^/]+)/([^/]+)/present", words[0])
        if match and match.group(2) == corner.name:
            cells.add(match.group(1))
    return cells


def stage_liberty(setup, corner, cells):
    header = liberty.read_kit_header(setup.kit_liberty)
    leave_out = left_out(setup, corner)
    written, run = [], None
    for cell in cells:
        if cell.name in leave_out:
            continue
        path = arcs_path(setup, corner, cell)
        record = _read_json(path, f"arc results of {cell.name}")
        record["_path"] = str(path)
        run = record.get("run", run)
        written.append(liberty_cell(setup, cell, record))
    generator = f"flopsettle {__version__}, {run}"
    return liberty.write_library(liberty_path(setup, corner), f"flopsettle_{corner.name}", corner,
                                 header, written, generator)
