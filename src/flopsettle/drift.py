# ==============================================================================
# drift.py : baselines, bounds and the drift gate
# ==============================================================================

import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import __version__, arcs, fit, liberty, metatable, tables

LEFT_OUT = metatable.LEFT_OUT
NOT_APPLICABLE = metatable.NOT_APPLICABLE

PS = 1e-12

NOMINAL = "nominal"

# sweep slew and load, grid points of the Liberty at every corner
SWEEP_TRANSITION_NS = arcs.SWEEP_TRANSITION / arcs.NS
SWEEP_LOAD_PF       = arcs.CONSTRAINT_LOAD / arcs.PF

# figure, Liberty arc (None where the metastability table gives it) and table
FIGURES = (
    ("tau_ic",       None,      None),
    ("tau_fit",      None,      None),
    ("t0",           None,      None),
    ("clock_q_rise", "delay",   "cell_rise"),
    ("clock_q_fall", "delay",   "cell_fall"),
    ("setup_rise",   "setup",   "rise_constraint"),
    ("setup_fall",   "setup",   "fall_constraint"),
    ("hold_rise",    "hold",    "rise_constraint"),
    ("hold_fall",    "hold",    "fall_constraint"),
)
NAMES = tuple(name for name, _, _ in FIGURES)
LIBERTY_NAMES = tuple(name for name, group, _ in FIGURES if group is not None)
TABLE_NAMES = ("tau_fit", "t0")

# record that a run's figure is read from
SOURCES = {"tau_ic": "resolution", **{name: "table" for name in TABLE_NAMES},
           **{name: "liberty" for name in LIBERTY_NAMES}}

# MTBF columns are left out with the table's figures under this name
MTBF_NAME = "log10_mtbf"

TIMING_TYPES = {
    "rise": {"delay": "rising_edge", "setup": "setup_rising", "hold": "hold_rising"},
    "fall": {"delay": "rising_edge", "setup": "setup_falling", "hold": "hold_falling"},
}

MTBF_UNIT = "log10(s)"
KEY_COLUMNS = ("cell", "options")
RUN_COLUMNS = ("liberty_run", "meta_run")
FIXED_COLUMNS = KEY_COLUMNS + RUN_COLUMNS + tuple(f"{name}[ps]" for name in NAMES)
_MTBF_COLUMN = re.compile(r"log10_mtbf_(\S+)\[log10\(s\)\]")
_TITLE = re.compile(r"# flopsettle (\S+) (baseline|figures), corner (\S+)")

BOUND_KEYS = {"percent", "floor_ps", "source", "reason"}


class DriftError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures of a run
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Key:
    cell: str
    corner: str
    options: str

    def __str__(self):
        return f"{self.cell} {self.corner} {self.options}"


@dataclass(frozen=True)
class Figures:
    key: Key
    tau_ic: float           # s
    tau_fit: float          # s
    t0: float               # s
    clock_q_rise: float     # s, cell_rise at the sweep's slew and load
    clock_q_fall: float     # s
    setup_rise: float       # s, at the sweep's clock and data slew
    setup_fall: float       # s
    hold_rise: float        # s
    hold_fall: float        # s
    log10_mtbf: dict        # condition name -> log10 s
    not_applicable: frozenset = frozenset()     # conditions that need a slave loop
    failed: dict = field(default_factory=dict)  # figure -> why its source cannot be compared
    liberty_run: str | None = None  # arcs run of the Liberty group, None where not read
    meta_run: str | None = None     # stage 5 run, or stage 4 where only tau_ic is read

    def value(self, name):
        return getattr(self, name)

    def runs(self):
        return (self.liberty_run, self.meta_run)


def pick(names):
    """The named figures in the order of NAMES."""
    names = list(names)
    unknown = [name for name in names if name not in NAMES]
    if unknown:
        raise DriftError(f"unknown figure {unknown[0]!r}; the figures are {', '.join(NAMES)}")
    if not names:
        raise DriftError("no figure to compare")
    return tuple(name for name in NAMES if name in names)


def log10_mtbf(row):
    """log10 MTBF by condition name of a metastability table row."""
    return {name: figures.log10_mtbf for name, figures in row.mtbf.items()
            if figures is not None}


# a Liberty figure of a cell without a Liberty view is written as this word
NO_VIEW = "none"


