# ==============================================================================
# crosscheck.py : second simulation of setup, hold and pin capacitance
# ==============================================================================

import dataclasses
import math
from dataclasses import dataclass
from types import SimpleNamespace

from . import arcs, config, engine, flow, liberty, sync
from .arcs import NS, PF
from .engine import Job, compose, parse_columns, render, spice_number


class CrossCheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# table entry under check, clock (index_1) and data (index_2) transitions in ns
CHECK_CLOCK = 0.01
CHECK_DATA  = 0.01

# clock-to-Q growth at the table offset, percent, and the band around it
DEGRADE_PCT  = round((arcs.DEGRADE - 1) * 100, 6)
DEGRADE_BAND = 1.5

# pin capacitance against the Liberty value, relative
CAP_BAND = 0.20

CONSTRAINTS = (("setup", "rise"), ("setup", "fall"), ("hold", "rise"), ("hold", "fall"))
EDGES       = ("rise", "fall")


def constraint_figure(kind, edge):
    return f"{kind}_rising/{edge}_constraint"


def capacitance_figure(pin, edge):
    return f"capacitance/{pin}/{edge}"


def is_capacitance(figure):
    return figure.startswith("capacitance/")


def bounds(figure, table):
    """Lowest and highest passing second-simulation value of a figure."""
    if is_capacitance(figure):
        return (1 - CAP_BAND) * table, (1 + CAP_BAND) * table
    return DEGRADE_PCT - DEGRADE_BAND, DEGRADE_PCT + DEGRADE_BAND


def judge(figure, table, second, captured=True):
    """Pass or fail of one figure from its numbers alone."""
    low, high = bounds(figure, table)
    return bool(captured) and math.isfinite(second) and low <= second <= high


def margin(figure, table, second):
    """Distance to the nearer limit in percentage points, negative outside."""
    if not math.isfinite(second):
        return math.nan
    low, high = bounds(figure, table)
    scale = abs(table) / 100 if is_capacitance(figure) else 1.0
    return min(second - low, high - second) / scale


def limit_text(figure, table):
    low, high = bounds(figure, table)
    if is_capacitance(figure):
        return f"{low:.6g} to {high:.6g} pF"
    return f"{low:g} to {high:g} %"


@dataclass(frozen=True)
class Row:
    cell: str
    figure: str
    table: float        # Liberty value, ns or pF
    second: float       # degradation in percent, or pF; nan when nothing was captured
    limit: str
    passed: bool

    @property
    def margin(self):
        return margin(self.figure, self.table, self.second)


def make_row(cell, figure, table, second, captured=True):
    second = second if captured else math.nan
    return Row(cell, figure, table, second, limit_text(figure, table),
               judge(figure, table, second, captured))


# ------------------------------------------------------------------------------
# Liberty figures
# ------------------------------------------------------------------------------

def _entry(table, path, where):
    rows = [i for i, value in enumerate(table.index_1)
            if math.isclose(value, CHECK_CLOCK, rel_tol=1e-6)]
    columns = [j for j, value in enumerate(table.index_2 or [])
               if math.isclose(value, CHECK_DATA, rel_tol=1e-6)]
    if not rows or not columns:
        raise CrossCheckError(f"{path}: {where} has no entry at clock {CHECK_CLOCK:g} ns "
                              f"and data {CHECK_DATA:g} ns")
    value = table.values[rows[0]][columns[0]]
    if not math.isfinite(value):
        raise CrossCheckError(f"{path}: {where} holds {value} at the checked entry")
    return value


