# ==============================================================================
# flow.py : the stages of one run
# ==============================================================================

import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import tempfile
import time
from datetime import datetime, timezone
from pathlib import Path

from . import (__version__, arcs, config, drift, engine, fit, inputs, liberty, meta, metacheck,
               metatable, models, mtbf, pairs, tables, verilog)

# signoff extract takes seconds; this only stops a hung one
EXTRACT_LIMIT_S = 600


class StageError(Exception):
    pass


def build_dir(setup):
    return config.build_dir(setup)


def run_id():
    return datetime.now(timezone.utc).strftime("run-%Y%m%dT%H%M%SZ")


def _write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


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


def extract(setup, cells):
    """The kit cells' netlists, extracted from the kit's layout by signoff."""
    names = [cell.name for cell in cells if cell.netlist == config.EXTRACTED]
    if not names:
        return []
    target = build_dir(setup) / "extracted"
    target.mkdir(parents=True, exist_ok=True)

    # signoff writes build/extracted under its working folder, so it runs in a
    # scratch folder and only the netlists are kept
    command = ["signoff", "extract", str(setup.root / "signoff" / "flopsettle.toml"), *names]
    with tempfile.TemporaryDirectory() as scratch:
        try:
            result = subprocess.run(command, cwd=scratch, capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=EXTRACT_LIMIT_S)
        except FileNotFoundError:
            raise StageError("signoff is not on PATH; it extracts the kit cells") from None
        except subprocess.TimeoutExpired:
            raise StageError(f"signoff extract did not end within {EXTRACT_LIMIT_S} s") from None
        if result.returncode != 0:
            text = (result.stdout + result.stderr).strip().splitlines()
            raise StageError(f"signoff extract {' '.join(names)} failed with {result.returncode}: "
                             + " / ".join(text[-5:]))
        written = []
        for name in names:
            source = Path(scratch) / "build" / "extracted" / f"{name}.spice"
            if not source.is_file():
                raise StageError(f"signoff extract wrote no netlist of {name}")
            written.append(install(source, target / source.name))
    return written


def install(source, path):
    """Copy source to path whole: the copy lands under a name of its own and is
    renamed, so a reader of path, in another worker or stage, sees the old file
    or the new one, never one half written."""
    path = Path(path)
    partial = path.with_name(f".{path.name}.{os.getpid()}.partial")
    shutil.copy(source, partial)
    os.replace(partial, path)
    return path


def check_nodes(setup, cells):
    """Every pair node of the cell table must be a node of the simulated netlist,
    and every pair and slave pair one of its storage loops."""
    for cell in cells:
        netlist = config.cell_netlist(setup, cell)
        subckts = engine.subckt_table(netlist)
        instance = f"xdut {' '.join(cell.ports)} {cell.name}"
        nodes = {node.removeprefix("xdut.") for node in engine.circuit_nodes(instance, subckts)}
        nodes |= engine.subckt_nodes(subckts, cell.name)
        for node in cell.pair + cell.slave_pair:
            if node.lower() not in nodes:
                raise StageError(f"cell {cell.name}: pair node {node} is not a node of "
                                 f"{config.netlist_path(setup, cell)}")
        where = config.netlist_path(setup, cell)
        try:
            loops = pairs.find_loops(netlist, cell.name, where)
            for what, pair in (("pair", cell.pair), ("slave pair", cell.slave_pair)):
                if pair:
                    pairs.check_pair(loops, pair, where, what)
        except pairs.PairError as error:
            raise StageError(f"cell {cell.name}: {error}") from None


def stage_models(setup, corner, cells, lib_line=None):
    """The corner's model subset, for the devices of every cell of the table.

    The subset does not follow the cells that a run names, because every
    record carries the model file's digest: a run of one cell that wrote a
    subset of its own devices would leave every other cell's records stale.
    cells are the cells of the run, and those built from others are written
    as one file.
    """
    lib_line = lib_line or f".lib {setup.kit_library} {corner.process}"
    library, _ = models.parse_lib_line(lib_line)
    if not Path(library).is_file():
        raise models.ModelError(f"{library}: kit model library not found")
    every = list(setup.cells.values())
    extract(setup, every)
    netlists = [config.cell_netlist(setup, cell) for cell in cells]
    devices = [config.cell_netlist(setup, cell) for cell in every]

    # an own cell built from others is simulated, by signoff too, as one file
    folder = build_dir(setup) / "netlists"
    for cell, text in zip(cells, netlists):
        if cell.includes:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / f"{cell.name}.spice").write_text(text)
    return models.build_models(lib_line, devices, models_path(setup, corner))


def run_cells(stage, jobs_by_cell, workers):
    """Every job of every cell; a failed job costs only its own cell.

    Returns the outcomes and the first error of each failed cell.
    """
    jobs = [job for jobs in jobs_by_cell.values() for job in jobs]

    # longest first by the jobs' own estimates, then searches of open length,
    # so that no long session starts last and holds the stage's tail
    jobs.sort(key=lambda job: (-job.cost, 0 if job.keys is None else 1))
    outcomes, failures = engine.run_jobs(jobs, workers, stage, strict=False)
    failed = {}
    for name, cell_jobs in jobs_by_cell.items():
        errors = [failures[job.name] for job in cell_jobs if job.name in failures]
        if errors:
            failed[name] = errors[0]
    return outcomes, failed


# ------------------------------------------------------------------------------
# Stage 2: arcs
# ------------------------------------------------------------------------------

def arcs_path(setup, corner, cell):
    return build_dir(setup) / "arcs" / corner.name / f"{cell.name}.json"


NOMINAL = "nominal"


def _options_part(options):
    return () if options == NOMINAL else (options,)


def make_bench(setup, corner, cell, options=NOMINAL):
    netlist = config.cell_netlist(setup, cell)
    model_file = models_path(setup, corner)
    if not model_file.is_file():
        raise StageError(f"{model_file}: no model file; run the models stage first")
    if options not in setup.options:
        raise StageError(f"unknown option set {options!r}; corners.toml defines "
                         f"{', '.join(setup.options)}")
    run = build_dir(setup).joinpath("runs", corner.name, *_options_part(options), cell.name)
    return arcs.Bench(cell, corner, setup.options[options], model_file, netlist,
                      engine.subckt_table(netlist), run,
                      breakpoints=corner.name in setup.breakpoint_corners)


def error_path(setup, corner, cell):
    return build_dir(setup) / "arcs" / corner.name / f"{cell.name}.error.json"


def _arc_record(setup, corner, cell, plan, outcomes, run):
    record = {"cell": cell.name, "corner": corner.name, "run": run,
              **arcs.record_axes(setup.grid)}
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
            record[f"{kind}_{edge}_constraint"] = arcs.constraint_table(cases, values,
                                                                        setup.grid)
    job, _ = plan[("pincap", None)]
    caps = arcs.pincap_values(outcomes[job.name], corner.vdd)
    record["capacitance_pf"] = {f"{pin}_{edge}": value / arcs.PF for (pin, edge), value in caps.items()}
    return record