def liberty_values(library, path, cell):
    if cell.liberty is None:
        return {name: None for name, group, _ in FIGURES if group is not None}
    found = library["cells"][cell.name]["tables"]
    kinds = TIMING_TYPES.get(cell.capture_edge)
    if kinds is None:
        raise DriftError(f"{path}: {cell.name} has capture edge {cell.capture_edge!r}, "
                         "neither rise nor fall")
    values = {}
    for name, group, table_name in FIGURES:
        if group is None:
            continue
        pin = cell.output if group == "delay" else cell.data
        key = (pin, cell.clock, kinds[group], table_name)
        if key not in found:
            raise DriftError(f"{path}: {cell.name} has no {'/'.join(key)} table")
        try:
            if group == "delay":
                value = tables.entry(found[key], SWEEP_TRANSITION_NS, SWEEP_LOAD_PF)
            else:
                value = tables.bilinear(found[key], SWEEP_TRANSITION_NS, SWEEP_TRANSITION_NS)
        except tables.TableError as error:
            raise DriftError(f"{path}: {cell.name} {'/'.join(key)}: {error}") from None
        values[name] = value * arcs.NS
    return values


def read_liberty(path):
    """A Liberty file whose figures drift reads, in nanoseconds."""
    try:
        library = liberty.read_library(path)
    except liberty.LibertyError as error:
        raise DriftError(str(error)) from None
    if library["attributes"].get("time_unit") != "1ns":
        raise DriftError(f"{path}: time_unit is "
                         f"{library['attributes'].get('time_unit')!r}, not 1ns")
    return library


# ------------------------------------------------------------------------------
# Figure files
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Baseline:
    path: Path
    corner: str
    rows: dict              # cell -> Figures, nominal rows only, each naming its runs


def _text(value, where):
    if not math.isfinite(value):
        raise DriftError(f"{where} is {value}")
    return f"{value:.10g}"


def _has_view(row, where):
    """True where a row holds Liberty figures, which are all numbers or all none."""
    missing = [name for name in LIBERTY_NAMES if row.value(name) is None]
    if 0 < len(missing) < len(LIBERTY_NAMES):
        raise DriftError(f"{where}: {missing[0]}[ps] is {NO_VIEW}, but {row.key.cell} has a "
                         f"Liberty view, so every Liberty figure of its row must be a number")
    return not missing


def _run_texts(row, where):
    """The run columns of a row; a row without Liberty figures has no Liberty run."""
    texts = []
    for label, run, needed in (("Liberty run", row.liberty_run, _has_view(row, where)),
                               ("metastability run", row.meta_run, True)):
        if not needed:
            if run is not None:
                raise DriftError(f"{where}: a {label} ({run}) but no Liberty figures")
            texts.append(NO_VIEW)
        elif not isinstance(run, str) or not re.fullmatch(r"\S+", run) or run == NO_VIEW:
            raise DriftError(f"{where}: {label} {run!r} is missing, empty or holds a space")
        else:
            texts.append(run)
    return texts


