# ==============================================================================
# metatable.py : metastability table of one corner
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import __version__, mtbf

PS = 1e-12

# name, unit, size of the unit in SI and kind of value
COLUMNS = (
    ("tau_ic",          "ps",       PS,     "number"),
    ("tau_fit",         "ps",       PS,     "number"),
    ("tau_difference",  "%",        None,   "difference"),
    ("tau_rise",        "ps",       PS,     "number"),
    ("tau_fall",        "ps",       PS,     "number"),
    ("tau_direction",   "",         None,   "direction"),
    ("t0",              "ps",       PS,     "number"),
    ("delta_c_rise",    "ps",       PS,     "number"),
    ("delta_c_fall",    "ps",       PS,     "number"),
    ("balance_rise",    "ps",       PS,     "number"),
    ("balance_fall",    "ps",       PS,     "number"),
    ("region_rise",     "decades",  1.0,    "number"),
    ("region_fall",     "decades",  1.0,    "number"),
    ("floor_rise",      "s",        1.0,    "optional"),
    ("floor_fall",      "s",        1.0,    "optional"),
    ("t_far_rise",      "ps",       PS,     "number"),
    ("t_far_fall",      "ps",       PS,     "number"),
    ("tau_slave",       "ps",       PS,     "optional"),
    ("tau_edge_rise",   "ps",       PS,     "optional"),
    ("tau_edge_fall",   "ps",       PS,     "optional"),
    ("handoff_rise",    "",         1.0,    "optional"),
    ("handoff_fall",    "",         1.0,    "optional"),
    ("region_edge_rise", "decades", 1.0,    "optional"),
    ("region_edge_fall", "decades", 1.0,    "optional"),
)
# the hand-off columns, none all together where the cell has no slave loop or
# its hand-off failed or stands on the pending list
EDGE_COLUMNS = ("tau_edge_rise", "tau_edge_fall", "handoff_rise", "handoff_fall",
                "region_edge_rise", "region_edge_fall")
MTBF_UNIT = "log10(s)"
DIRECTIONS = ("rise", "fall")

# per condition: name pattern, unit and kind of value
CONDITION_COLUMNS = (
    ("log10_mtbf_{}",           MTBF_UNIT,  "mtbf"),
    ("log10_mtbf_datasheet_{}", MTBF_UNIT,  "datasheet"),
    ("extension_rise_{}",       "",         "extension"),
    ("extension_fall_{}",       "",         "extension"),
)

# a sweep floor that was never found, or the slave tau and hand-off of a cell
# with one loop, is written as this word
NO_FLOOR = "none"

# every column of a condition whose figures are left out of the table, because
# the cell's model misses there and the pending list names it
LEFT_OUT = "left_out"

# every column of a condition whose clock falls during the resolution time, on
# a cell with no slave loop to hold the value
NOT_APPLICABLE = "not_applicable"

# a written difference may stray this far, in percentage points, from the taus beside it
DIFFERENCE_MATCH = 1e-6

# tau_fit against the larger tau_d, both written to ten digits
TAU_MATCH = 1e-9

_TITLE = re.compile(r"# flopsettle (\S+) metastability table, corner (\S+), (\S+)")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class MtbfFigures:
    log10_mtbf: float       # log10 s, from the windows
    log10_datasheet: float  # log10 s, exp(t_r / tau) / (T0 f_clk f_data)
    extension_rise: str     # one of mtbf.EXTENSIONS
    extension_fall: str


@dataclass(frozen=True)
class MetaRow:
    cell: str
    tau_ic: float           # s
    tau_fit: float          # s, the larger tau_d
    tau_rise: float         # s
    tau_fall: float         # s
    tau_direction: str      # rise or fall, the one giving tau_fit
    t0: float               # s
    delta_c_rise: float     # s
    delta_c_fall: float     # s
    balance_rise: float     # s, data-to-clock offset
    balance_fall: float     # s
    region_rise: float      # decades
    region_fall: float      # decades
    floor_rise: float | None    # s, None where the fit found no floor
    floor_fall: float | None    # s
    t_far_rise: float       # s
    t_far_fall: float       # s
    tau_slave: float | None     # s, None for a cell with one loop
    mtbf: dict              # condition name -> MtbfFigures, None where left out or not applicable
    not_applicable: frozenset = frozenset()
    tau_edge_rise: float | None = None      # s, tau'_d past the falling edge
    tau_edge_fall: float | None = None
    handoff_rise: float | None = None       # H_d
    handoff_fall: float | None = None
    region_edge_rise: float | None = None   # decades, the falling-edge line's region
    region_edge_fall: float | None = None

    @property
    def tau_difference(self):
        """tau_fit against tau_ic in percent."""
        return 100 * (self.tau_fit - self.tau_ic) / self.tau_ic


@dataclass(frozen=True)
class MetaTable:
    run: str
    corner: str
    rows: dict              # cell -> MetaRow


def table_path(build, corner):
    return Path(build) / "meta" / f"{corner}.tsv"


def _label(name, unit):
    return f"{name}[{unit}]" if unit else name