def library_windows(path, cells):
    """The windows of each cell's sessions, from its clock-to-Q tables in the file
    as the arcs stage's probe points gave them: delay plus transition at the
    largest clock transition and the least and greatest load."""
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise CrossCheckError(str(error)) from None
    windows = {}
    for cell in cells:
        entry = library["cells"].get(cell.name)
        if entry is None:
            raise CrossCheckError(f"{path}: no cell {cell.name}")
        # a latch probes its data arc as well, and the larger window stands
        arcs_of = [(cell.clock, "rising_edge")]
        if cell.kind == "latch":
            arcs_of.append((cell.data, "combinational"))
        figures, loads = [], None
        for (related, timing), edge in [(arc, edge) for arc in arcs_of for edge in EDGES]:
            tables = []
            for name in (f"cell_{edge}", f"{edge}_transition"):
                table = entry["tables"].get((cell.output, related, timing, name))
                if table is None:
                    raise CrossCheckError(f"{path}: cell {cell.name} pin {cell.output} "
                                          f"{related} {name} table not found")
                if loads is not None and list(table.index_2) != loads:
                    raise CrossCheckError(f"{path}: cell {cell.name} {name} has other loads "
                                          "than its other delay tables")
                loads = list(table.index_2)
                tables.append(table)
            delay, slew = tables
            for j in (0, len(loads) - 1):
                figures.append((edge, loads[j] * PF, delay.values[-1][j] * NS,
                                slew.values[-1][j] * NS))
        try:
            windows[cell.name] = arcs.probe_windows(SimpleNamespace(load=loads), figures,
                                                    f"{path}: cell {cell.name}")
        except engine.JobError as error:
            raise CrossCheckError(str(error)) from None
    return windows


def read_figures(path, cells):
    """Table value of every checked figure, by cell name and figure."""
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise CrossCheckError(str(error)) from None

    figures = {}
    for cell in cells:
        entry = library["cells"].get(cell.name)
        if entry is None:
            raise CrossCheckError(f"{path}: no cell {cell.name}")
        if cell.capture_edge != "rise":
            raise CrossCheckError(f"{path}: cell {cell.name} captures on {cell.capture_edge}, "
                                  "only rising-edge flip-flops are cross-checked")
        values = {}

        # constraint entries
        for kind, edge in CONSTRAINTS:
            key = (cell.data, cell.clock, f"{kind}_rising", f"{edge}_constraint")
            where = f"cell {cell.name} pin {cell.data} {key[2]} {key[3]}"
            table = entry["tables"].get(key)
            if table is None:
                raise CrossCheckError(f"{path}: {where} table not found")
            values[constraint_figure(kind, edge)] = _entry(table, path, where)

        # pin capacitances
        for pin in (cell.clock, cell.data):
            attributes = entry["pins"].get(pin)
            if attributes is None:
                raise CrossCheckError(f"{path}: cell {cell.name} has no pin {pin}")
            for edge in EDGES:
                value = attributes.get(f"{edge}_capacitance")
                if value is None or not math.isfinite(value) or value <= 0:
                    raise CrossCheckError(f"{path}: cell {cell.name} pin {pin} has no usable "
                                          f"{edge}_capacitance ({value})")
                values[capacitance_figure(pin, edge)] = value
        figures[cell.name] = values
    return figures


# ------------------------------------------------------------------------------
# Setup and hold
# ------------------------------------------------------------------------------

# gap between the data and clock ramps of the far point
FAR_GAP = 1.5e-9


@dataclass(frozen=True)
class StoreCycle:
    testbench: str
    control: str
    pulses: dict        # store pulse edges, s
    stop: float         # end of the store cycle, s
    timed: str          # node whose clock-to-output delay is judged
    held: tuple         # columns that must keep the stored value
    stages: int


# The synchronizer's Q holds a known value only after a second store pulse, so
# it takes the two clock cycles of sync.PREFIX with D held, and the first
# stage's output is timed as in its Liberty tables.
CYCLES = {
    "ff":   StoreCycle("xcheck_constraint_tb.cir", "xcheck_constraint.cir",
                       {key: value for key, value in arcs.PREFIX.items() if key != "stop"},
                       arcs.PREFIX["stop"], "q", ("qstart",), 1),
    "sync": StoreCycle("xcheck_sync_constraint_tb.cir", "xcheck_sync_constraint.cir",
                       {key: value for key, value in sync.PREFIX.items()
                        if key.startswith(("t_first_", "t_second_"))},
                       sync.PREFIX["stop"], sync.FIRST_OUTPUT, ("qstart", "outstart", "outend"), 2),
}


def store_cycle(cell):
    if cell.kind not in CYCLES:
        raise CrossCheckError(f"cell {cell.name} is of kind {cell.kind}, which has no cross-check")
    return CYCLES[cell.kind]


def stored_at(cell):
    """Start of the first data ramp, where the stored values are sampled."""
    return store_cycle(cell).stop + arcs.PREFIX_LEAD