def _write(path, rows, kind):
    path = Path(path)
    rows = list(rows)
    if not rows:
        raise DriftError(f"{path}: no rows to write")
    corners = sorted({row.key.corner for row in rows})
    if len(corners) != 1:
        raise DriftError(f"{path}: rows of more than one corner ({', '.join(corners)})")
    corner = corners[0]
    # a condition left out of a cell's table row is written as LEFT_OUT, and one
    # that the cell has no loop for as NOT_APPLICABLE
    conditions = []
    for row in rows:
        conditions += [name for name in list(row.log10_mtbf) + sorted(row.not_applicable)
                       if name not in conditions]

    header = list(FIXED_COLUMNS) + [f"log10_mtbf_{name}[{MTBF_UNIT}]" for name in conditions]
    lines = [f"# flopsettle {__version__} {kind}, corner {corner}", "\t".join(header)]
    seen = set()
    for row in rows:
        where = f"{path}: {row.key}"
        if kind == "baseline" and row.key.options != NOMINAL:
            raise DriftError(f"{where}: a baseline holds nominal rows only")
        if row.key in seen:
            raise DriftError(f"{where} appears twice")
        seen.add(row.key)
        cells = [row.key.cell, row.key.options] + _run_texts(row, where)
        cells += [NO_VIEW if row.value(name) is None and name in LIBERTY_NAMES
                  else _text(row.value(name) / PS, f"{where}: {name}") for name in NAMES]
        cells += [_text(row.log10_mtbf[name], f"{where}: log10 MTBF of {name}")
                  if name in row.log10_mtbf
                  else NOT_APPLICABLE if name in row.not_applicable else LEFT_OUT
                  for name in conditions]
        lines.append("\t".join(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_baseline(path, rows):
    """baselines/CORNER.tsv from the nominal figures of one corner, each row with its runs."""
    path = Path(path)
    rows = list(rows)
    corner = rows[0].key.corner if rows else None
    if corner is not None and path.name != f"{corner}.tsv":
        raise DriftError(f"{path}: the baseline of {corner} must be named {corner}.tsv")
    return _write(path, rows, "baseline")


def write_figures(path, rows):
    """Figures of one corner, under any option set, each row with its runs."""
    return _write(path, rows, "figures")


def _number(text, label, where):
    return metatable.finite(text, label, where, DriftError)


def _read(path, kind):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise DriftError(f"{path}: no {kind} file") from None

    # title and header
    title = _TITLE.fullmatch(lines[0]) if lines else None
    if not title or title.group(2) != kind:
        raise DriftError(f"{path}:1: first line is not the {kind} title comment")
    corner = title.group(3)
    header = lines[1].split("\t") if len(lines) > 1 else []
    if tuple(header[:len(FIXED_COLUMNS)]) != FIXED_COLUMNS:
        missing = [name for name in FIXED_COLUMNS if name not in header]
        raise DriftError(f"{path}:2: header does not start with the figure columns "
                         f"(missing {missing[:3]}, got {header[:len(FIXED_COLUMNS)]})")
    conditions = []
    for label in header[len(FIXED_COLUMNS):]:
        match = _MTBF_COLUMN.fullmatch(label)
        if not match:
            raise DriftError(f"{path}:2: unknown column {label!r}")
        if match.group(1) in conditions:
            raise DriftError(f"{path}:2: column {label!r} appears twice")
        conditions.append(match.group(1))

    # rows
    rows = {}
    for number, line in enumerate(lines[2:], 3):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        cells = line.split("\t")
        if len(cells) != len(header):
            raise DriftError(f"{where}: {len(cells)} columns, the header has {len(header)}")
        cell, options = (text.strip() for text in cells[:2])
        if not cell or not options:
            raise DriftError(f"{where}: no cell name or option set")
        if kind == "baseline" and options != NOMINAL:
            raise DriftError(f"{where}: option set {options}; a baseline holds nominal rows only")
        key = Key(cell, corner, options)
        if key in rows:
            raise DriftError(f"{where}: {cell} {options} appears twice")
        first = len(KEY_COLUMNS) + len(RUN_COLUMNS)
        values = {name: None if text == NO_VIEW and name in LIBERTY_NAMES
                  else _number(text, label, where) * PS
                  for name, label, text in zip(NAMES, header[first:], cells[first:])}
        runs = [None if text.strip() == NO_VIEW else text.strip()
                for text in cells[len(KEY_COLUMNS):first]]
        tail = list(zip(conditions, header[len(FIXED_COLUMNS):], cells[len(FIXED_COLUMNS):]))
        mtbf = {name: _number(text, label, where) for name, label, text in tail
                if text not in (LEFT_OUT, NOT_APPLICABLE)}
        not_applicable = frozenset(name for name, _, text in tail if text == NOT_APPLICABLE)
        row = Figures(key, log10_mtbf=mtbf, not_applicable=not_applicable,
                      liberty_run=runs[0], meta_run=runs[1], **values)
        _run_texts(row, where)
        rows[key] = row

    if not rows:
        raise DriftError(f"{path}: no rows")
    return corner, rows


def read_baseline(path):
    """The strict reader of baselines/CORNER.tsv."""
    path = Path(path)
    corner, rows = _read(path, "baseline")
    if path.name != f"{corner}.tsv":
        raise DriftError(f"{path}:1: baseline of corner {corner} in a file not named "
                         f"{corner}.tsv")
    return Baseline(path, corner, {key.cell: row for key, row in rows.items()})


def read_baselines(folder):
    """Every baseline under folder, one per corner."""
    paths = sorted(Path(folder).glob("*.tsv"))
    if not paths:
        raise DriftError(f"{folder}: no baseline files")
    return [read_baseline(path) for path in paths]


def read_figures(path):
    """A figures file; returns its rows in file order."""
    _, rows = _read(path, "figures")
    return list(rows.values())


# ------------------------------------------------------------------------------
# Bounds
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bound:
    figure: str
    relative: float         # share of the baseline value
    floor: float | None     # s, when the bound has an absolute part
    source: str
    reason: str

    def limit(self, baseline):
        """The relative bound at a baseline value."""
        if self.floor is None:
            return self.relative
        return max(self.relative, self.floor / abs(baseline))


def _header_line(text, name):
    for number, line in enumerate(text.splitlines(), 1):
        if line.split("#", 1)[0].strip().replace(" ", "") == f"[{name}]":
            return number
    return None


def _bound_number(table, key, where):
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DriftError(f"{where}: {key} is not a number ({value!r})")
    if value <= 0:
        raise DriftError(f"{where}: {key} {value!r} is not positive")
    return float(value)


def read_bounds(path):
    """baselines/bounds.toml: one table per figure, each with its reason."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError:
        raise DriftError(f"{path}: no bounds file") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DriftError(f"{path}: {error}") from None

    unknown = [name for name in data if name not in NAMES]
    if unknown:
        line = _header_line(text, unknown[0])
        raise DriftError(f"{path}:{line or 1}: {unknown[0]!r} is not a bounded figure "
                         f"({', '.join(NAMES)})")
    bounds = {}
    for name in NAMES:
        if name not in data:
            raise DriftError(f"{path}: no bound for {name}")
        table = data[name]
        where = f"{path}:{_header_line(text, name) or 1}: [{name}]"
        if not isinstance(table, dict):
            raise DriftError(f"{where} is not a table")
        extra = sorted(set(table) - BOUND_KEYS)
        if extra:
            raise DriftError(f"{where}: unknown key {extra[0]!r}")
        for key in ("percent", "source", "reason"):
            if key not in table:
                raise DriftError(f"{where}: no {key}")
        for key in ("source", "reason"):
            if not isinstance(table[key], str) or not table[key].strip():
                raise DriftError(f"{where}: {key} is empty or not text")
        relative = _bound_number(table, "percent", where) / 100
        floor = _bound_number(table, "floor_ps", where) * PS if "floor_ps" in table else None
        bounds[name] = Bound(name, relative, floor, table["source"].strip(),
                             " ".join(table["reason"].split()))
    return bounds


# ------------------------------------------------------------------------------
# Drift
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Drift:
    key: Key
    figure: str
    baseline: float         # s
    new: float              # s
    drift: float            # change over the baseline's magnitude
    bound: float            # relative

    @property
    def excess(self):
        return abs(self.drift) - self.bound

    @property
    def flagged(self):
        return self.excess > 0


@dataclass(frozen=True)
class MtbfDrift:
    key: Key
    condition: str
    baseline: float | None  # log10 s, None where the baseline lacks the condition
    new: float | None       # log10 s, None where the run lacks it

    @property
    def decades(self):
        if self.baseline is None or self.new is None:
            return None
        return self.new - self.baseline


@dataclass(frozen=True)
class Failure:
    key: Key
    figure: str
    reason: str


@dataclass(frozen=True)
class DriftResult:
    drifts: tuple           # Drift, every compared row and figure
    mtbf: tuple             # MtbfDrift, printed without a bound
    not_compared: tuple     # (Key, baseline path) of rows outside the run
    worst: Drift | None     # None when every compared figure failed on its source
    passed: bool
    failed: tuple = ()          # Failure, figures whose source cannot be compared
    left_out: tuple = ()        # figure names outside the comparison
    mtbf_failed: tuple = ()     # Key of rows whose table figures failed
    runs: tuple = ()            # (Key, baseline row's runs, new row's runs) of each row

    @property
    def flagged(self):
        return tuple(drift for drift in self.drifts if drift.flagged)


@dataclass(frozen=True)
class CornerSummary:
    corner: str
    rows: int               # declared rows of the corner
    figures: int            # figures compared with a bound
    failed: int             # figures failed on their source
    worst: Drift | None     # the largest excess of the corner, None when nothing was compared

    @property
    def passed(self):
        return self.failed == 0 and self.worst is not None and self.worst.excess <= 0


def corner_summaries(result):
    """One summary of every corner of the declared rows, in the rows' order."""
    corners = list(dict.fromkeys(key.corner for key, _, _ in result.runs))
    summaries = []
    for corner in corners:
        drifts = [drift for drift in result.drifts if drift.key.corner == corner]
        summaries.append(CornerSummary(
            corner, sum(key.corner == corner for key, _, _ in result.runs), len(drifts),
            sum(item.key.corner == corner for item in result.failed),
            max(drifts, key=lambda drift: drift.excess) if drifts else None))
    return summaries


def _baselines_by_corner(baselines):
    if isinstance(baselines, Baseline):
        baselines = [baselines]
    found = {}
    for baseline in baselines:
        if baseline.corner in found:
            raise DriftError(f"{baseline.path}: a second baseline of {baseline.corner} "
                             f"beside {found[baseline.corner].path}")
        found[baseline.corner] = baseline
    return found


def compare(rows, baselines, bounds, figures=NAMES):
    """Drift of exactly the declared rows and figures against the nominal baseline rows.

    Every row, nominal or a variant, is compared with the baseline's nominal
    row of its cell and corner. The verdict comes from the largest excess of
    drift over bound among all rows and figures, and a figure that a row
    marks as failed on its source fails the verdict. The MTBF is compared
    with the table's figures.
    """
    figures = pick(figures)
    rows = list(rows)
    if not rows:
        raise DriftError("no declared rows to compare")
    keys = [row.key for row in rows]
    if len(set(keys)) != len(keys):
        twice = next(key for key in keys if keys.count(key) > 1)
        raise DriftError(f"{twice} is declared twice")
    missing = [name for name in NAMES if name not in bounds]
    if missing:
        raise DriftError(f"no bound for {', '.join(missing)}")
    by_corner = _baselines_by_corner(baselines)

    table = [name for name in TABLE_NAMES if name in figures]
    drifts, failed, mtbf, mtbf_failed, runs, used = [], [], [], [], [], set()
    for row in rows:
        key = row.key
        baseline = by_corner.get(key.corner)
        if baseline is None:
            raise DriftError(f"{key}: no baseline of corner {key.corner}")
        reference = baseline.rows.get(key.cell)
        if reference is None:
            raise DriftError(f"{key}: {baseline.path} has no row for {key.cell}")
        used.add((key.corner, key.cell))
        runs.append((key, reference.runs(), row.runs()))

        # bounded figures
        for name in figures:
            if name in row.failed:
                failed.append(Failure(key, name, row.failed[name]))
                continue
            old, new = reference.value(name), row.value(name)
            if old is None and new is None:
                continue
            if old is None or new is None:
                raise DriftError(f"{key}: {name} has a value in only one of the run and "
                                 f"{baseline.path}")
            if old == 0:
                raise DriftError(f"{key}: baseline {name} in {baseline.path} is zero, so its "
                                 "relative drift is undefined")
            drifts.append(Drift(key, name, old, new, (new - old) / abs(old),
                                bounds[name].limit(old)))

        # MTBF, printed only
        if not table:
            continue
        if any(name in row.failed for name in table):
            mtbf_failed.append(key)
            continue
        conditions = [name for name in list(row.log10_mtbf) + [
                          name for name in reference.log10_mtbf if name not in row.log10_mtbf]
                      if name not in row.not_applicable | reference.not_applicable]
        mtbf += [MtbfDrift(key, name, reference.log10_mtbf.get(name), row.log10_mtbf.get(name))
                 for name in conditions]

    not_compared = tuple((reference.key, baseline.path)
                         for corner, baseline in sorted(by_corner.items())
                         for cell, reference in baseline.rows.items()
                         if (corner, cell) not in used)
    if not drifts and not failed:
        raise DriftError(f"nothing to compare: no declared row has a value of "
                         f"{', '.join(figures)}")
    worst = max(drifts, key=lambda drift: drift.excess) if drifts else None
    passed = not failed and worst.excess <= 0
    left_out = tuple(name for name in NAMES if name not in figures)
    if not table:
        left_out += (MTBF_NAME,)
    return DriftResult(tuple(drifts), tuple(mtbf), not_compared, worst, passed, tuple(failed),
                       left_out, tuple(mtbf_failed), tuple(runs))


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _table(header, body):
    widths = [max(len(line[i]) for line in [header] + body) for i in range(len(header))]
    return ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
            for line in [header] + body]


def _percent(value):
    return f"{100 * value:+.3f}"


def describe(drift):
    return (f"{drift.key} {drift.figure}: {drift.baseline / PS:.6g} ps to {drift.new / PS:.6g} "
            f"ps, drift {_percent(drift.drift)}% against {100 * drift.bound:.3f}%")


def format_report(result):
    """The drift report, ending with the verdict line."""
    lines = []
    body = [[drift.key.cell, drift.key.corner, drift.key.options, drift.figure,
             f"{drift.baseline / PS:.6g}", f"{drift.new / PS:.6g}", _percent(drift.drift),
             f"{100 * drift.bound:.3f}", _percent(drift.excess),
             "FLAGGED" if drift.flagged else ""] for drift in result.drifts]
    lines += _table(["cell", "corner", "options", "figure", "baseline[ps]", "new[ps]",
                     "drift[%]", "bound[%]", "excess[%]", ""], body)

    # runs behind both sides of every compared row; none where no record was read
    lines += ["", "runs of the compared rows:"]
    body = [[key.cell, key.corner, key.options,
             *(NO_VIEW if run is None else run for run in old + new)]
            for key, old, new in result.runs]
    lines += _table(["cell", "corner", "options", "baseline Liberty", "baseline meta",
                     "new Liberty", "new meta"], body)

    # MTBF without a bound
    if MTBF_NAME not in result.left_out:
        lines += ["", "log10 MTBF drift, printed without a bound:"]
        body = [[item.key.cell, item.key.corner, item.key.options, item.condition,
                 "none" if item.baseline is None else f"{item.baseline:.4f}",
                 "none" if item.new is None else f"{item.new:.4f}",
                 "none" if item.decades is None else f"{item.decades:+.4f}"]
                for item in result.mtbf]
        if body or not result.mtbf_failed:
            lines += _table(["cell", "corner", "options", "condition", "baseline[log10(s)]",
                             "new[log10(s)]", "drift[decades]"], body)
        lines += [f"  {key}: not compared, its metastability table figures failed"
                  for key in result.mtbf_failed]

    if result.left_out:
        lines += ["", f"figures left out of the comparison: {', '.join(result.left_out)}"]
    if result.failed:
        lines += ["", f"figures failed on their source: {len(result.failed)}"]
        lines += [f"  {item.key} {item.figure} not compared, {item.reason}"
                  for item in result.failed]

    lines += ["", f"baseline rows outside the run, not compared: {len(result.not_compared)}"]
    lines += [f"  {key} ({path})" for key, path in result.not_compared]

    # one line a corner
    lines += [""]
    for summary in corner_summaries(result):
        state = "passed" if summary.passed else "FAILED"
        worst = ("no figure compared" if summary.worst is None else
                 f"worst {summary.worst.key.cell} {summary.worst.key.options} "
                 f"{summary.worst.figure} {_percent(summary.worst.drift)}% against "
                 f"{100 * summary.worst.bound:.3f}%")
        failed = f", {summary.failed} failed on their source" if summary.failed else ""
        lines += [f"corner {summary.corner}: {state}, {summary.rows} rows, {summary.figures} "
                  f"figures{failed}, {worst}"]

    flagged = result.flagged
    lines += ["", f"flagged: {len(flagged)}"]
    lines += [f"  {describe(drift)}" for drift in flagged]
    worst = result.worst
    if worst is None:
        lines += ["worst: none, every compared figure failed on its source"]
    else:
        lines += [f"worst: {describe(worst)}, excess {_percent(worst.excess)}%"]

    verdict = "PASS" if result.passed else "FAIL"
    failed = f", {len(result.failed)} failed on their source" if result.failed else ""
    named = f", worst {worst.key} {worst.figure}" if worst else ""
    lines += [f"drift {verdict}: {len(flagged)} of {len(result.drifts)} figures past their "
              f"bound{failed}{named}"]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# T0 sensitivity to tau
# ------------------------------------------------------------------------------

def delta_c_sensitivity(line):
    """d ln(delta_c) / d ln(tau) of a fit line held at the middle of its region.

    The line passes through t_mid at the region's middle in ln delta, so
    ln delta_c = (t_mid - t_far) / tau + ln delta_mid.
    """
    middle = math.sqrt(line.top * line.bottom)
    return -(line.delay(middle) - line.t_far) / line.tau


def t0_sensitivity(sweep):
    """d ln(T0) / d ln(tau) of a sweep fit, both lines' tau changed alike."""
    lines = [sweep.lines[direction] for direction in fit.DIRECTIONS]
    total = sum(line.delta_c for line in lines)
    return sum(line.delta_c * delta_c_sensitivity(line) for line in lines) / total
