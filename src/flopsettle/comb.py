# ==============================================================================
# comb.py : Liberty table jobs of the combinational kit cells
# ==============================================================================

from . import arcs, config, liberty
from .arcs import CONSTRAINT_LOAD, NS, PF, PREFIX_LEAD, ramp, settle_time, stop_time
from .engine import Job, JobError, compose, parse_columns, render, spice_number
from .latch import MAX_STEP

EDGES = ("rise", "fall")

# edge start times of the pin capacitance run and the charge window after each
PINCAP_EDGES = {"data_rise": 0.5e-9, "data_fall": 2.0e-9}


def _values(bench, **extra):
    return bench.deck_values(max_step=spice_number(MAX_STEP), **extra)


def sense(cell):
    """Liberty's timing sense of the cell's one arc."""
    return config.COMB_FUNCTIONS[cell.function]


def input_edge(cell, edge):
    """The input edge that moves the output on edge."""
    if sense(cell) == "positive_unate":
        return edge
    return "fall" if edge == "rise" else "rise"


def delay_points(grid):
    """Both output edges over the transition and load grid."""
    return arcs.edge_grid(grid.transition, grid.load, NS, PF)


def point_times(transition, window):
    """Input edge and stop time of one point, in local time, with window the time
    after the input ramp's end."""
    edge = PREFIX_LEAD + ramp(transition) / 2
    return edge, stop_time(edge + ramp(transition) / 2 + window)


def delay_job(bench, edge, grid, probe=False):
    """One session per output edge: the 7 x 7 grid of delay and transition, or
    with probe its two probe points.

    Each point starts from the operating point with the input at its old
    level, and a point whose output has not passed 80% of its swing runs again
    with its window doubled (arcs.extensions).
    """
    cell, vdd = bench.cell, bench.vdd
    rising_input = input_edge(cell, edge) == "rise"
    points = [point for point in (arcs.probe_points(grid) if probe else delay_points(grid))
              if point[0] == edge]
    columns = {name: [] for name in ("p_sdata", "p_cload", "p_tin", "p_tstop")}
    for _, _, _, transition, load in points:
        start, stop = point_times(transition, bench.window(edge, load, settle_time))
        for name, value in (("p_sdata", transition), ("p_cload", load), ("p_tin", start),
                            ("p_tstop", stop)):
            columns[name].append(value)

    point = render("comb_point.cir", _values(
        bench, in_old=f"{(0 if rising_input else 1) * vdd:g}",
        in_new=f"{(1 if rising_input else 0) * vdd:g}"))
    new_test, settled = arcs.ctoq_tests(vdd, edge)
    control = render("comb_delay.cir", _values(
        bench, vectors="\n".join(compose(name, values) for name, values in columns.items()),
        indices=" ".join(map(str, range(len(points)))), new_test=new_test,
        settled_test=settled, in_edge="rise" if rising_input else "fall", q_edge=edge,
        extensions=str(arcs.extensions(probe))))
    group = f"{'probe' if probe else 'delay'}_{edge}"
    job = Job(f"{cell.name}/{bench.corner.name}/{group}", bench.run / group, control,
              files={"point.cir": point, "cell.spice": bench.netlist},
              keys=[str(number) for number in range(len(points))],
              columns=parse_columns(control, "decks/comb_delay.cir"), cost=sum(columns["p_tstop"]))
    return job, points


def _switched(outcome):
    def check(point, edge):
        if point.status != "new":
            raise JobError(f"{outcome.job.name}: point {point.key}: the output did not switch "
                           f"({point.status})")
    return check


def delay_tables(outcome, points, rows, columns):
    """Delay and 20 to 80 percent transition of every point, in seconds."""
    return arcs.grid_tables(outcome, points, rows, columns, _switched(outcome))


def probe_plan(bench, grid):
    """The probe sessions of the cell, one per output edge."""
    return {("probe", edge): delay_job(bench, edge, grid, probe=True) for edge in EDGES}


def probe_windows_of(bench, grid, plan, outcomes):
    return arcs.plan_windows(grid, plan, outcomes, bench.cell.name, "tdelay", _switched)


