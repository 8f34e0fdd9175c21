# ==============================================================================
# unseen.py : setup and hold off the grid, against new searches
# ==============================================================================

import dataclasses
import math
from dataclasses import dataclass

from . import arcs, config, crosscheck, engine, flow, gridcheck, latch, liberty, sync, tables
from .arcs import NS

# (clock, data) transitions in ns, off the constraint grid of corners.toml:
# 0.16 ns in both axes and in each axis alone, 0.2 ns in both axes, 1.3 ns in
# the last interval, the clock alone at the midpoints of two of its intervals
# with the data at a grid point, where the searches of "Setup and hold at the
# midpoints of their intervals" lay furthest from the tables at tt_025C_1v80
# and ss_n40C_1v60, and the metastability sweep's conditions, a grid point
POINTS = (
    ("both off",      0.16,                       0.16),
    ("clock off",     0.16,                       0.01),
    ("data off",      0.01,                       0.16),
    ("both at 0.2",   0.2,                        0.2),
    ("last interval", 1.3,                        1.3),
    ("clock upper",   0.558635,                   0.01),
    ("clock last",    1.28768575,                 config.SWEEP_TRANSITION_NS),
    ("sweep",         config.SWEEP_TRANSITION_NS, config.SWEEP_TRANSITION_NS),
)

CONSTRAINTS = crosscheck.CONSTRAINTS

# the searches of each cell kind, as its arcs stage runs them: the node timed,
# the prefix deck and the maximum step of a point; a latch has searches of its own
SEARCHES = {"ff": ("q", arcs.store_prefix, arcs.CONSTRAINT_STEP),
            "sync": (sync.FIRST_OUTPUT, sync.held_prefix, arcs.ARC_STEP),
            "latch": None}


class UnseenError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    cell: str
    kind: str           # setup or hold
    edge: str           # data edge
    point: str
    clock_ns: float
    data_ns: float
    table_ns: float     # the Liberty table read between its points
    ngspice_ns: float   # a new search there

    @property
    def error_ns(self):
        return self.table_ns - self.ngspice_ns

    @property
    def allowed_ns(self):
        return gridcheck.allowed(self.ngspice_ns)

    @property
    def over(self):
        """The table's distance from the search as a multiple of its bound."""
        return abs(self.error_ns) / self.allowed_ns

    @property
    def passed(self):
        return (math.isfinite(self.table_ns) and math.isfinite(self.ngspice_ns)
                and abs(self.error_ns) <= self.allowed_ns)

    @property
    def optimistic(self):
        # a setup or hold below the cell's own lets a later or earlier data
        # edge through in STA
        return self.error_ns < 0

    @property
    def figure(self):
        return f"{self.kind}/{self.edge}_constraint, {self.point}"


def table_values(path, cells, points=POINTS):
    """Each cell's constraint tables read at every point, in ns, keyed by
    (cell, kind, edge, point)."""
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise UnseenError(str(error)) from None
    values = {}
    for cell in cells:
        entry = library["cells"].get(cell.name)
        if entry is None:
            raise UnseenError(f"{path}: no cell {cell.name}")
        sense = "falling" if cell.capture_edge == "fall" else "rising"
        for kind, edge in CONSTRAINTS:
            key = (cell.data, cell.clock, f"{kind}_{sense}", f"{edge}_constraint")
            table = entry["tables"].get(key)
            if table is None or table.index_2 is None:
                raise UnseenError(f"{path}: cell {cell.name} pin {cell.data} {key[2]} {key[3]} "
                                  "2-D table not found")
            for name, clock, data in points:
                try:
                    value = tables.bilinear(table, clock, data)
                except tables.TableError as error:
                    raise UnseenError(f"{path}: cell {cell.name} {key[2]} {key[3]}: "
                                      f"{error}") from None
                if not math.isfinite(value):
                    raise UnseenError(f"{path}: cell {cell.name} {key[2]} {key[3]} reads {value} "
                                      f"at {name}")
                values[(cell.name, kind, edge, name)] = value
    return values


def cases(edge, points=POINTS):
    """The search cases of one data edge, each point on its own row and column."""
    return [(edge, k, k, clock * NS, data * NS) for k, (_, clock, data) in enumerate(points)]


