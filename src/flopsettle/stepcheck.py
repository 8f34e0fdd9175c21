# ==============================================================================
# stepcheck.py : the breakpoint step of a slow corner against 0.5 ps throughout
# ==============================================================================
# The breakpoint step (flopsettle.meta.burst_lines and step_cap) stands at a
# corner only where, on at least MIN_POINTS sweep points spread over the
# region, it gives the delays of the fixed 0.5 ps step within LIMIT_TAU of
# tau and no erratic point (flopsettle architecture, Section 5.3). Each step
# finds its own balance point, because the step grid at the edges moves it:
# at tt_025C_1v80 the burst moved it by 4.6e-17 to 1.4e-15 s with the same
# 0.5 ps cap (comparison run run-20261221T105100Z), and a shift of 1e-15 s
# moves the delay at 1e-16 s by tau ln 11. The comparison runs the balance
# search with the breakpoint step, then with the fixed step in a bracket of
# FIXED_BRACKET around that, then the same deltas from each step's own
# balance point, one session each.

import dataclasses
import json
import math
from dataclasses import dataclass

from . import engine, fit, flow, meta

LIMIT_TAU  = 0.002
MIN_POINTS = 10

# the compared deltas, evenly in ln(delta) from the sweep's top down to
# BOTTOM_DELTA, which lies inside the fit region of every direction of CI's
# sample at tt_025C_1v80 but the dfxtp_1 fall direction's, which ends at
# 2.03e-15 s ("Sweep step at tt_025C_1v80", Section 1)
POINTS       = 12
BOTTOM_DELTA = 1e-16

# the fixed step's balance search brackets the breakpoint step's balance point
FIXED_BRACKET = 2e-12


class StepCheckError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    delta: float                # s
    reference: str              # status of the point with the fixed step, or "missing"
    candidate: str              # with the breakpoint step
    reference_delay: float | None
    candidate_delay: float | None

    @property
    def erratic(self):
        return self.reference != "new" or self.candidate != "new"

    @property
    def difference(self):
        if self.erratic:
            return None
        return self.candidate_delay - self.reference_delay


@dataclass(frozen=True)
class Comparison:
    cell: str
    direction: str
    tau: float                  # s, tau_ic of the master loop
    pairs: tuple

    @property
    def erratic(self):
        return tuple(pair for pair in self.pairs if pair.erratic)

    @property
    def worst(self):
        """The pair of the largest difference in size, None when none compares."""
        compared = [pair for pair in self.pairs if not pair.erratic]
        return max(compared, key=lambda pair: abs(pair.difference)) if compared else None

    @property
    def kept(self):
        worst = self.worst
        return (len(self.pairs) >= MIN_POINTS and not self.erratic and worst is not None
                and abs(worst.difference) <= LIMIT_TAU * self.tau)


def compared_deltas(tau, count=POINTS):
    """The compared deltas, from the sweep's top down to BOTTOM_DELTA."""
    top = max(meta.SWEEP_TOP, meta.SWEEP_TOP_TAUS * tau)
    high, low = math.log(top), math.log(BOTTOM_DELTA)
    return [math.exp(high + (low - high) * k / (count - 1)) for k in range(count)]


def _by_delta(points, deltas, where):
    """Status and delay of each planned delta; a point past the plan fails."""
    found = {}
    for number, point in enumerate(points):
        if number >= len(deltas):
            raise StepCheckError(f"{where}: {len(points)} points for {len(deltas)} deltas")
        delay = point.values.get("delay")
        if point.status == "new" and not (isinstance(delay, float) and delay > 0):
            raise StepCheckError(f"{where}: point {point.key} captured with no delay")
        found[number] = (point.status, delay if point.status == "new" else None)
    return [found.get(number, ("missing", None)) for number in range(len(deltas))]


def compare(cell, direction, tau, deltas, reference, candidate):
    """The comparison of one direction from both sessions' points in order; a
    point that one session did not reach counts as missing, an erratic point."""
    if not tau > 0:
        raise StepCheckError(f"{cell} {direction}: tau {tau!r} is not positive")
    if not deltas:
        raise StepCheckError(f"{cell} {direction}: no deltas")
    fixed = _by_delta(reference, deltas, f"{cell} {direction} fixed step")
    burst = _by_delta(candidate, deltas, f"{cell} {direction} breakpoint step")
    pairs = tuple(Pair(delta, a[0], b[0], a[1], b[1])
                  for delta, a, b in zip(deltas, fixed, burst))
    return Comparison(cell, direction, tau, pairs)


def corner_kept(comparisons):
    """The breakpoint step stands at a corner only where every direction kept it."""
    comparisons = list(comparisons)
    return bool(comparisons) and all(item.kept for item in comparisons)


# ------------------------------------------------------------------------------
# Sessions and record
# ------------------------------------------------------------------------------

def record_path(setup, corner):
    return flow.build_dir(setup) / "stepcheck" / f"{corner.name}.json"