def constraint_layout(cell):
    """Far offset, first data edge and capture clock edge, 50 percent points."""
    clock_ramp = arcs.ramp(CHECK_CLOCK * NS)
    data_ramp = arcs.ramp(CHECK_DATA * NS)
    far = FAR_GAP + clock_ramp / 2 + data_ramp / 2
    lead = stored_at(cell) + data_ramp / 2
    return far, lead, lead + far


def constraint_job(bench, kind, edge, offsets, label="xcheck"):
    """One unbroken session: the far point, then every offset in turn."""

    # a hold edge is the trailing edge of D, so it leaves the captured value behind
    captured = 1 if (kind == "setup") == (edge == "rise") else 0
    data_old = 1 - captured
    cycle = store_cycle(bench.cell)
    if cycle.timed not in engine.circuit_nodes(bench.instance(), bench.subckts):
        raise CrossCheckError(f"cell {bench.cell.name}: {cycle.timed} is not a node of its netlist")
    clock_ramp = arcs.ramp(CHECK_CLOCK * NS)
    data_ramp = arcs.ramp(CHECK_DATA * NS)
    far, lead, clock = constraint_layout(bench.cell)
    window = bench.window("rise" if captured else "fall", arcs.CONSTRAINT_LOAD, arcs.settle_time)
    settle = clock_ramp / 2 + window

    offsets = [far] + list(offsets)
    tdata1, tdata2, tstop = [], [], []
    for offset in offsets:
        if not -far + data_ramp < offset <= far:
            raise CrossCheckError(f"{bench.cell.name} {kind} {edge}: offset {offset / NS:.6g} ns "
                                  "is outside the testbench")
        if kind == "setup":
            tdata1.append(clock - offset)
            tdata2.append(1.0)
            end = clock + settle
        else:
            tdata1.append(lead)
            tdata2.append(clock + offset)
            end = max(clock + settle, clock + offset + data_ramp / 2 + window)
        tstop.append(arcs.stop_time(end))

    store = {key: spice_number(value) for key, value in cycle.pulses.items()}
    testbench = render(cycle.testbench, bench.deck_values(
        data_old=f"{data_old * bench.vdd:g}", data_new=f"{captured * bench.vdd:g}",
        data_ramp=spice_number(data_ramp), clock_start=spice_number(clock - clock_ramp / 2),
        clock_end=spice_number(clock + clock_ramp / 2), load=spice_number(arcs.CONSTRAINT_LOAD),
        **store))

    vectors = "\n".join([compose("p_offset", offsets), compose("p_tdata1", tdata1),
                         compose("p_tdata2", tdata2), compose("p_tstop", tstop)])
    half = f"{0.5 * bench.vdd:g}"
    control = render(cycle.control, bench.deck_values(
        vectors=vectors, points=" ".join(map(str, range(len(offsets)))),
        t_stored=spice_number(stored_at(bench.cell)), timed=cycle.timed,
        new_test=f"qend {'gt' if captured else 'lt'} {half}", q_edge="rise" if captured else "fall"))

    columns = parse_columns(control, f"decks/{cycle.control}")
    missing = set(cycle.held) - {column.name for column in columns}
    if missing:
        raise CrossCheckError(f"decks/{cycle.control}: no {', '.join(sorted(missing))} column")
    name = f"{bench.cell.name}/{bench.corner.name}/{label}_{kind}_{edge}"
    return Job(name, bench.run / f"{label}_{kind}_{edge}", control,
               files={"point.cir": testbench, "cell.spice": bench.netlist},
               keys=[str(k) for k in range(len(offsets))], columns=columns)


# columns that must keep the stored value, and what a wrong one means
HELD = {"qstart":   "the store cycle left the timed output",
        "outstart": "the store cycle left Q",
        "outend":   "Q ended"}