def _probe_module(cell):
    """The module of the cell kind's probe sessions."""
    return arcs if cell.kind == "ff" else _arc_module(cell)


def _arc_module(cell):
    """The arcs and Liberty group of a cell kind other than the flip-flop."""
    from . import comb, latch, sync
    modules = {"latch": latch, "sync": sync, "comb": comb}
    if cell.kind not in modules:
        raise StageError(f"cell {cell.name}: no arcs for kind {cell.kind}")
    return modules[cell.kind]


def stage_arcs(setup, corner, cells, workers=None, run=None):
    """Every Liberty table job of the cells at one corner, in parallel.

    Each cell's probe sessions run first, and their delays and transitions
    set the windows of its other sessions. A cell whose job failed gets an
    error record in place of its arc results, and the summary names it with
    its first error.
    """
    check_nodes(setup, cells)
    plans, benches, identities = {}, {}, {}
    for cell in cells:
        if cell.liberty is None:
            raise StageError(f"cell {cell.name} has no Liberty view, so it has no arcs")
        benches[cell.name] = make_bench(setup, corner, cell)
        identities[cell.name] = inputs.identity(benches[cell.name])
    workers = workers or len(os.sched_getaffinity(0)) or 1
    start = time.monotonic()

    # The probe points run first: the delay and transition of the largest input
    # transition at the least and greatest load set the window of every other
    # session of the cell at this corner.
    probes = {cell.name: _probe_module(cell).probe_plan(benches[cell.name], setup.grid)
              for cell in cells}
    outcomes, failed = run_cells("probes", {name: [job for job, _ in plan.values()]
                                            for name, plan in probes.items()}, workers)
    for cell in cells:
        if cell.name in failed:
            continue
        try:
            windows = _probe_module(cell).probe_windows_of(benches[cell.name], setup.grid,
                                                           probes[cell.name], outcomes)
        except engine.JobError as error:
            failed[cell.name] = str(error)
            continue
        bench = benches[cell.name] = dataclasses.replace(benches[cell.name], windows=windows)
        if cell.kind != "ff":
            plans[cell.name] = _arc_module(cell).arc_plan(bench, setup.grid)
            continue
        plan = {}
        for edge in ("rise", "fall"):
            job, points = arcs.ctoq_job(bench, edge, setup.grid)
            plan[("ctoq", edge)] = (job, points)
            for kind in ("setup", "hold"):
                job, cases = arcs.constraint_job(bench, kind, edge, setup.grid)
                plan[(kind, edge)] = (job, cases)
        plan[("pincap", None)] = (arcs.pincap_job(bench), None)
        plans[cell.name] = plan

    jobs_by_cell = {name: [entry[0] for entry in plan.values()] for name, plan in plans.items()}
    more, more_failed = run_cells("arcs", jobs_by_cell, workers)
    outcomes.update(more)
    failed.update(more_failed)
    wall = time.monotonic() - start

    summary = {"run": run or run_id(), "corner": corner.name, "wall_s": wall,
               "sessions_at_once": workers, "jobs": [], "failed": {}}
    for cell in cells:
        plan = plans.get(cell.name)
        arcs_path(setup, corner, cell).unlink(missing_ok=True)
        error_path(setup, corner, cell).unlink(missing_ok=True)
        try:
            if cell.name in failed:
                raise StageError(failed[cell.name])
            if cell.kind == "ff":
                record = _arc_record(setup, corner, cell, plan, outcomes, summary["run"])
            else:
                record = _arc_module(cell).arc_record(benches[cell.name], setup.grid, plan,
                                                      outcomes, summary["run"])
        except (StageError, engine.JobError) as error:
            summary["failed"][cell.name] = str(error)
            _write_json(error_path(setup, corner, cell),
                        {"cell": cell.name, "corner": corner.name, "run": summary["run"],
                         "error": str(error)})
            continue
        record["windows"] = benches[cell.name].windows.record()
        record["inputs"] = identities[cell.name]
        _write_json(arcs_path(setup, corner, cell), record)

    # every session that ended, a failed cell's too, of all that the stage ran
    every = [*probes.values(), *plans.values()]
    summary["sessions"] = sum(len(plan) for plan in every)
    summary["jobs"] = _sessions(outcomes, [job for plan in every for job, *_ in plan.values()])

    _write_json(build_dir(setup) / "arcs" / corner.name / "sessions.json", summary)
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
    if cell.kind != "ff":
        area = kit_area(setup, cell) if cell.netlist == config.EXTRACTED else 0.0
        return _arc_module(cell).liberty_cell(cell, record, area, record["_path"])
    transition, load = record["transition_ns"], record["load_pf"]
    clock, data = liberty.constraint_axes(record, record["_path"])
    delays = {name: _table(record, name, transition, load)
              for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    checks = {}
    for kind in ("setup", "hold"):
        checks[kind] = {
            f"{edge}_constraint": _table(record, f"{kind}_{edge}_constraint", clock, data)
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
    area = kit_area(setup, cell) if cell.netlist == config.EXTRACTED else 0.0
    return liberty.Cell(cell.name, area, pins, ff=("IQ", "IQ_N", cell.clock, cell.data))


def _pending_keys(setup):
    path = setup.root / "signoff" / "pending"
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise StageError(f"{path}: no pending list") from None
    return [line.split()[0] for line in lines if line.strip()]


def left_out(setup, corner):
    """Cells whose model misses an accuracy check, from their pending rows."""
    cells = set()
    for key in _pending_keys(setup):
        # the row of any signoff configuration, or of all of them with *
        match = re.fullmatch(r"[^:\s]+:liberty:([^/]+)/([^/]+)/present", key)
        if match and match.group(2) == corner.name:
            cells.add(match.group(1))
    return cells


def left_out_meta(setup, corner):
    """Conditions whose MTBF is left out of the table, by cell, from their pending rows."""
    left = {}
    for key in _pending_keys(setup):
        match = re.fullmatch(r"bench:meta:([^/]+)/([^/]+)/([^/]+)", key)
        if match and match.group(2) == corner.name:
            left.setdefault(match.group(1), set()).add(match.group(3))
    return left


def _kept_record(setup, corner, cell):
    """The finished arcs record of a cell that this run does not name, or None with the
    reason that its group is not kept."""
    path = arcs_path(setup, corner, cell)
    if not path.is_file() or error_path(setup, corner, cell).is_file():
        return None, None
    record = _read_json(path, f"arc results of {cell.name}")
    try:
        current = inputs.identity(make_bench(setup, corner, cell))
    except (StageError, config.ConfigError) as error:
        return None, str(error)
    reason = inputs.failure(record.get("inputs"), current, f"the arcs record {path}")
    return (None, reason) if reason else (record, None)


def stage_liberty(setup, corner, cells):
    """The corner's Liberty file; returns its path and the cells whose arcs failed.

    The cells of the run are written from their arcs records, and every other
    cell of the table keeps its group where its arcs record is finished and
    made from the inputs as they are now.
    """
    header = liberty.read_kit_header(setup.kit_liberty)
    leave_out = left_out(setup, corner)
    groups, failed, run, identities, runs = {}, {}, None, {}, {}
    named = {cell.name for cell in cells}
    for cell in cells:
        if cell.name in leave_out or cell.liberty is None:
            continue
        error = error_path(setup, corner, cell)
        if error.is_file():
            failed[cell.name] = _read_json(error, f"arc error of {cell.name}").get("error", "?")
            continue
        path = arcs_path(setup, corner, cell)
        record = _read_json(path, f"arc results of {cell.name}")
        record["_path"] = str(path)
        run = record.get("run", run)
        groups[cell.name] = liberty_cell(setup, cell, record)
        identities[cell.name] = record.get("inputs")
        runs[cell.name] = record.get("run")
    if not groups and failed:
        raise StageError("\n".join([f"no cell of {corner.name} to write; the arcs of "
                                     f"{', '.join(failed)} failed"]
                                    + [f"cell {name}: {error.splitlines()[0]}"
                                       for name, error in failed.items()]))

    # the groups of the cells that this run does not name
    for cell in setup.cells.values():
        if cell.name in named or cell.name in leave_out or cell.liberty is None:
            continue
        record, reason = _kept_record(setup, corner, cell)
        if reason:
            print(f"liberty    {corner.name}: the group of {cell.name} is left out: {reason}")
        if record is None:
            continue
        record["_path"] = str(arcs_path(setup, corner, cell))
        groups[cell.name] = liberty_cell(setup, cell, record)
        identities[cell.name] = record["inputs"]
        runs[cell.name] = record.get("run")
        print(f"liberty    {corner.name}: kept the group of {cell.name} from {runs[cell.name]}")
    written = [groups[name] for name in setup.cells if name in groups]
    generator = f"flopsettle {__version__}, {run}"
    path = liberty.write_library(liberty_path(setup, corner), f"flopsettle_{corner.name}", corner,
                                 header, written, generator)
    write_liberty_inputs(liberty_inputs_path(setup, corner), path, identities, runs)
    write_verilog_views(setup, corner, path, [setup.cells[name] for name in groups], runs)
    return path, failed


def verilog_view_path(setup, corner, cell):
    return build_dir(setup) / "verilog" / corner.name / f"{cell.name}.v"


def write_verilog_views(setup, corner, library_path, cells, runs):
    """Each own cell's Verilog model with its specify values from the corner's Liberty,
    because a slow corner's tables start above the committed model's tt values."""
    library = liberty.read_library(library_path)
    for cell in cells:
        if not cell.verilog:
            continue
        source = setup.root / cell.verilog
        try:
            text = verilog.corner_view(source.read_text(), cell.name, library, corner.name,
                                       runs.get(cell.name), str(source))
        except OSError as error:
            raise StageError(f"{source}: cannot be read ({error.strerror})") from None
        except verilog.VerilogError as error:
            raise StageError(str(error)) from None
        target = verilog_view_path(setup, corner, cell)
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)


def liberty_inputs_path(setup, corner):
    path = liberty_path(setup, corner)
    return path.with_name(f"{path.stem}.inputs.json")


def write_liberty_inputs(path, library, identities, runs):
    """The inputs and arcs run of each cell group, tied to the Liberty file by its digest."""
    return _write_json(path, {"liberty": inputs.digest(Path(library).read_bytes()),
                              "cells": identities, "runs": runs})


def read_liberty_inputs(setup, corner, part="cells"):
    """The recorded inputs (part cells) or arcs runs (part runs) by cell, or None when
    the file is missing or does not match."""
    path = liberty_inputs_path(setup, corner)
    library = liberty_path(setup, corner)
    if not path.is_file() or not library.is_file():
        return None
    record = _read_json(path, "inputs of the Liberty file")
    if not isinstance(record, dict) or not isinstance(record.get(part), dict):
        raise StageError(f"{path}: no table of {part}")
    if record.get("liberty") != inputs.digest(library.read_bytes()):
        return None
    return record[part]


# ------------------------------------------------------------------------------
# Stage 4: resolution
# ------------------------------------------------------------------------------

# the sweep's clock and data transition and its load in Liberty units
SWEEP_TRANSITION_NS = arcs.SWEEP_TRANSITION / arcs.NS
SWEEP_LOAD_PF = arcs.CONSTRAINT_LOAD / arcs.PF


def meta_dir(setup, corner, options=NOMINAL):
    return build_dir(setup).joinpath("meta", corner.name, *_options_part(options))


def stage_resolution(setup, corner, cells, workers=None, run=None, options=NOMINAL):
    """The saddle and resolution times of every loop, by the .ic method.

    Returns the records of the cells whose jobs all finished and the first
    error of each other cell.
    """
    check_nodes(setup, cells)
    run = run or run_id()
    plans, identities = {}, {}
    for cell in cells:
        bench = make_bench(setup, corner, cell, options)
        identities[cell.name] = inputs.identity(bench)
        loops = ["master"] + (["slave"] if cell.slave_pair else [])
        if cell.kind == "bare":
            from . import bare
            plans[cell.name] = {"master": bare.resolution_job(bench)}
        else:
            plans[cell.name] = {loop: meta.resolution_job(bench, loop) for loop in loops}
    outcomes, failed = run_cells("resolution",
                                 {name: list(jobs.values()) for name, jobs in plans.items()},
                                 workers)

    records = {}
    for cell in cells:
        path = meta_dir(setup, corner, options) / f"{cell.name}.resolution.json"
        path.unlink(missing_ok=True)
        if cell.name in failed:
            continue
        record = {"cell": cell.name, "corner": corner.name, "options": options, "run": run,
                  "vdd": corner.vdd, "inputs": identities[cell.name]}
        try:
            for loop, job in plans[cell.name].items():
                record[loop] = meta.resolution_values(outcomes[job.name], corner.vdd)
        except engine.JobError as error:
            failed[cell.name] = str(error)
            continue
        records[cell.name] = record
        _write_json(path, record)
    return records, failed


def _resolution(setup, corner, cell, options=NOMINAL):
    path = meta_dir(setup, corner, options) / f"{cell.name}.resolution.json"
    record = _read_json(path, f"resolution results of {cell.name}")
    master = fit.fit_resolution(record.get("master", {}).get("steps"), f"{path} master")
    slave = None
    if cell.slave_pair:
        slave = fit.fit_resolution(record.get("slave", {}).get("steps"), f"{path} slave")
    return record, master, slave


# ------------------------------------------------------------------------------
# Stage 5: metastability
# ------------------------------------------------------------------------------

def _liberty_figures(setup, corner, cell):
    """Far delays and setup times at the sweep's slew and load, in seconds."""
    path = liberty_path(setup, corner)
    library = liberty.read_library(path)
    if cell.name not in library["cells"]:
        raise StageError(f"{path}: no cell {cell.name}; a cell left out of the Liberty has no "
                         "far delay for its sweep")
    found = library["cells"][cell.name]["tables"]

    def table(*key):
        if key not in found:
            raise StageError(f"{path}: {cell.name} has no {'/'.join(key)} table")
        return found[key]

    # a latch is timed from D, a flip-flop from its clock; the synchronizer's
    # timed node has no Liberty arc, and its far delay is measured by stage 5
    arc = (cell.data, "combinational") if cell.kind == "latch" else (cell.clock, "rising_edge")
    check = "setup_falling" if cell.capture_edge == "fall" else "setup_rising"
    try:
        t_far = None
        if cell.kind != "sync":
            t_far = {edge: tables.entry(table(cell.output, *arc, f"cell_{edge}"),
                                        SWEEP_TRANSITION_NS, SWEEP_LOAD_PF) * arcs.NS
                     for edge in ("rise", "fall")}
        setup_time = {
            edge: tables.bilinear(table(cell.data, cell.clock, check, f"{edge}_constraint"),
                                  SWEEP_TRANSITION_NS, SWEEP_TRANSITION_NS) * arcs.NS
            for edge in ("rise", "fall")}
    except tables.TableError as error:
        raise StageError(f"{path}: {cell.name}: {error}") from None
    return t_far, setup_time


def _sessions(outcomes, jobs):
    """Counts of the sessions that ended; a failed session has no outcome."""
    return [{"job": job.name, "points": len(outcomes[job.name].points),
             "transients": outcomes[job.name].transients, "wall_s": outcomes[job.name].wall_s,
             "analysis_s": outcomes[job.name].analysis_s} for job in jobs
            if job.name in outcomes]


HANDOFF_NOT_RUN = ("not run in CI's sample, whose hand-off jobs run for {cells} only "
                   "(flopsettle architecture, Section 10); the full run measures it")


def stage_meta(setup, corner, cells, workers=None, run=None, options=NOMINAL, handoff=None):
    """Balance search, both sides of the sweep and the direct windows of every cell
    and direction.

    handoff names the cells with a slave loop whose hand-off jobs run, every
    one where None. Another such cell's record says that its hand-off was
    not run, and its conditions past the falling edge keep that reason in
    place of a window.

    A cell whose balance or sweep job fails drops out of the later waves, and
    its record is not written. A direct window search that fails costs only
    the conditions that it searched: each keeps its error in the record's
    window entry, and stage 7 fails its rows.
    """
    check_nodes(setup, cells)
    _step_kept(setup, corner)
    run = run or run_id()
    direct_conditions = [c for c in mtbf.load_conditions(setup.root / "conditions.toml")
                         if c.direct]
    records, benches, cell_conditions = {}, {}, {}
    for cell in cells:
        (meta_dir(setup, corner, options) / f"{cell.name}.meta.json").unlink(missing_ok=True)
        _, master, slave = _resolution(setup, corner, cell, options)
        # the bare latch has no Liberty view, and its bracket is centred on equal kicks
        if cell.kind == "bare":
            t_far, setup_time = None, None
        else:
            t_far, setup_time = _liberty_figures(setup, corner, cell)
        bench = benches[cell.name] = make_bench(setup, corner, cell, options)
        cell_conditions[cell.name] = mtbf.applicable(direct_conditions, bool(cell.slave_pair))
        records[cell.name] = {"cell": cell.name, "corner": corner.name, "options": options,
                              "run": run, "tau_ic": master.tau,
                              "step": "breakpoint" if bench.breakpoints else "fixed",
                              "tau_slave": slave.tau if slave else None, "t_far": t_far,
                              "setup": setup_time, "inputs": inputs.identity(bench),
                              "liberty_inputs": _liberty_identity(setup, corner, cell),
                              "sessions": []}
    failed, lost_conditions = {}, {}

    def lose(name, conditions, error):
        for condition in conditions:
            lost_conditions.setdefault(name, {}).setdefault(condition, error)

    def wave(stage, jobs, searched=None):
        """Outcomes of the jobs; a failed job costs its cell, or with searched,
        which gives the conditions of a job's key, only those conditions."""
        groups, by_cell = {}, {}
        for key, job in jobs.items():
            owned = tuple(searched(key)) if searched else ()
            groups.setdefault((key[0], owned), []).append(job)
            by_cell.setdefault(key[0], []).append(job)
        outcomes, lost = run_cells(stage, groups, workers)
        for (name, owned), error in lost.items():
            if owned:
                lose(name, owned, error)
            elif name in records:
                failed[name] = error
                del records[name]
        for name in records:
            records[name]["sessions"] += _sessions(outcomes, by_cell.get(name, []))
        return outcomes

    def drop(name, error):
        failed[name] = error
        records.pop(name, None)

    def read(name, reader):
        try:
            return reader()
        except engine.JobError as error:
            drop(name, str(error))
            return None

    # far delay of a timed node without a Liberty arc, with the data far
    # before the capture edge
    jobs = {(name, d): _jobs(benches[name]).far_job(benches[name], d, record["tau_ic"])
            for name, record in records.items() if record["t_far"] is None
            for d in fit.DIRECTIONS}
    if jobs:
        outcomes = wave("far", jobs)
        for name in list(records):
            if records[name]["t_far"] is None:
                far = read(name, lambda name=name: {
                    d: _jobs(benches[name]).far_value(outcomes[jobs[(name, d)].name])
                    for d in fit.DIRECTIONS})
                if far is not None:
                    records[name]["t_far"] = far

    # balance of each direction
    jobs = {(name, d): _balance_job(benches[name], d, record)
            for name, record in records.items() for d in fit.DIRECTIONS}
    outcomes = wave("balance", jobs)
    for name in list(records):
        results = read(name, lambda: {
            d: _jobs(benches[name]).balance_values(outcomes[jobs[(name, d)].name])
            for d in fit.DIRECTIONS})
        if results:
            for result in results.values():
                result["bracket"] = list(result["bracket"])
            records[name]["balance"] = results

    # both sides of each direction, down to the last bracket
    jobs, plans = {}, {}
    for name, record in records.items():
        for d in fit.DIRECTIONS:
            balance = record["balance"][d]
            for side in ("new", "old"):
                deltas = meta.sweep_deltas(record["tau_ic"], balance["bracket"][1] - balance["balance"],
                                           side)
                plans[(name, d, side)] = deltas
                jobs[(name, d, side)] = _jobs(benches[name]).sweep_job(
                                                       benches[name], d, balance["balance"], deltas,
                                                       record["tau_ic"], record["t_far"][d], side)
    outcomes = wave("sweep", jobs)
    for name in list(records):
        def points(name=name):
            return {(d if side == "new" else f"{d}_old"):
                    _jobs(benches[name]).sweep_points(outcomes[jobs[(name, d, side)].name],
                                                      plans[(name, d, side)],
                                      side)
                    for d in fit.DIRECTIONS for side in ("new", "old")}
        sweep = read(name, points)
        sides = read(name, lambda sweep=sweep: _late_sides(sweep)) if sweep is not None else None
        if sides is not None:
            records[name]["sweep"] = sweep
            records[name]["side"] = sides

    # direct windows: the conditions with the clock high share one session per
    # direction and side, and a condition whose clock falls first finds the
    # offset at which the slave's decision changes; each session past a
    # falling edge is sized by the larger of the two loops' tau. A cell with
    # a slave loop also finds that offset for the hand-off sweep's clock,
    # which a condition with the same clock shares.
    timings, steady, edge_of = {}, {}, {}
    for name, record in records.items():
        timings[name] = {condition.name: mtbf.condition_timing(condition, record["tau_ic"],
                                                               record["t_far"])
                         for condition in cell_conditions[name]}
        steady[name] = [c.name for c in cell_conditions[name]
                        if timings[name][c.name].clock_high is None]
        edge_of[name] = {}
        skipped = handoff is not None and name not in handoff
        if benches[name].cell.slave_pair and not skipped:
            record["edge"] = {"clock_high": mtbf.handoff_clock(record["tau_ic"], record["t_far"])}
        elif benches[name].cell.slave_pair:
            reason = HANDOFF_NOT_RUN.format(cells=", ".join(sorted(handoff)) or "no cell")
            record["edge"] = {"not_run": reason}
            lose(name, [c.name for c in cell_conditions[name]
                        if timings[name][c.name].clock_high is not None], reason)
        for condition in cell_conditions[name]:
            clock_high = timings[name][condition.name].clock_high
            if clock_high is None or skipped:
                continue
            shared = "edge" in record and abs(clock_high - record["edge"]["clock_high"]) \
                <= mtbf.EDGE_MATCH
            edge_of[name][condition.name] = mtbf.HANDOFF if shared else condition.name

    def edge_clock(name, label):
        if label == mtbf.HANDOFF:
            return records[name]["edge"]["clock_high"]
        return timings[name][label].clock_high

    # each side that holds a late event at a condition's resolution time, as
    # the sweep shows, is searched in a session of its own, and the
    # condition's window adds the sides (flopsettle architecture, Section 5.7)
    jobs, held = {}, {}
    for name, record in records.items():
        labels = ([mtbf.HANDOFF] if "clock_high" in record.get("edge", {}) else []) + sorted(
            set(edge_of[name].values()) - {mtbf.HANDOFF})
        for d in fit.DIRECTIONS:
            times = [(c, timings[name][c].t_r) for c in steady[name]]
            for side, conditions in _held(record["sweep"], d, record["side"][d],
                                          record["t_far"][d], times):
                for condition in conditions:
                    held.setdefault((name, condition, d), []).append(side)
                low, high = _window_bracket(record["sweep"], d, side)
                try:
                    jobs[(name, d, None, side)] = _window_job(
                        benches[name], d, record["balance"][d]["balance"], record["t_far"][d],
                        [timings[name][c].t_r for c in conditions], low, high,
                        record["tau_ic"], side)
                except engine.JobError as error:
                    lose(name, conditions, str(error))
            for label in labels:
                jobs[(name, d, label)] = meta.balance_job(
                    benches[name], d, record["setup"][d], record["tau_ic"], record["t_far"][d],
                    edge_clock(name, label), label, record["tau_slave"])

    # a failed hand-off search costs its cell, because every figure past the
    # falling edge rests on it
    def searched(key):
        name, d, label = key[:3]
        if len(key) == 4:
            return [c for c in steady[name] if key[3] in held.get((name, c, d), ())]
        return [] if label == mtbf.HANDOFF else [label]

    def add_window(name, condition, d, side, value, clock_high=None):
        """One side's delta into the condition's window of direction d."""
        entry = records[name]["window"].setdefault(condition, {"t_r": value["t_r"],
                                                               "clock_high": clock_high})
        entry[f"{d}_{side}"] = value["delta"]
        entry[d] = entry.get(d, 0.0) + value["delta"]

    outcomes = wave("window", jobs, searched)
    edges = {}
    for name in list(records):
        record = records[name]
        record["window"] = {}
        for key, job in jobs.items():
            if key[0] != name or job.name not in outcomes:
                continue
            d, label = key[1], key[2]
            try:
                if len(key) == 4:
                    # each time of the shared session stands or fails on its own
                    values = _jobs(benches[name]).window_values(outcomes[job.name], key[3],
                                                                partial=True)
                    for condition, value in zip(searched(key), values):
                        if "error" in value:
                            lose(name, [condition], value["error"])
                        else:
                            add_window(name, condition, d, key[3], value)
                else:
                    result = meta.balance_values(outcomes[job.name])
                    edges[(name, d, label)] = result["balance"]
                    if label == mtbf.HANDOFF:
                        result["bracket"] = list(result["bracket"])
                        record["edge"].setdefault("balance", {})[d] = result
            except engine.JobError as error:
                if label == mtbf.HANDOFF:
                    drop(name, str(error))
                    break
                lose(name, searched(key), str(error))

    # the hand-off sweep of both sides per direction, centred on the slave's
    # balance
    jobs, plans = {}, {}
    for name, record in records.items():
        if "clock_high" in record.get("edge", {}):
            for d in fit.DIRECTIONS:
                balance = record["edge"]["balance"][d]
                for side in ("new", "old"):
                    deltas = meta.sweep_deltas(record["tau_ic"],
                                               balance["bracket"][1] - balance["balance"], side)
                    plans[(name, d, side)] = deltas
                    jobs[(name, d, side)] = meta.sweep_job(
                        benches[name], d, balance["balance"], deltas, record["tau_ic"],
                        record["t_far"][d], side, record["edge"]["clock_high"], mtbf.HANDOFF,
                        record["tau_slave"])
    outcomes = wave("edge", jobs) if jobs else {}
    for (name, d, side), job in jobs.items():
        if name not in records:
            continue
        points = read(name, lambda: meta.sweep_points(outcomes[job.name],
                                                      plans[(name, d, side)], side))
        if points is not None:
            group = d if side == "new" else f"{d}_old"
            records[name]["edge"].setdefault("sweep", {})[group] = points

    # the direct windows past the falling edge, on each side that holds a late
    # event at the condition's resolution time in the hand-off sweep, the one
    # sweep past a falling edge; a condition with a later edge is read there too
    jobs = {}
    for name, record in records.items():
        for condition, label in edge_of[name].items():
            if condition in lost_conditions.get(name, {}) or (name, "rise", label) not in edges \
                    or (name, "fall", label) not in edges:
                continue
            timing = timings[name][condition]
            edge_sweep = record.get("edge", {}).get("sweep", {})
            try:
                edge_sides = _late_sides(edge_sweep)
            except engine.JobError as error:
                lose(name, [condition], f"{name} hand-off sweep: {error}")
                continue
            for d in fit.DIRECTIONS:
                for side, _ in _held(edge_sweep, d, edge_sides[d], record["t_far"][d],
                                     [(condition, timing.t_r)]):
                    held.setdefault((name, condition, d), []).append(side)
                    # the new side's bracket is the clock-high sweep's, and
                    # the old side's reaches the hand-off sweep's deepest return
                    low, high = _window_bracket(record["sweep"] if side == "new" else edge_sweep,
                                                d, side)
                    jobs[(name, d, condition, side)] = meta.window_job(
                        benches[name], d, edges[(name, d, label)], record["t_far"][d],
                        [timing.t_r], low, high, record["tau_ic"], timing.clock_high,
                        condition if side == "new" else f"{condition}_old", side,
                        record["tau_slave"])

    outcomes = wave("edge window", jobs, lambda key: [key[2]]) if jobs else {}
    for (name, d, condition, side), job in jobs.items():
        if name not in records or job.name not in outcomes \
                or condition in lost_conditions.get(name, {}):
            continue
        timing = timings[name][condition]
        try:
            [value] = meta.window_values(outcomes[job.name], side)
        except engine.JobError as error:
            lose(name, [condition], str(error))
            continue
        add_window(name, condition, d, side, value, timing.clock_high)
        records[name]["window"][condition][f"balance_{d}"] = \
            edges[(name, d, edge_of[name][condition])]

    # a failed condition keeps its timing and its first error, and no window
    for name, record in records.items():
        for label, error in lost_conditions.get(name, {}).items():
            timing = timings[name][label]
            record["window"][label] = {"t_r": timing.t_r, "clock_high": timing.clock_high,
                                       "error": error}
        _write_json(meta_dir(setup, corner, options) / f"{name}.meta.json", record)
    return records, failed, lost_conditions


def _reads_liberty(cell):
    return cell.kind != "bare"


def _liberty_identity(setup, corner, cell):
    """Inputs of the Liberty group whose figures stage 5 reads, None where unknown."""
    if not _reads_liberty(cell):
        return None
    return (read_liberty_inputs(setup, corner) or {}).get(cell.name)


def _step_kept(setup, corner):
    """A corner of the breakpoint step needs its committed comparison to keep it."""
    if corner.name in setup.breakpoint_corners:
        from . import stepcheck
        try:
            stepcheck.require_kept(setup, corner)
        except stepcheck.StepCheckError as error:
            raise StageError(str(error)) from None


def _jobs(bench):
    """The module whose jobs measure the cell: the bare latch's fixture, or meta."""
    if bench.cell.kind == "bare":
        from . import bare
        return bare
    return meta


def _balance_job(bench, direction, record):
    if bench.cell.kind == "bare":
        return _jobs(bench).balance_job(bench, direction, record["tau_ic"],
                                        record["t_far"][direction])
    return meta.balance_job(bench, direction, record["setup"][direction], record["tau_ic"],
                            record["t_far"][direction])


def _window_job(bench, direction, balance, t_far, times, low, high, tau, side):
    if bench.cell.kind == "bare":
        if side != "new":
            raise engine.JobError(f"{bench.cell.name}: the fixture's window runs on the new "
                                  f"side only, the {direction} direction's returns are on the old")
        return _jobs(bench).window_job(bench, direction, balance, t_far, times, low, high, tau)
    return meta.window_job(bench, direction, balance, t_far, times, low, high, tau,
                           label=None if side == "new" else "old", side=side)


def _late_sides(sweep):
    """The side of each direction whose late events the fit follows."""
    try:
        return {d: sides.side for d, sides in fit.fitted_sides(sweep).items()}
    except fit.FitError as error:
        raise engine.JobError(str(error)) from None


def _held(sweep, direction, fitted, t_far, times):
    """(side, conditions) of each side of a direction that holds a late event past
    t_far + t_r for one of times, given as (condition, t_r), in that order."""
    try:
        sides = mtbf.read_sides(sweep)[direction]
        by_side = {}
        for condition, t_r in times:
            for side in mtbf.holding_sides(sides, t_far + t_r, fitted):
                by_side.setdefault(side, []).append(condition)
    except mtbf.MtbfError as error:
        raise engine.JobError(str(error)) from None
    return [(side, by_side[side]) for side in ("new", "old") if side in by_side]


def _window_bracket(sweep, direction, side="new"):
    """Deepest and largest offsets of a direction's fitted side.

    On the new side both are captured points, and on the old side the deepest
    is the deepest return and the largest the sweep's top.
    """
    if side == "new":
        captured = [point["delta"] for point in sweep[direction] if point["status"] == "new"]
        return min(captured), max(captured)
    points = sweep[f"{direction}_old"]
    returns = [point["delta"] for point in points
               if point["status"] == "old" and point["delay"] > 0]
    return min(returns), max(point["delta"] for point in points)


# ------------------------------------------------------------------------------
# Stage 6: fit
# ------------------------------------------------------------------------------

def meta_table_path(setup, corner, options=NOMINAL):
    path = metatable.table_path(build_dir(setup), corner.name)
    return path if options == NOMINAL else path.with_name(f"{corner.name}.{options}.tsv")


def stage_fit(setup, corner, cells, options=NOMINAL):
    """tau and T0 of every cell into the metastability table.

    A cell whose records do not read or whose fit fails has no row and no fit
    record. Returns the table's path and the first error of each failed cell.
    """
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    folder = meta_dir(setup, corner, options)
    left = left_out_meta(setup, corner)
    rows, runs, failed, failed_parts = [], [], {}, {}
    for cell in cells:
        (folder / f"{cell.name}.fit.json").unlink(missing_ok=True)
        path = folder / f"{cell.name}.meta.json"
        try:
            resolution, master, slave = _resolution(setup, corner, cell, options)
            record = _read_json(path, f"metastability results of {cell.name}")
            if not isinstance(record, dict):
                raise StageError(f"{path}: metastability results of {cell.name} are not a table")
            try:
                sweep = fit.fit_sweep(record["sweep"], record["t_far"], f"{path} sweep")
                balance = {d: record["balance"][d]["balance"] for d in fit.DIRECTIONS}
                setup_time = max(record["setup"].values()) if record["setup"] else None
            except KeyError as error:
                raise StageError(f"{path}: no {error.args[0]}") from None
            handoff, edge = _handoff_fit(record, slave, path)
            if isinstance(handoff, mtbf.FailedHandoff):
                failed_parts[cell.name] = handoff.error
            row = metatable.make_row(cell.name, master.tau, slave.tau if slave else None, sweep,
                                     balance, conditions, setup_time, record["sweep"], str(path),
                                     left.get(cell.name, ()), handoff)
        except (StageError, fit.FitError, mtbf.MtbfError, metatable.TableError) as error:
            failed[cell.name] = str(error)
            continue

        rows.append(row)
        run = record.get("run")
        if run and run not in runs:
            runs.append(run)
        identity = {"resolution": resolution.get("inputs"), "meta": record.get("inputs"),
                    "liberty": record.get("liberty_inputs")}
        _write_json(folder / f"{cell.name}.fit.json",
                    {"cell": cell.name, "run": run, "options": options, "inputs": identity,
                     "resolution_master": master.record(),
                     "resolution_slave": slave.record() if slave else None,
                     "sweep": sweep.record(), "edge": edge})

    # the rows of the cells that this run does not name stay, where their fit
    # records stand
    path = meta_table_path(setup, corner, options)
    named = {cell.name for cell in cells}
    if path.is_file():
        try:
            earlier = metatable.read(path, conditions)
        except metatable.TableError as error:
            print(f"fit        {corner.name}: the rows of the cells not named are not kept, "
                  f"because the table does not read: {error}")
        else:
            kept = [row for name, row in earlier.rows.items()
                    if name not in named and (folder / f"{name}.fit.json").is_file()]
            rows += kept
            for run in (earlier.run or "").split(","):
                if kept and run and run not in runs:
                    runs.append(run)
            order = list(setup.cells)
            rows.sort(key=lambda row: order.index(row.cell) if row.cell in order else len(order))

    # A table of an earlier run would still give rows to the failed cells, so
    # it is removed when no cell is left to write.
    if not rows and failed:
        path.unlink(missing_ok=True)
        raise StageError("\n".join([f"no cell of {corner.name} to write in the metastability "
                                     f"table; the fits of {', '.join(failed)} failed"]
                                    + [f"cell {name}: {error.splitlines()[0]}"
                                       for name, error in failed.items()]))

    # a table built from several stage 5 runs names each of them
    metatable.write(path, ",".join(runs) or None, corner.name, rows, conditions)
    for name, error in failed_parts.items():
        print(f"fit        {corner.name}: cell {name} has no hand-off to the slave, so its "
              f"figures past the falling edge are left out: {error.splitlines()[0]}")
    return path, failed


def _handoff_fit(record, slave, path):
    """The hand-off of a cell with a slave loop from its falling-edge sweep, with its
    fit record; None and None for a cell with one loop."""
    if slave is None:
        if "edge" in record:
            raise StageError(f"{path}: a cell with one loop has a falling-edge sweep")
        return None, None
    edge = record.get("edge")
    if isinstance(edge, dict) and list(edge) == ["not_run"] and isinstance(edge["not_run"], str):
        return mtbf.FailedHandoff(edge["not_run"]), {"error": edge["not_run"]}
    if not isinstance(edge, dict) or not all(key in edge for key in ("clock_high", "sweep")):
        raise StageError(f"{path}: no falling-edge sweep of the hand-off to the slave")
    where = f"{path} falling-edge sweep"
    # a falling-edge fit that fails costs the figures past the edge, not the cell
    try:
        lines = fit.fit_edge(edge["sweep"], record["t_far"], edge["clock_high"], slave.tau,
                             where)
    except fit.FitError as error:
        return mtbf.FailedHandoff(str(error)), {"error": str(error)}
    handoff = mtbf.make_handoff(lines, edge["clock_high"], slave.tau, edge["sweep"], where)
    return handoff, fit.edge_record(lines, edge["clock_high"], slave.tau)


def read_handoff(record, meta_record, fit_path):
    """The hand-off from the fit record of stage 6 and the sweep of stage 5: None for a
    cell with one loop, an mtbf.FailedHandoff where the falling-edge fit failed."""
    entry = record.get("edge")
    if entry is None:
        return None
    if isinstance(entry, dict) and list(entry) == ["error"]:
        if not isinstance(entry["error"], str) or not entry["error"].strip():
            raise StageError(f"{fit_path}: the falling-edge fit's error is {entry['error']!r}")
        return mtbf.FailedHandoff(entry["error"])
    lines, clock_high, tau_slave = fit.edge_from_record(entry, f"{fit_path} edge")
    sweep = (meta_record.get("edge") or {}).get("sweep")
    return mtbf.make_handoff(lines, clock_high, tau_slave, sweep, f"{fit_path} edge")


# ------------------------------------------------------------------------------
# Stage 7: metastability checks
# ------------------------------------------------------------------------------

def meta_report_path(setup, corner, options=NOMINAL):
    name = "metacheck.tsv" if options == NOMINAL else f"metacheck.{options}.tsv"
    return build_dir(setup) / "reports" / corner.name / name


def stage_meta_check(setup, corner, cells, options=NOMINAL, checks=metacheck.CHECKS):
    """Tau agreement, playback, region, MTBF, window and floor checks of the written results."""
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    table = metatable.read(meta_table_path(setup, corner, options), conditions)
    folder = meta_dir(setup, corner, options)
    left = left_out_meta(setup, corner)
    rows = []
    for cell in cells:
        # a cell whose fit failed in stage 6 fails here too, and the others are still checked
        if cell.name not in table.rows:
            rows.append(metacheck.Row(cell.name, "fit", "table/row",
                                      f"no row in {meta_table_path(setup, corner, options)}",
                                      "a row", math.inf, 0.0, False))
            continue
        row = table.rows[cell.name]
        fit_path = folder / f"{cell.name}.fit.json"
        fit_record = _read_json(fit_path, f"fit of {cell.name}")
        sweep = fit.from_record(fit_record.get("sweep"), str(fit_path))
        if not math.isclose(sweep.tau, row.tau_fit, rel_tol=1e-9):
            raise StageError(f"{fit_path}: tau differs from the metastability table's")
        meta_path = folder / f"{cell.name}.meta.json"
        record = _read_json(meta_path, f"metastability results of {cell.name}")
        handoff = read_handoff(fit_record, record, fit_path)
        if (handoff is None) != (not cell.slave_pair):
            raise StageError(f"{fit_path}: the hand-off to the slave is there exactly when the "
                             f"cell has a slave loop, and {cell.name} breaks that")
        checked = metacheck.run_checks(cell.name, row.tau_ic, sweep, direct=record.get("window"),
                                       conditions=mtbf.applicable(conditions, bool(cell.slave_pair)),
                                       where=str(meta_path), checks=checks,
                                       sweep=record.get("sweep"), handoff=handoff)
        rows += _listed(checked, left.get(cell.name, set()), row, conditions)
    metacheck.write_report(meta_report_path(setup, corner, options), rows)
    return rows


def _listed(rows, listed, table_row, conditions=()):
    """Rows of conditions whose figures are left out and listed, still judged.

    Every failing row of a listed condition is marked listed, whichever check
    it is. A listed condition whose rows all meet their limits fails, so that
    it comes off the pending list, and a model-only condition has no rows of
    its own. Its figures must be left out of the table. A listed hand-off
    marks its own failing rows and those of every condition past the falling
    edge, whose figures rest on it, and only its own rows must miss.
    """
    covered = set()
    if mtbf.HANDOFF in listed:
        covered = {c.name for c in conditions if c.needs_slave}
    for name in (set(listed) | covered) - {mtbf.HANDOFF}:
        if table_row.mtbf.get(name) is not None:
            raise StageError(f"{table_row.cell}: {name} is on the pending list but its MTBF "
                             "stands in the metastability table")
    marked, judged = [], {}
    for row in rows:
        name = mtbf.HANDOFF if row.check == "handoff" else row.figure.rpartition("/")[2]
        if name not in listed and name not in covered:
            marked.append(row)
            continue
        if name in listed:
            judged.setdefault(name, []).append(row)
        if row.passed:
            marked.append(row)
        else:
            marked.append(dataclasses.replace(row, bounded=False, listed=True))
    for name, judged_rows in judged.items():
        if all(row.passed for row in judged_rows):
            figures = ", ".join(f"{row.check} {row.value}" for row in judged_rows)
            raise StageError(f"{judged_rows[0].cell}: {name} meets every limit ({figures}), so "
                             "its row must come off the pending list")
    return marked


# ------------------------------------------------------------------------------
# Stage 8: figures of the drift stage
# ------------------------------------------------------------------------------

def _record(path, what):
    """A stage's record, or None where the stage has not written it."""
    if not Path(path).is_file():
        return None
    record = _read_json(path, what)
    if not isinstance(record, dict):
        raise StageError(f"{path}: {what} is not a table")
    return record


def _fit_failure(record, path, cell, current, nominal):
    """Why a fit record's figures are not those of the inputs now, or None."""
    recorded = record.get("inputs")
    if recorded is None:
        return f"no identity: the fit record {path} carries no identity of its inputs"
    if not isinstance(recorded, dict):
        return f"garbled identity: the fit record {path}, its inputs are not a table"
    parts = [("resolution", current, "stage 4"), ("meta", current, "stage 5")]
    if _reads_liberty(cell):
        parts.append(("liberty", nominal, "Liberty"))
    for name, identity, label in parts:
        failure = inputs.failure(recorded.get(name), identity,
                                 f"the {label} part of the fit record {path}")
        if failure:
            return failure
    return None


def _liberty_failure(setup, corner, cell, nominal):
    path = liberty_inputs_path(setup, corner)
    library = liberty_path(setup, corner)
    if not library.is_file():
        return f"missing: no Liberty file {library}"
    where = f"the Liberty group of {cell.name} in {library}"
    record = _record(path, "inputs of the Liberty file")
    if record is None:
        return f"no identity: {where} carries no identity of its inputs ({path} is missing)"
    cells = read_liberty_inputs(setup, corner)
    if cells is None:
        return f"stale: {library} changed after {path} recorded its inputs"
    failure = inputs.failure(cells.get(cell.name), nominal, where)
    if failure is None and not isinstance(read_liberty_inputs(setup, corner, "runs")
                                          .get(cell.name), str):
        failure = f"no run: {path} names no arcs run of {where}"
    return failure


def drift_figures(setup, corner, cells, options, names):
    """Figures of the drift stage, each read from the record of the stage that made it.

    names are the compared figures, and the sources of the others are not
    read. tau_ic comes from the stage 4 record, tau_fit, T0 and the MTBF
    from the metastability table and the Liberty figures from the Liberty
    file. A compared figure whose record is missing, carries no identity of
    its inputs or was made from inputs other than those of now has no value,
    and its row names the reason. Returns the run of the table, or of the
    stage 4 records where the table is not read, and the rows.
    """
    names = drift.pick(names)
    sources = {drift.SOURCES[name] for name in names}
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    folder = meta_dir(setup, corner, options)
    table_path = meta_table_path(setup, corner, options)
    table = library = None
    runs, rows = [], []
    for cell in cells:
        key = drift.Key(cell.name, corner.name, options)
        current = inputs.identity(make_bench(setup, corner, cell, options))
        nominal = current if options == NOMINAL else inputs.identity(
            make_bench(setup, corner, cell, NOMINAL))
        values = dict.fromkeys(drift.NAMES)
        failed, log10_mtbf, not_applicable = {}, {}, frozenset()
        liberty_run = meta_run = None

        # stage 4
        tau_ic = resolution_failure = None
        if sources & {"resolution", "table"}:
            path = folder / f"{cell.name}.resolution.json"
            record = _record(path, f"resolution results of {cell.name}")
            if record is None:
                resolution_failure = f"missing: no stage 4 record {path}"
            else:
                resolution_failure = inputs.failure(record.get("inputs"), current,
                                                    f"the stage 4 record {path}")
            if resolution_failure is None:
                master = record.get("master")
                tau_ic = fit.fit_resolution(master.get("steps") if isinstance(master, dict)
                                            else None, f"{path} master").tau
                meta_run = record.get("run")
                if meta_run not in runs:
                    runs.append(meta_run)
        if "resolution" in sources:
            values["tau_ic"] = tau_ic
            if resolution_failure:
                failed["tau_ic"] = resolution_failure

        # stage 6 and the metastability table
        if "table" in sources:
            fit_path = folder / f"{cell.name}.fit.json"
            record = _record(fit_path, f"fit of {cell.name}")
            if table is None and table_path.is_file():
                table = metatable.read(table_path, conditions)
                if table.corner != corner.name:
                    raise StageError(f"{table_path}: table of corner {table.corner}, not "
                                     f"{corner.name}")
            row = table.rows.get(cell.name) if table else None
            if record is None:
                failure = f"missing: no stage 6 fit record {fit_path}"
            elif table is None:
                failure = f"missing: no metastability table {table_path}"
            elif row is None:
                failure = f"missing: no row for {cell.name} in {table_path}"
            else:
                failure = _fit_failure(record, fit_path, cell, current, nominal)
            if failure is None and resolution_failure:
                failure = f"{resolution_failure}, so the table's tau_ic cannot be checked"
            if failure is None and not math.isclose(row.tau_ic, tau_ic,
                                                    rel_tol=metatable.TAU_MATCH):
                failure = (f"mismatch: tau_ic of {table_path}, {row.tau_ic / drift.PS:.10g} ps, "
                           f"differs from that of the stage 4 record, "
                           f"{tau_ic / drift.PS:.10g} ps")
            if failure is None:
                sweep = fit.from_record(record.get("sweep"), str(fit_path))
                if not math.isclose(sweep.tau, row.tau_fit, rel_tol=metatable.TAU_MATCH):
                    failure = (f"mismatch: tau_fit of {table_path}, {row.tau_fit / drift.PS:.10g} "
                               f"ps, differs from that of {fit_path}, "
                               f"{sweep.tau / drift.PS:.10g} ps")
            for name in drift.TABLE_NAMES:
                if name not in names:
                    continue
                if failure:
                    failed[name] = failure
                else:
                    values[name] = getattr(row, name)
            if failure is None:
                log10_mtbf = drift.log10_mtbf(row)
                not_applicable = row.not_applicable
                meta_run = record.get("run")

        # Liberty file
        if "liberty" in sources and cell.liberty is not None:
            failure = _liberty_failure(setup, corner, cell, nominal)
            if failure is None:
                if library is None:
                    library = drift.read_liberty(liberty_path(setup, corner))
                if cell.name not in library["cells"]:
                    failure = f"missing: no cell {cell.name} in {liberty_path(setup, corner)}"
            for name in drift.LIBERTY_NAMES:
                if name in names and failure:
                    failed[name] = failure
            if failure is None:
                found = drift.liberty_values(library, liberty_path(setup, corner), cell)
                values.update({name: found[name] for name in drift.LIBERTY_NAMES
                               if name in names})
                liberty_run = read_liberty_inputs(setup, corner, "runs").get(cell.name)

        # compared values
        for name in names:
            value = values[name]
            if name in failed or (value is None and cell.liberty is None
                                  and name in drift.LIBERTY_NAMES):
                continue
            if value is None or not math.isfinite(value):
                raise drift.DriftError(f"{key}: {name} is {value}")
        rows.append(drift.Figures(key, log10_mtbf=log10_mtbf, not_applicable=not_applicable,
                                  failed=failed, liberty_run=liberty_run, meta_run=meta_run,
                                  **values))
    run = table.run if table else ",".join(str(run) for run in runs) or None
    return run, rows
