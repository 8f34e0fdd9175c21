# ==============================================================================
# flow.py : the stages of one run
# ==============================================================================

import json
import math
import os
import re
import time
from datetime import datetime, timezone
from pathlib import Path

from . import (__version__, arcs, config, engine, fit, liberty, meta, metacheck, metatable,
               models, mtbf, tables)

BUILD = "build"


class StageError(Exception):
    pass


def build_dir(setup):
    return Path(os.environ.get("FLOPSETTLE_BUILD", setup.root / BUILD))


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

        _write_json(arcs_path(setup, corner, cell), record)
        for job, _ in plan.values():
            outcome = outcomes[job.name]
            summary["jobs"].append({"job": job.name, "points": len(outcome.points),
                                    "transients": outcome.transients, "wall_s": outcome.wall_s,
                                    "analysis_s": outcome.analysis_s})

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


# ------------------------------------------------------------------------------
# Stage 4: resolution
# ------------------------------------------------------------------------------

# the sweep's clock and data transition and its load in Liberty units
SWEEP_TRANSITION_NS = arcs.SWEEP_TRANSITION / arcs.NS
SWEEP_LOAD_PF = arcs.CONSTRAINT_LOAD / arcs.PF


def meta_dir(setup, corner):
    return build_dir(setup) / "meta" / corner.name


def stage_resolution(setup, corner, cells, workers=None, run=None):
    """The saddle and resolution times of every loop, by the .ic method."""
    run = run or run_id()
    plans = []
    for cell in cells:
        bench = make_bench(setup, corner, cell)
        loops = ["master"] + (["slave"] if cell.slave_pair else [])
        plans += [(cell, loop, meta.resolution_job(bench, loop)) for loop in loops]
    outcomes = engine.run_jobs([job for _, _, job in plans], workers)

    records = {}
    for cell, loop, job in plans:
        record = records.setdefault(cell.name, {"cell": cell.name, "corner": corner.name,
                                                "run": run, "vdd": corner.vdd})
        record[loop] = meta.resolution_values(outcomes[job.name], corner.vdd)
    for cell in cells:
        _write_json(meta_dir(setup, corner) / f"{cell.name}.resolution.json", records[cell.name])
    return records


def _resolution(setup, corner, cell):
    path = meta_dir(setup, corner) / f"{cell.name}.resolution.json"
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

    try:
        t_far = {
            "rise": tables.entry(table(cell.output, cell.clock, "rising_edge", "cell_rise"),
                                 SWEEP_TRANSITION_NS, SWEEP_LOAD_PF) * arcs.NS,
            "fall": tables.entry(table(cell.output, cell.clock, "rising_edge", "cell_fall"),
                                 SWEEP_TRANSITION_NS, SWEEP_LOAD_PF) * arcs.NS}
        setup_time = {
            edge: tables.bilinear(table(cell.data, cell.clock, "setup_rising", f"{edge}_constraint"),
                                  SWEEP_TRANSITION_NS, SWEEP_TRANSITION_NS) * arcs.NS
            for edge in ("rise", "fall")}
    except tables.TableError as error:
        raise StageError(f"{path}: {cell.name}: {error}") from None
    return t_far, setup_time