def degradations(outcome, kind, edge, vdd):
    """Offset, clock-to-Q growth over the far point in percent, and capture of every offset."""
    job = outcome.job
    log = job.folder / "ngspice.log"
    captured = 1 if (kind == "setup") == (edge == "rise") else 0
    held = [column.name for column in job.columns if column.name in HELD]
    if "qstart" not in held:
        raise CrossCheckError(f"{job.name}: the job has no qstart column")
    if not outcome.points:
        raise CrossCheckError(f"{job.name}: no points ({log})")
    for point in outcome.points:
        for name in held:
            if name not in point.values:
                raise CrossCheckError(f"{job.name}: point {point.key} has no {name} ({log})")
            value = point.values[name]
            if (value > 0.5 * vdd) == bool(captured):
                raise CrossCheckError(f"{job.name}: point {point.key}: {HELD[name]} at "
                                      f"{value:.3g} V, the value under capture ({log})")

    far = outcome.points[0]
    if far.status != "new" or not far.values.get("tcq", math.nan) > 0:
        raise CrossCheckError(f"{job.name}: the far point did not capture ({far.status}) ({log})")
    reference = far.values["tcq"]

    results = []
    for point in outcome.points[1:]:
        if point.status != "new":
            results.append((point.values["offset"], math.nan, False))
            continue
        delay = point.values.get("tcq", math.nan)
        if not delay > 0:
            raise CrossCheckError(f"{job.name}: point {point.key}: clock-to-Q "
                                  f"{delay:.3g} s is not after the clock ({log})")
        results.append((point.values["offset"], 100 * (delay / reference - 1), True))
    return results


# ------------------------------------------------------------------------------
# Pin capacitance
# ------------------------------------------------------------------------------

PIN_CURRENT = 1e-6

# release of the pin to the current source
RELEASE       = 2.0e-9
CURRENT_RISE  = 10e-12
RELEASE_SPAN  = 1e-12

# D rise ahead of its fall run, after the store pulse
DATA_RAISE = 1.0e-9
DATA_RAMP  = arcs.PREFIX["t_clock_high"] - arcs.PREFIX["t_clock_start"]

# every further stage adds a store pulse and moves the release by as much
STORE_PERIOD = arcs.PINCAP_STORE_PERIOD

# largest capacitance a run can measure before its stop time
CAP_RANGE = 10e-15

RUNS = ("clock_rise", "clock_fall", "data_rise", "data_fall")


def _wave(points):
    if len(points) == 1:
        return spice_number(points[0][1])
    return "pwl(" + " ".join(f"{spice_number(t)} {spice_number(v)}" for t, v in points) + ")"


def release_time(cell):
    """Release of the pin, after one store pulse a stage."""
    return RELEASE + (store_cycle(cell).stages - 1) * STORE_PERIOD


def pincap_job(bench, label="xcheck"):
    """One session: each pin and edge charged by a constant current."""
    vdd = bench.vdd
    prefix = arcs.PREFIX
    stages = store_cycle(bench.cell).stages
    shift = (stages - 1) * STORE_PERIOD
    release = release_time(bench.cell)
    low = [(0, 0)]
    store = [(0, 0)]
    for stage in range(stages):
        start = stage * STORE_PERIOD
        store += [(prefix["t_clock_start"] + start, 0), (prefix["t_clock_high"] + start, vdd),
                  (prefix["t_clock_fall"] + start, vdd), (prefix["t_clock_low"] + start, 0)]
    clock_high = store[:-2]
    data_high = [(0, 0), (DATA_RAISE + shift, 0), (DATA_RAISE + shift + DATA_RAMP, vdd)]
    clock, data = bench.cell.clock.lower(), bench.cell.data.lower()

    # pin, edge, its drive before the release, the other pin and its wave
    plan = {
        "clock_rise": (clock, "rise", store,      data,  low),
        "clock_fall": (clock, "fall", clock_high, data,  low),
        "data_rise":  (data,  "rise", low,        clock, store),
        "data_fall":  (data,  "fall", data_high,  clock, store),
    }

    files = {"cell.spice": bench.netlist}
    for run, (pin, edge, drive, other, other_wave) in plan.items():
        if edge == "rise":
            current_from, current_to, progress = "0", pin, f"{pin} 0"
        else:
            current_from, current_to, progress = pin, "0", f"vpwr {pin}"
        files[f"{run}.cir"] = render("xcheck_pincap_tb.cir", bench.deck_values(
            pin=pin, other=other, other_wave=_wave(other_wave), drive_wave=_wave(drive),
            release=spice_number(release), release_end=spice_number(release + RELEASE_SPAN),
            current_start=spice_number(release - CURRENT_RISE), current=spice_number(PIN_CURRENT),
            current_from=current_from, current_to=current_to, progress=progress,
            load=spice_number(arcs.CONSTRAINT_LOAD)))

    stop = arcs.stop_time(release + CAP_RANGE * vdd / PIN_CURRENT)
    control = render("xcheck_pincap.cir", bench.deck_values(
        runs=" ".join(RUNS), release=spice_number(release), stop=spice_number(stop)))
    name = f"{bench.cell.name}/{bench.corner.name}/{label}_pincap"
    return Job(name, bench.run / f"{label}_pincap", control, files=files, keys=list(RUNS),
               columns=parse_columns(control, "decks/xcheck_pincap.cir"))


