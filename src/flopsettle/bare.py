# ==============================================================================
# bare.py : metastability jobs of the bare latch and its kick fixture
# ==============================================================================

import math

from . import engine, meta
from .arcs import stop_time
from .engine import Job, JobError, compose, parse_columns, render, spice_number

DIRECTIONS = meta.DIRECTIONS

# switch gate falls through 50% at the release, the reference time
RELEASE = 0.1e-9

# full-swing ramp of the switch gate and of each kick source
EDGE = 20e-12

# the earlier kick comes this long after the release, the larger of the two
KICK_LEAD      = 0.15e-9
KICK_LEAD_TAUS = 5

# Each kick is a step of KICK_STEP x VDD on a source, coupled through
# KICK_CAP. At tt_025C_1v80 a single kick resolves the pair about 4.6 tau
# after it, well inside every point's window.
KICK_STEP = 0.1
KICK_CAP  = 0.2e-15

# Switch: kit nfet with both diffusions drawn as end diffusions (um). At
# 0.42 um a differential left under the switch decayed with about 170 ps,
# slower than the pair regenerates, so the switch is 1.0 um wide.
SWITCH_WIDTH  = 1.0
SWITCH_LENGTH = 0.15

# the far point's second kick comes this many tau after the first
FAR_TAUS = 20


def pair_nodes(cell):
    """Testbench nets of the two pair nodes, which are ports of the bare latch."""
    if len(cell.pair) != 2:
        raise JobError(f"cell {cell.name} names no pair")
    ports = [port.upper() for port in cell.ports]
    missing = [node for node in cell.pair if node.upper() not in ports]
    if missing:
        raise JobError(f"cell {cell.name}: pair node {missing[0]} is not a port of the bare latch")
    return [node.lower() for node in cell.pair]


def kick_early(tau):
    return RELEASE + max(KICK_LEAD, KICK_LEAD_TAUS * tau)


def kick_times(offset, early):
    """Kick times of A and B; the earlier one is at early, the later |offset| after it."""
    if offset > 0:
        return early, early + offset
    if offset < 0:
        return early - offset, early
    return early, early


def _switch():
    width = SWITCH_WIDTH
    area, perimeter = 0.26 * width, 2 * (width + 0.26)
    return (f"sky130_fd_pr__nfet_01v8 w={width:g} l={SWITCH_LENGTH:g} "
            f"ad={area:.6g} pd={perimeter:.6g} as={area:.6g} ps={perimeter:.6g}")


def fixture_values(bench, direction):
    """Deck values of the fixture shared by the hold and kick testbenches."""
    if direction not in DIRECTIONS:
        raise JobError(f"unknown kick direction {direction!r}")
    node_a, node_b = pair_nodes(bench.cell)
    kick = KICK_STEP * bench.vdd
    kick_from, kick_to = (0.0, kick) if direction == "rise" else (kick, 0.0)
    gap = f"v({node_a}) - v({node_b})" if direction == "rise" else f"v({node_b}) - v({node_a})"
    return bench.deck_values(
        node_a=node_a, node_b=node_b, switch=_switch(), kick_cap=spice_number(KICK_CAP),
        kick_from=f"{kick_from:g}", kick_to=f"{kick_to:g}", edge=spice_number(EDGE),
        release_start=spice_number(RELEASE - EDGE / 2),
        release_end=spice_number(RELEASE + EDGE / 2), gap=gap)


# ------------------------------------------------------------------------------
# Resolution from the saddle
# ------------------------------------------------------------------------------

def resolution_job(bench):
    """One session: the saddle of the pair, fixture open, and its resolution times."""
    cell, vdd = bench.cell, bench.vdd
    values = fixture_values(bench, "rise")
    node_a, node_b = values["node_a"], values["node_b"]
    testbench = render("bare_hold_tb.cir", values)
    nodes = engine.circuit_nodes(testbench, bench.subckts)
    write_ic = engine.prefix_writer(nodes, index=None,
                                    offsets={node_a: "const.da", node_b: "const.db"})

    steps = meta.resolution_steps()
    windows = meta.step_windows()
    vectors = "\n".join([
        compose("p_dv", [dv for dv, _ in steps]),
        compose("p_polarity", [polarity for _, polarity in steps]),
        compose("p_sizing", [stop_time(window) for window in meta.SIZING_WINDOWS]),
        compose("p_window", windows),
    ])
    low, high = meta.SADDLE_BAND
    scale = bench.options.maxstep_scale
    control = render("meta_resolution.cir", bench.deck_values(
        vectors=vectors, node_a=node_a, node_b=node_b, write_ic=write_ic,
        low=f"{low * vdd:g}", high=f"{high * vdd:g}",
        first_step=spice_number(meta.STEP_FLOOR * scale), step_floor=spice_number(meta.STEP_FLOOR),
        scale=f"{scale:g}", steps_per_tau=str(meta.RESOLUTION_STEPS_PER_TAU),
        sizing_log=spice_number(math.log(0.5 * vdd / meta.STEP_HIGH)),
        margin=f"{meta.WINDOW_MARGIN:g}", windows=str(len(windows)),
        attempts=str(len(meta.SIZING_WINDOWS)), steps=str(len(steps)),
        limit=str(len(meta.SIZING_WINDOWS) + len(steps) + 1)))
    name = f"{cell.name}/{bench.corner.name}/resolution_master"
    return Job(name, bench.run / "meta_resolution_master", control,
               files={"hold.cir": testbench, "cell.spice": bench.netlist}, keys=None,
               results=["saddle_a", "saddle_b"],
               columns=parse_columns(control, "decks/meta_resolution.cir"))