def stage_meta(setup, corner, cells, workers=None, run=None):
    """Balance, sweep and direct window of every cell, each wave in parallel."""
    run = run or run_id()
    conditions = [c for c in mtbf.load_conditions(setup.root / "conditions.toml") if c.direct]
    records, benches = {}, {}
    for cell in cells:
        _, master, _ = _resolution(setup, corner, cell)
        t_far, setup_time = _liberty_figures(setup, corner, cell)
        benches[cell.name] = make_bench(setup, corner, cell)
        records[cell.name] = {"cell": cell.name, "corner": corner.name, "run": run,
                              "tau_ic": master.tau, "t_far": t_far, "setup": setup_time}

    # balance of each direction
    jobs = {(cell.name, d): meta.balance_job(benches[cell.name], d, records[cell.name]["setup"][d],
                                             records[cell.name]["tau_ic"],
                                             records[cell.name]["t_far"][d])
            for cell in cells for d in fit.DIRECTIONS}
    outcomes = engine.run_jobs(list(jobs.values()), workers)
    for (name, direction), job in jobs.items():
        result = meta.balance_values(outcomes[job.name], records[name]["tau_ic"])
        result["bracket"] = list(result["bracket"])
        records[name].setdefault("balance", {})[direction] = result

    # sweep of each direction
    jobs = {}
    for cell in cells:
        record, bench = records[cell.name], benches[cell.name]
        floor = max(record["balance"][d]["floor"] for d in fit.DIRECTIONS)
        deltas = meta.sweep_deltas(record["tau_ic"], floor)
        for d in fit.DIRECTIONS:
            jobs[(cell.name, d)] = meta.sweep_job(bench, d, record["balance"][d]["balance"], deltas,
                                                  record["tau_ic"], record["t_far"][d])
    outcomes = engine.run_jobs(list(jobs.values()), workers)

    # the floor is the larger of the balance searches' and the sweeps' own
    for cell in cells:
        record = records[cell.name]
        found = {d: meta.sweep_floor(outcomes[jobs[(cell.name, d)].name], record["tau_ic"])
                 for d in fit.DIRECTIONS}
        record["sweep_floor_found"] = found
        floor = max([record["balance"][d]["floor"] for d in fit.DIRECTIONS] +
                    [value for value in found.values() if value is not None])
        record["sweep_floor"] = floor
        record["sweep"] = meta.sweep_values(*(outcomes[jobs[(cell.name, d)].name]
                                              for d in fit.DIRECTIONS),
                                            cut=meta.SWEEP_FLOOR * floor)

    # direct window of each direction, inside the sweep's range
    jobs = {}
    for cell in cells:
        record, bench = records[cell.name], benches[cell.name]
        tau = record["tau_ic"]
        times = [mtbf.direct_resolution_time(condition, tau) for condition in conditions]
        low = min(point["delta"] for point in record["sweep"]["rise"])
        high = max(point["delta"] for point in record["sweep"]["rise"])
        for d in fit.DIRECTIONS:
            jobs[(cell.name, d)] = meta.window_job(bench, d, record["balance"][d]["balance"],
                                                   record["t_far"][d], times, low, high, tau)
    outcomes = engine.run_jobs(list(jobs.values()), workers)
    for cell in cells:
        record, direct = records[cell.name], {}
        for d in fit.DIRECTIONS:
            found = meta.window_values(outcomes[jobs[(cell.name, d)].name])
            for condition, value in zip(conditions, found):
                entry = direct.setdefault(condition.name, {"t_r": value["t_r"]})
                entry[d] = value["delta"]
        record["window"] = direct
        _write_json(meta_dir(setup, corner) / f"{cell.name}.meta.json", record)
    return records


# ------------------------------------------------------------------------------
# Stage 6: fit
# ------------------------------------------------------------------------------

def meta_table_path(setup, corner):
    return metatable.table_path(build_dir(setup), corner.name)


def stage_fit(setup, corner, cells):
    """tau, T0 and MTBF of every cell into the metastability table."""
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    rows, run = [], None
    for cell in cells:
        _, master, slave = _resolution(setup, corner, cell)
        path = meta_dir(setup, corner) / f"{cell.name}.meta.json"
        record = _read_json(path, f"metastability results of {cell.name}")
        run = record.get("run", run)
        try:
            sweep = fit.fit_sweep(record["sweep"], record["t_far"], f"{path} sweep")
            balance = {d: record["balance"][d]["balance"] for d in fit.DIRECTIONS}
            floor = record["sweep_floor"]
            setup_time = max(record["setup"].values())
        except KeyError as error:
            raise StageError(f"{path}: no {error.args[0]}") from None
        rows.append(metatable.make_row(cell.name, master.tau, slave.tau if slave else math.nan,
                                       sweep, balance, floor, conditions, setup_time))
        _write_json(meta_dir(setup, corner) / f"{cell.name}.fit.json",
                    {"cell": cell.name, "run": run, "resolution_master": master.record(),
                     "resolution_slave": slave.record() if slave else None,
                     "sweep": sweep.record()})
    path = meta_table_path(setup, corner)
    metatable.write(path, run, corner.name, rows, conditions)
    return path


# ------------------------------------------------------------------------------
# Stage 7: metastability checks
# ------------------------------------------------------------------------------

def meta_report_path(setup, corner):
    return build_dir(setup) / "reports" / corner.name / "metacheck.tsv"


def stage_meta_check(setup, corner, cells):
    """Tau agreement, playback, MTBF and window checks from the written results."""
    conditions = mtbf.load_conditions(setup.root / "conditions.toml")
    table = metatable.read(meta_table_path(setup, corner), conditions)
    rows = []
    for cell in cells:
        if cell.name not in table.rows:
            raise StageError(f"{meta_table_path(setup, corner)}: no row for {cell.name}")
        row = table.rows[cell.name]
        fit_path = meta_dir(setup, corner) / f"{cell.name}.fit.json"
        sweep = fit.from_record(_read_json(fit_path, f"fit of {cell.name}").get("sweep"),
                                str(fit_path))
        if not math.isclose(sweep.tau, row.tau_fit, rel_tol=1e-9):
            raise StageError(f"{fit_path}: tau differs from the metastability table's")
        meta_path = meta_dir(setup, corner) / f"{cell.name}.meta.json"
        direct = _read_json(meta_path, f"metastability results of {cell.name}").get("window")
        rows += metacheck.run_checks(cell.name, row.tau_ic, sweep, direct, conditions,
                                     str(meta_path))
    metacheck.write_report(meta_report_path(setup, corner), rows)
    return rows