def pincap_job(bench):
    """One session: the input's rise and fall, charge over swing."""
    full = ramp(arcs.PINCAP_TRANSITION)
    vdd = bench.vdd
    rise, fall = PINCAP_EDGES["data_rise"], PINCAP_EDGES["data_fall"]
    wave = [(0, 0), (rise, 0), (rise + full, vdd), (fall, vdd), (fall + full, 0)]
    windows = {}
    for name, start in PINCAP_EDGES.items():
        windows[f"{name}_from"] = spice_number(start)
        windows[f"{name}_to"] = spice_number(start + full + arcs.PINCAP_WINDOW)
    stop = stop_time(fall + full + arcs.PINCAP_WINDOW + 0.1e-9)
    testbench = render("comb_pincap_tb.cir", _values(bench, data_wave=arcs.pwl(wave),
                                                     load=spice_number(CONSTRAINT_LOAD)))
    control = render("comb_pincap.cir", _values(bench, stop=spice_number(stop), **windows))
    return Job(f"{bench.cell.name}/{bench.corner.name}/pincap", bench.run / "pincap", control,
               files={"point.cir": testbench, "cell.spice": bench.netlist}, keys=["0"],
               columns=parse_columns(control, "decks/comb_pincap.cir"), cost=stop)


def pincap_values(outcome, vdd):
    """Rise and fall capacitance of the input in farads."""
    if len(outcome.points) != 1:
        raise JobError(f"{outcome.job.name}: {len(outcome.points)} points, not one")
    values = outcome.points[0].values
    missing = [name for name in ("qdatarise", "qdatafall") if name not in values]
    if missing:
        raise JobError(f"{outcome.job.name}: no {missing[0]}")
    caps = {"data_rise": -values["qdatarise"] / vdd, "data_fall": values["qdatafall"] / vdd}
    for key, cap in caps.items():
        if not 0 < cap < 1e-12:
            raise JobError(f"{outcome.job.name}: {key} capacitance {cap:.3g} F is not a "
                           "plausible pin load")
    return caps


# ------------------------------------------------------------------------------
# Plan and record
# ------------------------------------------------------------------------------

def arc_plan(bench, grid):
    """Every job of one combinational cell at one corner, by key, with its points."""
    plan = {("delay", edge): delay_job(bench, edge, grid) for edge in EDGES}
    plan[("pincap", None)] = (pincap_job(bench), None)
    return plan


def arc_record(bench, grid, plan, outcomes, run):
    """The cell's Liberty tables in ns and pF, as a JSON-ready record."""
    cell = bench.cell
    record = {"cell": cell.name, "corner": bench.corner.name, "run": run,
              **arcs.record_axes(grid)}
    for edge in EDGES:
        job, points = plan[("delay", edge)]
        if job.name not in outcomes:
            raise JobError(f"{job.name}: no outcome")
        delay, slew = delay_tables(outcomes[job.name], points, len(grid.transition),
                                   len(grid.load))
        record[f"cell_{edge}"] = [[value / NS for value in row] for row in delay]
        record[f"{edge}_transition"] = [[value / NS for value in row] for row in slew]
    job, _ = plan[("pincap", None)]
    if job.name not in outcomes:
        raise JobError(f"{job.name}: no outcome")
    caps = pincap_values(outcomes[job.name], bench.vdd)
    record["capacitance_pf"] = {key: value / PF for key, value in caps.items()}
    return record


# ------------------------------------------------------------------------------
# Liberty cell
# ------------------------------------------------------------------------------

def liberty_cell(cell, record, area, where):
    """The cell's Liberty group from its arc record; where names the record in errors."""
    transition, load, _, _ = liberty.record_axes(record, cell.name, where)
    delays = {name: liberty.record_table(record, name, transition, load, where)
              for name in liberty.DELAY_TABLES}
    caps = record.get("capacitance_pf")
    if not isinstance(caps, dict):
        raise liberty.LibertyError(where, None, "no capacitance_pf")
    for key in ("data_rise", "data_fall"):
        if not liberty.finite_number(caps.get(key)) or not caps[key] > 0:
            raise liberty.LibertyError(where, None, f"capacitance {key} is missing or not positive")
    pins = [
        liberty.Pin(cell.data, "input", rise_capacitance=caps["data_rise"],
                    fall_capacitance=caps["data_fall"]),
        liberty.Pin(cell.output, "output", function=cell.function, timings=[
            liberty.Timing(cell.data, "combinational", sense(cell), delays)]),
    ]
    return liberty.Cell(cell.name, area, pins)
