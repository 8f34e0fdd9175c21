# ==============================================================================
# meta.py : metastability jobs
# ==============================================================================

import math

from . import arcs, engine, latch
from .arcs import NS, PREFIX, PREFIX_LEAD, ramp, stop_time
from .engine import Job, JobError, compose, parse_columns, render, spice_number

DIRECTIONS = ("rise", "fall")

# sweep conditions, as the constraint searches
TRANSITION = arcs.SWEEP_TRANSITION
LOAD       = arcs.CONSTRAINT_LOAD

# maximum step, h = STEP_FLOOR * maxstep_scale. A 1 ps step left a band of
# erratic sweep points between 1e-18 and 1e-15 s that no reltol removed, while
# 0.5 ps swept clean to 1e-20 s. A step of tau/100 at the slow corners waits
# for a clean sweep at ss_n40C_1v60.
STEP_FLOOR = 0.5e-12

# the resolution runs have no data or clock edge, and take the larger of
# STEP_FLOOR and tau/RESOLUTION_STEPS_PER_TAU
RESOLUTION_STEPS_PER_TAU = 100

# the first data edge comes at least this many tau after the prefix stops
PREFIX_LEAD_TAUS = 10

# every point runs this many tau past t_far after the capture edge; past a
# falling edge the tau is the larger of the master's and the slave's
WINDOW_TAUS = 25

# The prefix state still drifts after the prefix stops, and the balance point
# moves by a few fs when the capture edge moves by 0.5 ns. Every continuation
# job at one tau therefore places its clock at the same local time, which
# leaves this much room for the bracket center (the Liberty setup time).
SETUP_ROOM = 0.35e-9


def max_step(tau, options):
    return STEP_FLOOR * options.maxstep_scale


# The breakpoint step of a slow corner (flopsettle architecture, Section 5.3):
# a pulse burst on a node of its own puts a breakpoint at least every
# BURST_SPACING from BURST_MARGIN before the first edge of a point to
# BURST_MARGIN after the cell's own edges, and the step elsewhere is capped at
# tau over BREAKPOINT_STEPS_PER_TAU, never below max_step. The cell's edges
# follow the clock's by up to the far delay: with the burst ending 50 ps after
# the clock ramp, the fall direction's delays at ss_n40C_1v60 lay up to 8.2%
# of tau from the fixed step's (comparison run run-20261221T092104Z). A corner
# takes the breakpoint step only where the comparison of flopsettle.stepcheck
# kept it.
BURST_SPACING            = 0.5e-12
BURST_MARGIN             = 50e-12
BREAKPOINT_STEPS_PER_TAU = 100


def step_cap(bench, tau):
    """The tran line's maximum step after its stop time, empty for the fixed step."""
    if not bench.breakpoints:
        return ""
    return f" 0 {spice_number(max(max_step(tau, bench.options), tau / BREAKPOINT_STEPS_PER_TAU))}"