def header(conditions):
    names = ["cell"] + [_label(name, unit) for name, unit, _, _ in COLUMNS]
    for condition in conditions:
        key = condition.name + condition.suffix
        names += [_label(pattern.format(key), unit) for pattern, unit, _ in CONDITION_COLUMNS]
    return names


def make_row(cell, tau_ic, tau_slave, fit, balance, conditions, setup_time, sweep,
             where="metastability table", left_out=(), handoff=None):
    """A table row of one cell.

    fit is the cell's fit.SweepFit, sweep the sweep groups that it was fitted
    from, and balance the balance offsets by direction. tau_ic and tau_slave
    are the master's and the slave's, and handoff, an mtbf.Handoff, is the
    falling-edge sweep of a cell with a slave loop.
    """
    if tau_slave is None and handoff is not None:
        raise TableError(f"{where}: {cell} has a hand-off and no slave tau_ic")
    if tau_slave is not None and handoff is None:
        raise TableError(f"{where}: {cell} has a slave tau_ic and no hand-off")
    # a hand-off that failed or stands on the pending list leaves out every
    # figure past the falling edge
    if isinstance(handoff, mtbf.FailedHandoff) or mtbf.HANDOFF in left_out:
        left_out = set(left_out) | {c.name for c in conditions if c.needs_slave}
        handoff = None
    sides = mtbf.read_sides(sweep, f"{where}: {cell} sweep")
    figures, not_applicable = {}, set()
    for condition in conditions:
        if tau_slave is None and condition.needs_slave:
            figures[condition.name] = None
            not_applicable.add(condition.name)
            continue
        if condition.name in left_out:
            figures[condition.name] = None
            continue
        result = mtbf.evaluate(condition, sides, fit, tau_ic, handoff, setup_time,
                               f"{where}: {cell}")
        figures[condition.name] = MtbfFigures(result.log10_mtbf, result.log10_datasheet,
                                              result.windows["rise"].extension,
                                              result.windows["fall"].extension)
    lines = fit.lines
    edge = {}
    if handoff is not None:  # neither failed nor listed
        for d in DIRECTIONS:
            edge[f"tau_edge_{d}"] = handoff.lines[d].tau
            edge[f"handoff_{d}"] = handoff.factor(d, lines[d])
            edge[f"region_edge_{d}"] = handoff.lines[d].decades
    return MetaRow(cell, tau_ic, fit.tau, lines["rise"].tau, lines["fall"].tau,
                   fit.tau_direction, fit.t0, fit.delta_c["rise"], fit.delta_c["fall"],
                   balance["rise"], balance["fall"], lines["rise"].decades,
                   lines["fall"].decades, lines["rise"].floor, lines["fall"].floor,
                   fit.t_far["rise"], fit.t_far["fall"], tau_slave, figures,
                   frozenset(not_applicable), **edge)


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def _text(value, where):
    if not math.isfinite(value):
        raise TableError(f"{where} is {value}")
    return f"{value:.10g}"