def resolution_values(outcome, vdd):
    """Saddle voltages and the resolution time of every step, as meta reads them."""
    return meta.resolution_values(outcome, vdd)


# ------------------------------------------------------------------------------
# Kick points
# ------------------------------------------------------------------------------

def kick_setup(bench, direction, tau, window, largest):
    """Deck values and files shared by the far, balance, sweep and window jobs.

    Every point runs for window past the later kick of the job's largest offset.
    """
    if not tau > 0:
        raise JobError(f"tau {tau!r} must be positive")
    if not (window > 0 and math.isfinite(largest)):
        raise JobError(f"window {window!r} and largest offset {largest!r} do not give a stop")
    values = fixture_values(bench, direction)
    early = kick_early(tau)
    step = spice_number(meta.max_step(tau, bench.options))
    stop = stop_time(early + abs(largest) + window)
    fragment = render("bare_point.cir", {**values, "step": step, "stop": spice_number(stop)})
    point = render("bare_kick_tb.cir", values)
    values = {**values, "step": step, "tearly": spice_number(early),
              "point": fragment.split("\n", 1)[1].rstrip("\n")}
    return values, {"point.cir": point, "cell.spice": bench.netlist}


def _window(tau, t_far):
    if not (tau > 0 and t_far > 0):
        raise JobError(f"tau {tau!r} and t_far {t_far!r} must be positive")
    return t_far + meta.WINDOW_TAUS * tau


def check_kicks(outcome):
    """Every point's kick times against its offset and the session's earlier kick."""
    where = outcome.job.name
    if "early" not in outcome.results:
        raise JobError(f"{where}: no time of the earlier kick")
    early = outcome.results["early"]
    for point in outcome.points:
        offset = point.values["offset"]
        for node, got, want in zip("AB", (point.values["tka"], point.values["tkb"]),
                                   kick_times(offset, early)):
            if abs(got - want) > 2 * math.ulp(want):
                raise JobError(f"{where}: point {point.key} kicks {node} at {got!r} s, its offset "
                               f"{offset!r} s puts it at {want!r} s")


# ------------------------------------------------------------------------------
# Far delay
# ------------------------------------------------------------------------------

def far_job(bench, direction, tau):
    """One session per kick direction: a single kick and the other FAR_TAUS tau later.

    The mirror point kicks B first and must end at the old value.
    """
    second = FAR_TAUS * tau
    values, files = kick_setup(bench, direction, tau, meta.WINDOW_TAUS * tau, second)
    control = render("bare_far.cir", {
        **values, "vectors": compose("p_offset", [second, -second]),
        "second": spice_number(second)})
    name = f"{bench.cell.name}/{bench.corner.name}/far_{direction}"
    return Job(name, bench.run / f"meta_far_{direction}", control, files=files,
               keys=["far", "mirror"], results=["early", "second"],
               columns=parse_columns(control, "decks/bare_far.cir"))


def far_value(outcome):
    """The far delay in seconds: the single kick's resolution, before the second kick."""
    where = outcome.job.name
    check_kicks(outcome)
    points = {point.key: point for point in outcome.points}
    if [point.key for point in outcome.points] != ["far", "mirror"]:
        raise JobError(f"{where}: points {[point.key for point in outcome.points]}, "
                       "not far and mirror")
    if "second" not in outcome.results:
        raise JobError(f"{where}: no time of the second kick")
    second = outcome.results["second"]
    far, mirror = points["far"], points["mirror"]
    if far.values["offset"] != second or mirror.values["offset"] != -second:
        raise JobError(f"{where}: offsets {far.values['offset']!r} and "
                       f"{mirror.values['offset']!r} s are not +-{second!r} s")
    if far.status != "new":
        raise JobError(f"{where}: the single kick did not resolve the pair ({far.status})")
    delay = far.values["delay"]
    if not 0 < delay < second:
        raise JobError(f"{where}: the pair resolved {delay / 1e-12:.4g} ps after the first "
                       f"kick, not before the second at {second / 1e-12:.4g} ps")
    if mirror.status != "old":
        raise JobError(f"{where}: with B kicked first the pair ended {mirror.status}, not old")
    return delay