def plan(bench, values, points=POINTS):
    """One search session per constraint and data edge, each bracket centred on
    the table's value."""
    if bench.cell.kind not in SEARCHES:
        raise UnseenError(f"cell {bench.cell.name} is of kind {bench.cell.kind}, which has no "
                          "search here")
    jobs = {}
    for kind, edge in CONSTRAINTS:
        seeds = [values[(bench.cell.name, kind, edge, name)] * NS for name, _, _ in points]
        if bench.cell.kind == "latch":
            jobs[(kind, edge)] = latch.constraint_job(bench, kind, edge, None,
                                                      cases=cases(edge, points), seeds=seeds,
                                                      label="unseen")
            continue
        timed, prefix, step = SEARCHES[bench.cell.kind]
        jobs[(kind, edge)] = arcs.constraint_job(
            bench, kind, edge, None, timed=timed, prefix=prefix, cases=cases(edge, points),
            seeds=seeds, label="unseen", step=step)
    return jobs


def searched_values(cell, kind, outcome, found, vdd):
    """The constraints of a session's cases, in seconds."""
    if cell.kind != "latch":
        return arcs.constraint_values(outcome, found)
    if kind == "setup":
        return latch.setup_values(outcome, found)
    return latch.hold_values(outcome, found, vdd)


def rows_of(cell, jobs, outcomes, values, vdd, points=POINTS):
    rows = []
    for kind, edge in CONSTRAINTS:
        job, found = jobs[(kind, edge)]
        if job.name not in outcomes:
            raise UnseenError(f"{job.name}: no outcome")
        try:
            searched = searched_values(cell, kind, outcomes[job.name], found, vdd)
        except engine.JobError as error:
            raise UnseenError(str(error)) from None
        for (name, clock, data), value in zip(points, searched):
            rows.append(Row(cell.name, kind, edge, name, clock, data,
                            values[(cell.name, kind, edge, name)], value / NS))
    return rows


def report_path(setup, corner):
    return flow.build_dir(setup) / "reports" / corner.name / "unseen.tsv"


def run(setup, corner, cells, workers=None):
    """Search every constraint of the corner's flip-flops, latches and synchronizer
    at the points off the grid, and write the report."""
    report = report_path(setup, corner)
    report.unlink(missing_ok=True)
    checked = [cell for cell in cells if cell.kind in SEARCHES]
    if not checked:
        raise UnseenError("no flip-flop, latch or synchronizer cell to search")
    path = flow.liberty_path(setup, corner)
    values = table_values(path, checked)
    try:
        windows = crosscheck.library_windows(path, checked)
    except crosscheck.CrossCheckError as error:
        raise UnseenError(str(error)) from None

    plans = {}
    for cell in checked:
        try:
            bench = flow.make_bench(setup, corner, cell)
        except flow.StageError as error:
            raise UnseenError(str(error)) from None
        bench = dataclasses.replace(bench, windows=windows[cell.name])
        plans[cell.name] = plan(bench, values)
    jobs = [job for jobs in plans.values() for job, _ in jobs.values()]
    try:
        outcomes = engine.run_jobs(jobs, workers, "unseen")
    except engine.JobError as error:
        raise UnseenError(f"searches off the grid failed:\n{error}") from None

    rows = [row for cell in checked
            for row in rows_of(cell, plans[cell.name], outcomes, values, corner.vdd)]
    write_report(report, rows)
    return rows


def _ps(value):
    return "-" if not math.isfinite(value) else f"{1000 * value:.2f}"


def _line(row):
    return [row.cell, row.figure, f"{row.clock_ns:g}", f"{row.data_ns:g}", _ps(row.table_ns),
            _ps(row.ngspice_ns), _ps(row.error_ns), _ps(row.allowed_ns),
            "pass" if row.passed else ("FAIL, optimistic" if row.optimistic else "FAIL")]


HEADER = ("cell", "figure", "clock_ns", "data_ns", "table_ps", "ngspice_ps", "error_ps",
          "allowed_ps", "result")


def write_report(path, rows):
    lines = ["\t".join(HEADER)] + ["\t".join(_line(row)) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def format_rows(rows):
    """The rows as an aligned text table."""
    body = [_line(row) for row in rows]
    widths = [max(len(line[i]) for line in [HEADER] + body) for i in range(len(HEADER))]
    return "\n".join("  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
                     for line in [HEADER] + body)