def write(path, run, corner, rows, conditions):
    path = Path(path)
    names = [condition.name for condition in conditions]
    lines = [f"# flopsettle {__version__} metastability table, corner {corner}, {run}",
             "\t".join(header(conditions))]
    seen = set()
    for row in rows:
        where = f"{path}: cell {row.cell}"
        if row.cell in seen:
            raise TableError(f"{where} appears twice")
        seen.add(row.cell)
        if sorted(row.mtbf) != sorted(names):
            raise TableError(f"{where}: MTBF conditions {sorted(row.mtbf)} are not "
                             f"those of the table {sorted(names)}")
        cells = [row.cell]
        for name, _, size, kind in COLUMNS:
            value = row.tau_difference if kind == "difference" else getattr(row, name)
            if kind == "direction":
                if value not in DIRECTIONS:
                    raise TableError(f"{where}: {name} {value!r} is neither rise nor fall")
                cells.append(value)
            elif kind == "optional" and value is None:
                cells.append(NO_FLOOR)
            else:
                cells.append(_text(value / (size or 1.0), f"{where}: {name}"))
        for name in names:
            figures = row.mtbf[name]
            if name in row.not_applicable:
                if figures is not None:
                    raise TableError(f"{where}: condition {name} is not applicable but has figures")
                cells += [NOT_APPLICABLE] * len(CONDITION_COLUMNS)
                continue
            if figures is None:
                cells += [LEFT_OUT] * len(CONDITION_COLUMNS)
                continue
            cells += [_text(figures.log10_mtbf, f"{where}: log10 MTBF of {name}"),
                      _text(figures.log10_datasheet, f"{where}: datasheet log10 MTBF of {name}")]
            for direction in DIRECTIONS:
                word = getattr(figures, f"extension_{direction}")
                if word not in mtbf.EXTENSIONS:
                    raise TableError(f"{where}: {direction} extension of {name} {word!r} is "
                                     f"none of {', '.join(mtbf.EXTENSIONS)}")
                cells.append(word)
        lines.append("\t".join(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def finite(text, label, where, error=TableError):
    """A field as a finite number; one that does not parse or is not finite raises
    error, naming where it stands."""
    try:
        value = float(text)
    except ValueError:
        raise error(f"{where}: {label} does not parse: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{where}: {label} is {text}")
    return value


def read(path, conditions):
    """The strict reader: every column of the conditions and nothing else."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise TableError(f"{path}: no metastability table") from None

    title = _TITLE.fullmatch(lines[0]) if lines else None
    if not title:
        raise TableError(f"{path}:1: first line is not the table's title comment")
    expected = header(conditions)
    got = lines[1].split("\t") if len(lines) > 1 else []
    if got != expected:
        missing = [name for name in expected if name not in got]
        extra = [name for name in got if name not in expected]
        raise TableError(f"{path}:2: header differs from the conditions' columns "
                         f"(missing {missing[:3]}, extra {extra[:3]})")

    rows = {}
    for number, line in enumerate(lines[2:], 3):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        cells = line.split("\t")
        if len(cells) != len(expected):
            raise TableError(f"{where}: {len(cells)} columns, the header has {len(expected)}")
        cell = cells[0].strip()
        if not cell:
            raise TableError(f"{where}: no cell name")
        if cell in rows:
            raise TableError(f"{where}: cell {cell} appears twice")

        fixed = {}
        for (name, _, size, kind), label, text in zip(COLUMNS, expected[1:], cells[1:]):
            if kind == "direction":
                if text not in DIRECTIONS:
                    raise TableError(f"{where}: {label} {text!r} is neither rise nor fall")
                fixed[name] = text
            elif kind == "optional" and text == NO_FLOOR:
                fixed[name] = None
            else:
                fixed[name] = finite(text, label, where) * (size or 1.0)
        figures, width, not_applicable = {}, len(CONDITION_COLUMNS), set()
        rest = list(zip(expected[len(COLUMNS) + 1:], cells[len(COLUMNS) + 1:]))
        for start, condition in zip(range(0, len(rest), width), conditions):
            texts = [text for _, text in rest[start:start + width]]
            for word, state in ((LEFT_OUT, "left out"), (NOT_APPLICABLE, "not applicable")):
                if word in texts and texts != [word] * width:
                    raise TableError(f"{where}: condition {condition.name} is {state} in "
                                     "some of its columns only")
            if texts[0] == NOT_APPLICABLE:
                if fixed["tau_slave"] is not None or not condition.needs_slave:
                    raise TableError(f"{where}: condition {condition.name} is not applicable "
                                     "only on a cell with one loop and a falling clock edge")
                figures[condition.name] = None
                not_applicable.add(condition.name)
                continue
            if texts[0] == LEFT_OUT:
                figures[condition.name] = None
                continue
            values = []
            for (_, _, kind), (label, text) in zip(CONDITION_COLUMNS, rest[start:start + width]):
                if kind == "extension":
                    if text not in mtbf.EXTENSIONS:
                        raise TableError(f"{where}: {label} {text!r} is none of "
                                         f"{', '.join(mtbf.EXTENSIONS)}")
                    values.append(text)
                else:
                    values.append(finite(text, label, where))
            figures[condition.name] = MtbfFigures(*values)

        missing = [name for name in EDGE_COLUMNS if fixed[name] is None]
        if 0 < len(missing) < len(EDGE_COLUMNS):
            raise TableError(f"{where}: {missing[0]} is {NO_FLOOR}, but the hand-off columns "
                             "are none only all together")
        if not missing and fixed["tau_slave"] is None:
            raise TableError(f"{where}: a cell with one loop has hand-off figures")
        # a cell with a slave loop and no hand-off figures has none past the edge
        if missing and fixed["tau_slave"] is not None:
            shown = [c.name for c in conditions if c.needs_slave and figures[c.name] is not None]
            if shown:
                raise TableError(f"{where}: {shown[0]} has figures, but the cell's hand-off "
                                 f"columns are {NO_FLOOR}")
        difference = fixed.pop("tau_difference")
        row = MetaRow(cell, mtbf=figures, not_applicable=frozenset(not_applicable), **fixed)
        if abs(row.tau_difference - difference) > DIFFERENCE_MATCH:
            raise TableError(f"{where}: tau_difference {difference:.6g} % does not "
                             f"follow from tau_ic and tau_fit ({row.tau_difference:.6g} %)")
        larger = max(row.tau_rise, row.tau_fall)
        if not math.isclose(row.tau_fit, larger, rel_tol=TAU_MATCH):
            raise TableError(f"{where}: tau_fit {row.tau_fit / PS:.6g} ps is not the larger "
                             f"of tau_rise and tau_fall ({larger / PS:.6g} ps)")
        if getattr(row, f"tau_{row.tau_direction}") != larger:
            raise TableError(f"{where}: tau_direction {row.tau_direction} does not give "
                             "the larger tau")
        rows[cell] = row

    if not rows:
        raise TableError(f"{path}: no cell rows")
    return MetaTable(title.group(3), title.group(2), rows)