# ------------------------------------------------------------------------------
# Balance search
# ------------------------------------------------------------------------------

def balance_job(bench, direction, tau, t_far):
    """One session per kick direction: bisect the offset, bracket centred on zero."""
    width = meta.bracket_width(tau)
    old_end, new_end = -width / 2, width / 2
    values, files = kick_setup(bench, direction, tau, _window(tau, t_far), new_end)
    control = render("bare_balance.cir", {
        **values, "old_end": spice_number(old_end), "new_end": spice_number(new_end),
        "bracket_stop": spice_number(meta.BRACKET_STOP),
        "halving_limit": str(meta.HALVING_LIMIT), "limit": str(meta.HALVING_LIMIT + 3)})
    name = f"{bench.cell.name}/{bench.corner.name}/balance_{direction}"
    return Job(name, bench.run / f"meta_balance_{direction}", control, files=files, keys=None,
               results=["early", "balance", "reason", "halvings"],
               columns=parse_columns(control, "decks/bare_balance.cir"))


def balance_values(outcome):
    """Balance offset, stop reason, halvings and last bracket, as meta gives them."""
    check_kicks(outcome)
    return meta.balance_values(outcome)


# ------------------------------------------------------------------------------
# Offset sweep
# ------------------------------------------------------------------------------

def sweep_job(bench, direction, balance, deltas, tau, t_far, side="new"):
    """One session per kick direction and side: the timed delay at each delta.

    The deltas come from meta.sweep_deltas, and the points read with
    meta.sweep_points or sweep_points here.
    """
    if side not in meta.SWEEP_PER_DECADE:
        raise JobError(f"unknown side {side!r}; use new or old")
    if not deltas or any(not delta > 0 for delta in deltas):
        raise JobError("sweep deltas must be positive")
    sign = 1 if side == "new" else -1
    largest = max(abs(balance + sign * delta) for delta in deltas)
    values, files = kick_setup(bench, direction, tau, _window(tau, t_far), largest)
    group = direction if side == "new" else f"{direction}_old"
    misses = meta.SWEEP_MISSES if side == "new" else len(deltas) + 1
    control = render("bare_sweep.cir", {
        **values, "vectors": compose("p_delta", deltas), "balance": spice_number(balance),
        "side_sign": "+" if side == "new" else "-", "group": group, "miss_limit": str(misses),
        "indices": " ".join(map(str, range(len(deltas))))})
    name = f"{bench.cell.name}/{bench.corner.name}/sweep_{group}"
    return Job(name, bench.run / f"meta_sweep_{group}", control, files=files,
               keys=[f"{group}-{k}" for k in range(len(deltas))] if side == "old" else None,
               results=["early"], columns=parse_columns(control, "decks/bare_sweep.cir"),
               cost=len(deltas))


def sweep_points(outcome, deltas, side="new"):
    """The points of one sweep session, with their kick times checked."""
    check_kicks(outcome)
    return meta.sweep_points(outcome, deltas, side)


# ------------------------------------------------------------------------------
# Direct window
# ------------------------------------------------------------------------------

def window_job(bench, direction, balance, t_far, resolution_times, low, high, tau):
    """One session per kick direction: the delta whose delay is t_far + t_r, per t_r."""
    if not 0 < low < high:
        raise JobError(f"window bracket {low!r} to {high!r} must be positive and increasing")
    if not resolution_times:
        raise JobError("no resolution times")
    largest = max(abs(balance + low), abs(balance + high))
    values, files = kick_setup(bench, direction, tau, _window(tau, t_far), largest)
    times = list(resolution_times)
    vectors = "\n".join([compose("p_time", times),
                         compose("p_target", [t_far + t_r for t_r in times])])
    control = render("bare_window.cir", {
        **values, "vectors": vectors, "balance": spice_number(balance),
        "t_far": spice_number(t_far), "low": spice_number(low), "high": spice_number(high),
        "times": str(len(times)), "ratio": f"{meta.WINDOW_RATIO:g}",
        # ngspice takes a vector of length one for a scalar, so found keeps two slots
        "slots": str(max(2, len(times))),
        "halving_limit": str(meta.HALVING_LIMIT),
        "limit": str(2 + len(times) * meta.HALVING_LIMIT + 1)})
    name = f"{bench.cell.name}/{bench.corner.name}/window_{direction}"
    results = ["early", "t_far"] + [f"{kind}{r}" for r in range(len(times))
                                    for kind in ("time", "delta")]
    return Job(name, bench.run / f"meta_window_{direction}", control, files=files, keys=None,
               results=results, columns=parse_columns(control, "decks/bare_window.cir"))


def window_values(outcome, side="new", partial=False):
    """The delta at each resolution time, with the kick times checked."""
    check_kicks(outcome)
    return meta.window_values(outcome, side, partial)