def burst_lines(bench, t_far, clock_fall_at=None):
    """The breakpoint sources of a point: one burst from the data and capture
    edges, from the point's own parameters, to t_far past the capture edge, and
    one from a falling clock edge at clock_fall_at (local time, 50%) to t_far
    past it; none for the fixed step.

    Each pulse of period twice BURST_SPACING sets breakpoints at its start and
    after BURST_SPACING, so no step across the edges exceeds BURST_SPACING.
    """
    if not bench.breakpoints:
        return ""
    period = 2 * BURST_SPACING
    rise, width = spice_number(BURST_SPACING), spice_number(period / 50)
    fall = spice_number(BURST_SPACING - period / 50)
    margin = spice_number(BURST_MARGIN)
    lines = [
        "* breakpoints across the edges (flopsettle architecture, Section 5.3)",
        f".param burst_from = {{min(tdata1-ramp_data/2, tclk-ramp_clock/2) - {margin}}}",
        f".param burst_to = {{max(tdata1+ramp_data/2, tclk+{spice_number(t_far)}) + {margin}}}",
        f"vburst1 burst1 0 pulse(0 1 {{burst_from}} {rise} {fall} {width} "
        f"{spice_number(period)} {{ceil((burst_to-burst_from)/{spice_number(period)})}})",
        "rburst1 burst1 0 1k"]
    if clock_fall_at is not None:
        start = clock_fall_at - ramp(TRANSITION) / 2 - BURST_MARGIN
        count = math.ceil((ramp(TRANSITION) / 2 + t_far + 2 * BURST_MARGIN) / period)
        lines += [f"vburst2 burst2 0 pulse(0 1 {spice_number(start)} {rise} {fall} {width} "
                  f"{spice_number(period)} {count})",
                  "rburst2 burst2 0 1k"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Resolution from the saddle
# ------------------------------------------------------------------------------

STEP_LOW   = 10e-6
STEP_HIGH  = 10e-3
STEP_COUNT = 10

# saddle limits as fractions of VDD
SADDLE_BAND = (0.2, 0.8)

# The 10 mV sizing runs try these windows in turn. The last one still
# resolves a loop with tau near 3 ns.
SIZING_WINDOWS = (1e-9, 4e-9, 16e-9)

# Every step runs for the shortest listed window of at least WINDOW_MARGIN
# times the 10 mV resolution time. From 10 mV to 10 uV the time grows by
# tau ln 1000, about one and a half times the 10 mV time.
WINDOW_MARGIN = 4
WINDOW_FIRST  = 0.1e-9
WINDOW_GROWTH = 2 ** 0.25


def step_voltages():
    """Differential steps from 10 mV down to 10 uV, evenly spaced in ln(dV)."""
    high, low = math.log(STEP_HIGH), math.log(STEP_LOW)
    values = [math.exp(high + (low - high) * k / (STEP_COUNT - 1)) for k in range(STEP_COUNT)]
    values[0], values[-1] = STEP_HIGH, STEP_LOW
    return values


def resolution_steps():
    """Every step as (dv, polarity), both polarities of each dV."""
    return [(dv, polarity) for dv in step_voltages() for polarity in (1, -1)]


def step_windows():
    """Candidate step windows, each already moved off the step grid."""
    windows, nominal = [], WINDOW_FIRST
    while nominal < WINDOW_GROWTH * WINDOW_MARGIN * SIZING_WINDOWS[-1]:
        windows.append(stop_time(nominal))
        nominal *= WINDOW_GROWTH
    return windows


def loop_of(cell, loop):
    """Pair nodes and hold state of the master or slave loop."""
    if loop == "master":
        pair, state = cell.pair, cell.hold_state
    elif loop == "slave":
        pair, state = cell.slave_pair, cell.slave_state
    else:
        raise JobError(f"unknown loop {loop!r}; use master or slave")
    if len(pair) != 2 or not state:
        raise JobError(f"cell {cell.name} names no {loop} pair and state")
    unknown = [pin for pin in state if pin.upper() not in (cell.clock.upper(), cell.data.upper())]
    if unknown:
        raise JobError(f"cell {cell.name}: {loop} state sets {unknown[0]}, which is not CLK or D")
    levels = {pin.upper(): level for pin, level in state.items()}
    return [f"xdut.{node}".lower() for node in pair], levels


def resolution_job(bench, loop="master"):
    """One session: the saddle of a loop and its resolution time over the steps."""
    cell, vdd = bench.cell, bench.vdd
    (node_a, node_b), levels = loop_of(cell, loop)
    testbench = render("ff_hold_tb.cir", bench.deck_values(
        clock_level=f"{levels.get(cell.clock.upper(), 0) * vdd:g}",
        data_level=f"{levels.get(cell.data.upper(), 0) * vdd:g}",
        load=spice_number(LOAD), node_a=node_a, node_b=node_b))
    nodes = engine.circuit_nodes(testbench, bench.subckts)
    write_ic = engine.prefix_writer(nodes, index=None,
                                    offsets={node_a: "const.da", node_b: "const.db"})

    steps = resolution_steps()
    windows = step_windows()
    vectors = "\n".join([
        compose("p_dv", [dv for dv, _ in steps]),
        compose("p_polarity", [polarity for _, polarity in steps]),
        compose("p_sizing", [stop_time(window) for window in SIZING_WINDOWS]),
        compose("p_window", windows),
    ])
    low, high = SADDLE_BAND
    control = render("meta_resolution.cir", bench.deck_values(
        vectors=vectors, node_a=node_a, node_b=node_b, write_ic=write_ic,
        low=f"{low * vdd:g}", high=f"{high * vdd:g}",
        first_step=spice_number(STEP_FLOOR * bench.options.maxstep_scale),
        step_floor=spice_number(STEP_FLOOR), scale=f"{bench.options.maxstep_scale:g}",
        steps_per_tau=str(RESOLUTION_STEPS_PER_TAU), sizing_log=spice_number(math.log(0.5 * vdd / STEP_HIGH)),
        margin=f"{WINDOW_MARGIN:g}", windows=str(len(windows)), attempts=str(len(SIZING_WINDOWS)),
        steps=str(len(steps)), limit=str(len(SIZING_WINDOWS) + len(steps) + 1)))
    name = f"{cell.name}/{bench.corner.name}/resolution_{loop}"
    return Job(name, bench.run / f"meta_resolution_{loop}", control,
               files={"hold.cir": testbench, "cell.spice": bench.netlist}, keys=None,
               results=["saddle_a", "saddle_b"],
               columns=parse_columns(control, "decks/meta_resolution.cir"))


def resolution_values(outcome, vdd):
    """Saddle voltages and the resolution time of every step."""
    name = outcome.job.name
    saddle = [outcome.results["saddle_a"], outcome.results["saddle_b"]]
    low, high = SADDLE_BAND
    if not all(low * vdd <= value <= high * vdd for value in saddle):
        raise JobError(f"{name}: saddle at {saddle[0]:.4g} V and {saddle[1]:.4g} V is not "
                       f"within {low:g} to {high:g} of VDD")

    sizing = [point for point in outcome.points if point.key.startswith("size")]
    if not sizing or sizing[-1].status != "new":
        raise JobError(f"{name}: the {STEP_HIGH / 1e-3:g} mV step did not resolve within "
                       f"{SIZING_WINDOWS[-1] / NS:g} ns")

    plan = resolution_steps()
    steps = [point for point in outcome.points if not point.key.startswith("size")]
    values = []
    for number, (dv, polarity) in enumerate(plan):
        if number >= len(steps):
            raise JobError(f"{name}: {len(steps)} of {len(plan)} steps were run")
        point = steps[number]
        where = f"{name}: step {number} ({dv:.3g} V, polarity {polarity:+d})"
        if point.key != str(number):
            raise JobError(f"{where}: found point {point.key}")
        if point.status != "new":
            raise JobError(f"{where}: did not resolve ({point.status})")
        if not math.isclose(point.values["dv"], dv, rel_tol=1e-12) or point.values["polarity"] != polarity:
            raise JobError(f"{where}: session ran {point.values['dv']:.6g} V, "
                           f"polarity {point.values['polarity']:g}")
        values.append({"dv": dv, "sign": polarity, "time": point.values["tres"]})
    if len(steps) != len(plan):
        raise JobError(f"{name}: {len(steps) - len(plan)} steps past the plan")
    return {"saddle": saddle, "steps": values}


# ------------------------------------------------------------------------------
# Continuation points
# ------------------------------------------------------------------------------

# point testbench by the cell's capture edge
POINTS = {"rise": "ff_point.cir", "fall": "meta_latch_point.cir"}


def timed_delay(cell, half):
    """The trigger and the timed node of the cell table's timed delay.

    A delay from the clock starts at the capture edge and one from the data
    pin at the data edge. A timed node that is not the output pin is a node
    inside the cell, such as a synchronizer's first stage output.
    """
    start, _, end = cell.timed_delay.partition("-")
    if start.upper() == (cell.clock or "").upper():
        trigger = f"v(clk) val={half} {cell.capture_edge}=1"
    elif start.upper() == (cell.data or "").upper():
        trigger = f"v(d) val={half} cross=1"
    else:
        raise JobError(f"cell {cell.name}: timed delay {cell.timed_delay!r} starts at neither "
                       "the clock nor the data pin")
    if not end:
        raise JobError(f"cell {cell.name}: timed delay {cell.timed_delay!r} names no end")
    node = "q" if end.upper() == (cell.output or "").upper() else f"xdut.{end}".lower()
    return trigger, node


def continuation(bench, direction, tau, t_far, largest_offset, clock_high=None,
                 tau_slave=None):
    """Deck values and files shared by the balance, sweep and window jobs.

    clock_high, where given, is the time from the capture edge to the clock's
    falling edge, both at 50%. Otherwise the clock stays high. A latch closes
    on its capture edge and stays closed. Past a falling edge the slave loop
    resolves what the master left, so the transient runs WINDOW_TAUS of the
    larger of tau and tau_slave past t_far. The clock's place and the step
    follow tau alone, as in every other job of the cell.
    """
    if direction not in DIRECTIONS:
        raise JobError(f"unknown data direction {direction!r}")
    if bench.cell.capture_edge not in POINTS:
        raise JobError(f"cell {bench.cell.name}: no continuation for capture edge "
                       f"{bench.cell.capture_edge!r}")
    if clock_high is not None and bench.cell.capture_edge != "rise":
        raise JobError(f"cell {bench.cell.name}: a clock high time needs a rising capture edge")
    if not (tau > 0 and t_far > 0):
        raise JobError(f"tau {tau!r} and t_far {t_far!r} must be positive")
    if tau_slave is not None:
        if clock_high is None:
            raise JobError(f"cell {bench.cell.name}: the slave's tau sizes a job past a falling "
                           "edge, and this clock stays high")
        if not tau_slave > 0:
            raise JobError(f"slave tau {tau_slave!r} must be positive")
    length = max(tau, tau_slave or 0)
    room = SETUP_ROOM + bracket_width(tau) / 2
    if largest_offset > room:
        raise JobError(f"offset {largest_offset / 1e-12:.4g} ps does not fit before the clock, "
                       f"which leaves {room / 1e-12:.4g} ps")
    data_old = 0 if direction == "rise" else 1
    half = f"{0.5 * bench.vdd:g}"
    step = spice_number(max_step(tau, bench.options))

    # the largest offset that fits starts its data edge a lead after the prefix
    lead = max(PREFIX_LEAD, PREFIX_LEAD_TAUS * tau)
    clock = lead + room + ramp(TRANSITION) / 2
    stop = stop_time(clock + t_far + WINDOW_TAUS * length)
    shift = spice_number(stop_time(PREFIX["stop"]))

    clock_fall = ""
    if clock_high is not None:
        if not clock_high > ramp(TRANSITION):
            raise JobError(f"clock high time {clock_high!r} s is not longer than the clock ramp")
        fall = clock + clock_high
        clock_fall = (f" {spice_number(fall - ramp(TRANSITION) / 2)} {bench.vdd:g}"
                      f" {spice_number(fall + ramp(TRANSITION) / 2)} 0")
    # a latch's prefix leaves it open, passing the old value
    if bench.cell.capture_edge == "rise":
        prefix = render("ff_prefix.cir", bench.prefix_values(data_old))
    else:
        prefix = latch.prefix_deck(bench, data_old, stays_open=True)
    point = render(POINTS[bench.cell.capture_edge], bench.point_values(
        data_old, clock_fall,
        burst_lines(bench, t_far, None if clock_high is None else clock + clock_high)))
    trigger, node = timed_delay(bench.cell, half)
    if direction == "rise":
        tests = {"new_test": f"qend gt {half}", "peak": f"vecmax(v({node}))",
                 "crossed": f"qpeak gt {half}"}
    else:
        tests = {"new_test": f"qend lt {half}", "peak": f"vecmin(v({node}))",
                 "crossed": f"qpeak lt {half}"}
    cap = step_cap(bench, tau)
    fragment = render("meta_point.cir", bench.deck_values(
        step=step, step_cap=cap, stop=spice_number(stop), t_shift=shift,
        q_low=f"{0.1 * bench.vdd:g}",
        q_high=f"{0.9 * bench.vdd:g}", trigger=trigger, timed=node, **tests))
    values = bench.deck_values(
        step=step, step_cap=cap, prefix_stop=shift, write_prefix=bench.write_prefix(prefix),
        point=fragment.split("\n", 1)[1].rstrip("\n"), sclk=spice_number(TRANSITION),
        sdata=spice_number(TRANSITION), load=spice_number(LOAD), tclk=spice_number(clock))
    files = {"prefix.cir": prefix, "point.cir": point, "cell.spice": bench.netlist}
    return values, files


def _new_point(point, where):
    if point.status != "new":
        return False
    if point.values["delay"] <= 0:
        raise JobError(f"{where}: point {point.key} captured with no output crossing")
    return True


# ------------------------------------------------------------------------------
# Balance search
# ------------------------------------------------------------------------------

# bracket width, the larger of the two
BRACKET_MIN  = 300e-12
BRACKET_TAUS = 20

# the search stops at an unresolved point, a bracket below BRACKET_STOP or
# HALVING_LIMIT halvings
BRACKET_STOP  = 1e-22
HALVING_LIMIT = 70

# stop reasons as the session codes them
REASONS = {1: "unresolved", 2: "bracket", 3: "limit"}


def bracket_width(tau):
    return max(BRACKET_MIN, BRACKET_TAUS * tau)


def balance_job(bench, direction, center, tau, t_far, clock_high=None, label=None,
                tau_slave=None, width=None):
    """One session per data direction: bisect the offset for the balance point.

    With clock_high the clock falls that long after the capture edge, and the
    search finds the offset at which the slave's decision changes, with each
    point's length sized by the larger of tau and tau_slave. width, where
    given, takes the place of the bracket's width from tau.
    """
    if width is None:
        width = bracket_width(tau)
    old_end, new_end = center - width / 2, center + width / 2
    values, files = continuation(bench, direction, tau, t_far, new_end, clock_high, tau_slave)
    control = render("meta_balance.cir", {
        **values, "old_end": spice_number(old_end), "new_end": spice_number(new_end),
        "bracket_stop": spice_number(BRACKET_STOP), "halving_limit": str(HALVING_LIMIT),
        "limit": str(HALVING_LIMIT + 3)})
    group = f"balance_{direction}" + (f"_{label}" if label else "")
    name = f"{bench.cell.name}/{bench.corner.name}/{group}"
    return Job(name, bench.run / f"meta_{group}", control, files=files, keys=None,
               results=["balance", "reason", "halvings"],
               columns=parse_columns(control, "decks/meta_balance.cir"))


def balance_search(points, where):
    """Bracket and stop reason of a balance search, from its points alone."""
    if not points or points[0].key != "hi":
        raise JobError(f"{where}: the search does not start at its new end")
    new_end = points[0]
    if not _new_point(new_end, where):
        raise JobError(f"{where}: bracket does not straddle, its new end at "
                       f"{new_end.values['offset'] / 1e-12:.4g} ps is {new_end.status}")
    if len(points) < 2 or points[1].key != "lo":
        raise JobError(f"{where}: no point at the old end")
    old_end = points[1]
    if old_end.status != "old":
        raise JobError(f"{where}: bracket does not straddle, its old end at "
                       f"{old_end.values['offset'] / 1e-12:.4g} ps is {old_end.status}")

    lo, hi = old_end.values["offset"], new_end.values["offset"]
    reason, halvings = None, points[2:]
    for number, point in enumerate(halvings, 1):
        if reason is not None:
            raise JobError(f"{where}: point {point.key} runs past the stop ({reason})")
        if point.key != f"h{number}":
            raise JobError(f"{where}: halving {number} is point {point.key}")
        if point.values["offset"] != (lo + hi) / 2:
            raise JobError(f"{where}: point {point.key} is not the midpoint of its bracket")
        if point.status == "unresolved":
            reason = "unresolved"
            continue
        if _new_point(point, where):
            hi = point.values["offset"]
        else:
            lo = point.values["offset"]
        if hi - lo < BRACKET_STOP:
            reason = "bracket"
        elif number >= HALVING_LIMIT:
            reason = "limit"
    if reason is None:
        raise JobError(f"{where}: search ended after {len(halvings)} halvings with no stop reason")
    return {"balance": (lo + hi) / 2, "stop": reason, "halvings": len(halvings),
            "bracket": (lo, hi)}


def balance_values(outcome):
    """Balance offset, stop reason and halvings, checked against the session."""
    where = outcome.job.name
    search = balance_search(outcome.points, where)
    results = outcome.results
    session = {"balance": results["balance"],
               "stop": REASONS.get(int(results["reason"]), f"code {results['reason']:g}"),
               "halvings": int(results["halvings"])}
    for key, value in session.items():
        derived = search[key]
        same = (math.isclose(value, derived, rel_tol=1e-12, abs_tol=1e-27)
                if isinstance(value, float) else value == derived)
        if not same:
            raise JobError(f"{where}: session gives {key} {value}, its points give {derived}")
    return search


# ------------------------------------------------------------------------------
# Offset sweep
# ------------------------------------------------------------------------------

SWEEP_TOP        = 100e-12
SWEEP_TOP_TAUS   = 2
SWEEP_BOTTOM     = 1e-22
SWEEP_PER_DECADE = {"new": 8, "old": 4}

# the new side stops after this many points in a row that miss the new value
SWEEP_MISSES = 2


def sweep_deltas(tau, bracket, side="new"):
    """Deltas from the top down to the last balance bracket, evenly in ln(delta).

    bracket is the distance of the balance search's last new end from the
    balance offset, and the sweep never goes below SWEEP_BOTTOM.
    """
    if side not in SWEEP_PER_DECADE:
        raise JobError(f"unknown side {side!r}; use new or old")
    top, bottom = max(SWEEP_TOP, SWEEP_TOP_TAUS * tau), max(SWEEP_BOTTOM, bracket)
    if not bracket > 0:
        raise JobError(f"last bracket {bracket!r} must be positive")
    if bottom >= top:
        raise JobError(f"the last bracket ({bottom:.3g} s) is not below the sweep's "
                       f"top ({top:.3g} s)")
    decades = math.log10(top / bottom)
    intervals = max(1, math.ceil(SWEEP_PER_DECADE[side] * decades - 1e-9))
    high, low = math.log(top), math.log(bottom)
    deltas = [math.exp(high + (low - high) * k / intervals) for k in range(intervals + 1)]
    deltas[0], deltas[-1] = top, bottom
    return deltas


def sweep_job(bench, direction, balance, deltas, tau, t_far, side="new", clock_high=None,
              label=None, tau_slave=None):
    """One session per data direction and side: the timed delay at each delta.

    The old side (offset = balance - delta) times Q's last crossing back to
    the old value, and its delay is 0 where Q never crosses. The new side stops
    after SWEEP_MISSES points in a row that do not capture the new value.
    With clock_high the clock falls that long after the capture edge, as in
    the falling-edge sweep of the hand-off, whose points are sized by the
    larger of tau and tau_slave.
    """
    if side not in SWEEP_PER_DECADE:
        raise JobError(f"unknown side {side!r}; use new or old")
    if not deltas or any(not delta > 0 for delta in deltas):
        raise JobError("sweep deltas must be positive")
    largest = balance + max(deltas) if side == "new" else balance - min(deltas)
    values, files = continuation(bench, direction, tau, t_far, largest, clock_high, tau_slave)
    group = direction if side == "new" else f"{direction}_old"
    misses = SWEEP_MISSES if side == "new" else len(deltas) + 1
    control = render("meta_sweep.cir", {
        **values, "vectors": compose("p_delta", deltas), "balance": spice_number(balance),
        "side_sign": "+" if side == "new" else "-", "group": group, "miss_limit": str(misses),
        "indices": " ".join(map(str, range(len(deltas))))})
    folder = f"sweep_{group}" + (f"_{label}" if label else "")
    name = f"{bench.cell.name}/{bench.corner.name}/{folder}"
    return Job(name, bench.run / f"meta_{folder}", control, files=files,
               keys=[f"{group}-{k}" for k in range(len(deltas))] if side == "old" else None,
               columns=parse_columns(control, "decks/meta_sweep.cir"), cost=len(deltas))


def sweep_points(outcome, deltas, side="new"):
    """Every point of one sweep session in order, checked against its plan."""
    where = outcome.job.name
    points = outcome.points
    misses = 0
    for number, point in enumerate(points):
        label = f"{where}: point {point.key}"
        if number >= len(deltas) or point.key.rpartition("-")[2] != str(number):
            raise JobError(f"{label} is not number {number} of {len(deltas)} planned")
        if side == "new" and misses >= SWEEP_MISSES:
            raise JobError(f"{label} runs past {SWEEP_MISSES} points that missed the new value")
        if not math.isclose(point.values["delta"], deltas[number], rel_tol=1e-12):
            raise JobError(f"{label} ran delta {point.values['delta']:.6g} s, "
                           f"the plan {deltas[number]:.6g} s")
        if point.status == "new":
            _new_point(point, where)
            misses = 0
        else:
            misses += 1
    if len(points) < len(deltas) and (side == "old" or misses < SWEEP_MISSES):
        raise JobError(f"{where}: {len(points)} of {len(deltas)} points with no stop")
    return [{"delta": point.values["delta"], "delay": point.values["delay"],
             "status": point.status, "peak": point.values["peak"]} for point in points]


# ------------------------------------------------------------------------------
# Far delay of a timed node without a Liberty arc
# ------------------------------------------------------------------------------

# window past the capture edge of the far point, before its delay is known
FAR_WINDOW = 1e-9


def far_offset(tau):
    """The largest offset that fits before the clock, far from any balance point."""
    return SETUP_ROOM + bracket_width(tau) / 2


def far_job(bench, direction, tau):
    """One session of one point: the timed delay with the data far before the edge."""
    offset = far_offset(tau)
    values, files = continuation(bench, direction, tau, FAR_WINDOW, offset)
    group = f"far_{direction}"
    control = render("meta_sweep.cir", {
        **values, "vectors": compose("p_delta", [offset]), "balance": "0",
        "side_sign": "+", "group": group, "miss_limit": "1", "indices": "0"})
    name = f"{bench.cell.name}/{bench.corner.name}/{group}"
    return Job(name, bench.run / f"meta_{group}", control, files=files, keys=[f"{group}-0"],
               columns=parse_columns(control, "decks/meta_sweep.cir"))


def far_value(outcome):
    """The far delay in seconds; the point must capture the new value."""
    where = outcome.job.name
    if len(outcome.points) != 1:
        raise JobError(f"{where}: {len(outcome.points)} points, the far job runs one")
    point = outcome.points[0]
    if point.status != "new":
        raise JobError(f"{where}: the far point did not capture the new value ({point.status})")
    _new_point(point, where)
    return point.values["delay"]


# ------------------------------------------------------------------------------
# Direct window
# ------------------------------------------------------------------------------

WINDOW_RATIO = 1.001


def window_job(bench, direction, balance, t_far, resolution_times, low, high, tau,
               clock_high=None, label=None, side="new", tau_slave=None):
    """One session per data direction: the delta whose delay is t_far + t_r, per t_r.

    With clock_high the clock falls that long after the capture edge, so the
    slave holds what the master left undecided, and each point's length is
    sized by the larger of tau and tau_slave. On the old side the search runs
    over the returns to the old value.
    """
    if side not in SWEEP_PER_DECADE:
        raise JobError(f"unknown side {side!r}; use new or old")
    if not 0 < low < high:
        raise JobError(f"window bracket {low!r} to {high!r} must be positive and increasing")
    if not resolution_times:
        raise JobError("no resolution times")
    largest = balance + high if side == "new" else balance - low
    values, files = continuation(bench, direction, tau, t_far, largest, clock_high, tau_slave)
    times = list(resolution_times)
    vectors = "\n".join([compose("p_time", times),
                         compose("p_target", [t_far + t_r for t_r in times])])
    control = render("meta_window.cir", {
        **values, "vectors": vectors, "balance": spice_number(balance),
        "t_far": spice_number(t_far), "low": spice_number(low), "high": spice_number(high),
        "times": str(len(times)), "ratio": f"{WINDOW_RATIO:g}",
        "side_sign": "+" if side == "new" else "-", "side_ok": "isnew" if side == "new" else "isold",
        # ngspice takes a vector of length one for a scalar, so found keeps two slots
        "slots": str(max(2, len(times))),
        "halving_limit": str(HALVING_LIMIT), "limit": str(2 + len(times) * HALVING_LIMIT + 1)})
    group = f"window_{direction}" + (f"_{label}" if label else "")
    name = f"{bench.cell.name}/{bench.corner.name}/{group}"
    results = ["t_far"] + [f"{kind}{r}" for r in range(len(times)) for kind in ("time", "delta")]
    return Job(name, bench.run / f"meta_{group}", control, files=files, keys=None,
               results=results, columns=parse_columns(control, "decks/meta_window.cir"))


def _side_point(point, where, side):
    if side == "new":
        return _new_point(point, where)
    return point.status == "old"


def window_values(outcome, side="new", partial=False):
    """The delta at each resolution time, rederived from the points.

    The session searches its resolution times in order and ends at the first
    search that fails. With partial, that time and every later one get
    {"t_r": s, "error": text} in place of a delta, and the earlier ones
    keep theirs; otherwise the first failure raises.
    """
    where = outcome.job.name
    points, results = outcome.points, outcome.results
    if [point.key for point in points[:2]] != ["low", "high"]:
        raise JobError(f"{where}: the search does not start at its bracket ends")
    low_end, high_end = points[:2]
    t_far = results["t_far"]
    rest, values = points[2:], []
    count = sum(1 for name in results if name.startswith("time"))
    for r in range(count):
        t_r = results[f"time{r}"]
        try:
            delta, rest = _window_search(r, t_r, t_far, low_end, high_end, rest, results,
                                         where, side)
        except JobError as error:
            if not partial:
                raise
            values.append({"t_r": t_r, "error": str(error)})
            values += [{"t_r": results[f"time{later}"],
                        "error": f"{where}: not searched, the session ended at the search of "
                                 f"t_r {t_r / 1e-12:.4g} ps"} for later in range(r + 1, count)]
            return values
        values.append({"t_r": t_r, "delta": delta})
    if rest:
        raise JobError(f"{where}: point {rest[0].key} runs past the last search")
    return values


def _window_search(r, t_r, t_far, low_end, high_end, rest, results, where, side):
    """The delta of search r and the points after it."""
    target = t_far + t_r
    label = f"{where}: t_r {t_r / 1e-12:.4g} ps"
    if not _side_point(low_end, where, side) or not low_end.values["delay"] > target:
        raise JobError(f"{label}: bracket does not straddle, delay at its low end "
                       f"is not above t_far + t_r ({low_end.status})")
    if not _side_point(high_end, where, side) or not high_end.values["delay"] < target:
        raise JobError(f"{label}: bracket does not straddle, delay at its high end "
                       f"is not below t_far + t_r ({high_end.status})")

    lo, hi = low_end.values["delta"], high_end.values["delta"]
    halvings = 0
    while True:
        if not rest or rest[0].key != f"{r}-{halvings + 1}":
            raise JobError(f"{label}: search ended after {halvings} halvings")
        point, rest = rest[0], rest[1:]
        halvings += 1
        if point.values["delta"] != math.sqrt(lo * hi):
            raise JobError(f"{label}: point {point.key} is not the middle of its bracket")
        if not _side_point(point, where, side):
            raise JobError(f"{label}: point {point.key} ended on the other side ({point.status})")
        if point.values["delay"] > target:
            lo = point.values["delta"]
        else:
            hi = point.values["delta"]
        if hi / lo < WINDOW_RATIO or halvings >= HALVING_LIMIT:
            break
    delta = math.sqrt(lo * hi)
    if not math.isclose(delta, results[f"delta{r}"], rel_tol=1e-12):
        raise JobError(f"{label}: session gives delta {results[f'delta{r}']}, its points {delta}")
    return delta, rest