def run(setup, corner, cells, workers=None, run=None):
    """Both steps at the compared deltas of every cell and direction; writes the
    record and returns the comparisons."""
    run = run or flow.run_id()
    plans, benches = {}, {}
    for cell in cells:
        if cell.kind in ("bare", "comb"):
            raise StepCheckError(f"cell {cell.name} is of kind {cell.kind}; the comparison "
                                 "runs the cells of a Liberty setup time")
        _, master, _ = flow._resolution(setup, corner, cell)
        t_far, setup_time = flow._liberty_figures(setup, corner, cell)
        fixed = flow.make_bench(setup, corner, cell)
        burst = dataclasses.replace(fixed, breakpoints=True,
                                    run=fixed.run.with_name(f"{cell.name}_breakpoint"))
        fixed = dataclasses.replace(fixed, breakpoints=False)
        benches[cell.name] = (fixed, burst)
        plans[cell.name] = {"tau": master.tau, "t_far": t_far, "setup": setup_time}

    def wave(stage, jobs):
        outcomes, failed = flow.run_cells(stage, jobs, workers)
        if failed:
            name = next(iter(failed))
            raise StepCheckError(f"cell {name}: {failed[name]}")
        return outcomes

    # each step's own balance point, the fixed step's near the breakpoint step's
    for mode, index in (("breakpoint", 1), ("fixed", 0)):
        jobs = {}
        for name, plan in plans.items():
            jobs[name] = []
            for d in fit.DIRECTIONS:
                if mode == "breakpoint":
                    center, width = plan["setup"][d], None
                else:
                    center, width = plan["balance"]["breakpoint"][d]["balance"], FIXED_BRACKET
                jobs[name].append(meta.balance_job(benches[name][index], d, center, plan["tau"],
                                                   plan["t_far"][d], label=f"step_{mode}",
                                                   width=width))
        outcomes = wave(f"balance {mode}", jobs)
        for name, plan in plans.items():
            plan.setdefault("balance", {})[mode] = {
                d: meta.balance_values(outcomes[job.name])
                for d, job in zip(fit.DIRECTIONS, jobs[name])}

    jobs, keys = {}, {}
    for name, plan in plans.items():
        deltas = plan["deltas"] = compared_deltas(plan["tau"])
        jobs[name] = []
        for d in fit.DIRECTIONS:
            for mode, bench in zip(("fixed", "breakpoint"), benches[name]):
                job = meta.sweep_job(bench, d, plan["balance"][mode][d]["balance"], deltas,
                                     plan["tau"], plan["t_far"][d], label=f"step_{mode}")
                jobs[name].append(job)
                keys[(name, d, mode)] = job
    outcomes = wave("sweep", jobs)

    comparisons, record = [], {"corner": corner.name, "run": run, "limit_tau": LIMIT_TAU,
                               "min_points": MIN_POINTS, "cells": {}}
    for name, plan in plans.items():
        entry = record["cells"][name] = {"tau_ic": plan["tau"], "directions": {}}
        for d in fit.DIRECTIONS:
            sessions = {mode: outcomes[keys[(name, d, mode)].name]
                        for mode in ("fixed", "breakpoint")}
            item = compare(name, d, plan["tau"], plan["deltas"], sessions["fixed"].points,
                           sessions["breakpoint"].points)
            comparisons.append(item)
            entry["directions"][d] = {
                "balance": {mode: plan["balance"][mode][d]["balance"]
                            for mode in ("fixed", "breakpoint")},
                "kept": item.kept,
                "pairs": [dataclasses.asdict(pair) for pair in item.pairs],
                "analysis_s": {mode: outcome.analysis_s for mode, outcome in sessions.items()},
                "transients": {mode: outcome.transients for mode, outcome in sessions.items()}}
    record["kept"] = corner_kept(comparisons)
    path = record_path(setup, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return comparisons, path


# ------------------------------------------------------------------------------
# The committed comparison
# ------------------------------------------------------------------------------

def committed_path(setup, corner_name):
    """The comparison record committed beside its report."""
    return setup.root / "reports" / f"meta_step_{corner_name}.json"


def read_comparisons(path):
    """The comparisons of a record, judged again from its pairs."""
    try:
        record = json.loads(path.read_text())
    except OSError:
        raise StepCheckError(f"{path}: no comparison of the breakpoint step") from None
    except json.JSONDecodeError as error:
        raise StepCheckError(f"{path}:{error.lineno}: the comparison does not parse") from None
    comparisons = []
    try:
        for name, entry in record["cells"].items():
            for direction, item in entry["directions"].items():
                pairs = tuple(Pair(float(p["delta"]), str(p["reference"]), str(p["candidate"]),
                                   p["reference_delay"], p["candidate_delay"])
                              for p in item["pairs"])
                for pair in pairs:
                    for status, delay in ((pair.reference, pair.reference_delay),
                                          (pair.candidate, pair.candidate_delay)):
                        if status == "new" and not (isinstance(delay, float)
                                                    and math.isfinite(delay) and delay > 0):
                            raise StepCheckError(f"{path}: {name} {direction}: a new point at "
                                                 f"{pair.delta:.3g} s has no delay")
                comparisons.append(Comparison(name, direction, float(entry["tau_ic"]), pairs))
    except (KeyError, TypeError, ValueError, AttributeError):
        raise StepCheckError(f"{path}: the comparison is out of shape") from None
    return comparisons


def require_kept(setup, corner):
    """Fail unless the committed comparison of the corner kept the breakpoint step."""
    path = committed_path(setup, corner.name)
    comparisons = read_comparisons(path)
    if not corner_kept(comparisons):
        missed = [f"{item.cell} {item.direction}" for item in comparisons if not item.kept]
        raise StepCheckError(f"{path}: the breakpoint step did not keep the fixed step's "
                             f"delays ({', '.join(missed) or 'no direction compared'}), so "
                             f"{corner.name} keeps the 0.5 ps step; take it out of "
                             "[meta_step] breakpoint")