def capacitances(outcome, cell, vdd):
    """Capacitance in farads by (Liberty pin, edge)."""
    job = outcome.job
    log = job.folder / "ngspice.log"
    pins = {"clock": cell.clock, "data": cell.data}
    release = release_time(cell)
    values = {}
    for point in outcome.points:
        low, high, end = point.values["tlow"], point.values["thigh"], point.values["vend"]
        if end < vdd:
            raise CrossCheckError(f"{job.name}: run {point.key} stopped {end:.3g} V short of the "
                                  f"rail, the pin load is above {CAP_RANGE / PF:g} pF ({log})")
        if not release < low < high:
            raise CrossCheckError(f"{job.name}: run {point.key} crossed out of order ({log})")
        which, edge = point.key.split("_")
        values[(pins[which], edge)] = PIN_CURRENT * (high - low) / (0.6 * vdd)
    return values


# ------------------------------------------------------------------------------
# Sessions and report
# ------------------------------------------------------------------------------

def report_path(setup, corner):
    return flow.build_dir(setup) / "reports" / corner.name / "crosscheck.tsv"


def _bench(setup, corner, cell):
    try:
        return flow.make_bench(setup, corner, cell)
    except (flow.StageError, config.ConfigError) as error:
        raise CrossCheckError(str(error)) from None


def _run(jobs, workers):
    try:
        return engine.run_jobs(jobs, workers, "check")
    except engine.JobError as error:
        raise CrossCheckError(f"cross-check sessions failed:\n{error}") from None


def run(setup, corner, cells, workers=None):
    """Cross-check every flip-flop and synchronizer of the corner's Liberty file and
    write the report."""
    report = report_path(setup, corner)
    report.unlink(missing_ok=True)
    checked = [cell for cell in cells if cell.kind in CYCLES]
    if not checked:
        raise CrossCheckError("no flip-flop or synchronizer cell to cross-check")
    figures = read_figures(flow.liberty_path(setup, corner), checked)

    plans, jobs = {}, []
    windows = library_windows(flow.liberty_path(setup, corner), checked)
    for cell in checked:
        bench = dataclasses.replace(_bench(setup, corner, cell), windows=windows[cell.name])
        plan = {}
        for kind, edge in CONSTRAINTS:
            offset = figures[cell.name][constraint_figure(kind, edge)] * NS
            plan[(kind, edge)] = constraint_job(bench, kind, edge, [offset])
        plan["pincap"] = pincap_job(bench)
        plans[cell.name] = plan
        jobs += plan.values()
    outcomes = _run(jobs, workers)

    rows = []
    for cell in checked:
        plan, table = plans[cell.name], figures[cell.name]
        for kind, edge in CONSTRAINTS:
            figure = constraint_figure(kind, edge)
            outcome = outcomes[plan[(kind, edge)].name]
            [(_, growth, captured)] = degradations(outcome, kind, edge, corner.vdd)
            rows.append(make_row(cell.name, figure, table[figure], growth, captured))
        caps = capacitances(outcomes[plan["pincap"].name], cell, corner.vdd)
        for pin in (cell.clock, cell.data):
            for edge in EDGES:
                figure = capacitance_figure(pin, edge)
                rows.append(make_row(cell.name, figure, table[figure], caps[(pin, edge)] / PF))

    write_report(report, rows)
    return rows


def _number(value):
    return "-" if not math.isfinite(value) else f"{value:.6g}"


def write_report(path, rows):
    lines = ["cell\tfigure\ttable\tsecond\tlimit\tmargin_pp\tresult"]
    for row in rows:
        lines.append("\t".join([row.cell, row.figure, _number(row.table), _number(row.second),
                                row.limit, _number(row.margin), "pass" if row.passed else "fail"]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def format_rows(rows):
    """The rows as an aligned text table."""
    header = ("cell", "figure", "table", "second", "limit", "margin", "result")
    body = [(row.cell, row.figure, _number(row.table), _number(row.second), row.limit,
             _number(row.margin), "pass" if row.passed else "FAIL") for row in rows]
    widths = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in [header] + body)
