# ==============================================================================
# metatable.py : metastability table of one corner
# ==============================================================================

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import __version__, mtbf

PS = 1e-12

# name, unit and size of the unit in SI, with no size for the derived difference
COLUMNS = (
    ("tau_ic",          "ps",      PS),
    ("tau_fit",         "ps",      PS),
    ("tau_difference",  "%",       None),
    ("t0",              "ps",      PS),
    ("delta_c_rise",    "ps",      PS),
    ("delta_c_fall",    "ps",      PS),
    ("balance_rise",    "ps",      PS),
    ("balance_fall",    "ps",      PS),
    ("floor",           "s",       1.0),
    ("floor_to_top",    "decades", 1.0),
    ("t_far_rise",      "ps",      PS),
    ("t_far_fall",      "ps",      PS),
    ("tau_slave",       "ps",      PS),
)
MTBF_UNIT = "log10(s)"

# a written difference may stray this far, in percentage points, from the taus beside it
DIFFERENCE_MATCH = 1e-6

_TITLE = re.compile(r"# flopsettle (\S+) metastability table, corner (\S+), (\S+)")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class MetaRow:
    cell: str
    tau_ic: float           # s
    tau_fit: float          # s
    t0: float               # s
    delta_c_rise: float     # s
    delta_c_fall: float     # s
    balance_rise: float     # s, data-to-clock offset
    balance_fall: float     # s
    floor: float            # s
    floor_to_top: float     # decades
    t_far_rise: float       # s
    t_far_fall: float       # s
    tau_slave: float        # s
    log10_mtbf: dict        # condition name -> log10 s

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


def header(conditions):
    names = ["cell"] + [f"{name}[{unit}]" for name, unit, _ in COLUMNS]
    return names + [f"{condition.column}[{MTBF_UNIT}]" for condition in conditions]


def make_row(cell, tau_ic, tau_slave, fit, balance, floor, conditions, setup_time):
    """A table row from the fits of one cell, with the balance offsets by direction."""
    log10_mtbf = {condition.name: mtbf.model_log10_mtbf(condition, fit, tau_ic, tau_slave,
                                                        setup_time)
                  for condition in conditions}
    return MetaRow(cell, tau_ic, fit.tau, fit.t0, fit.delta_c["rise"], fit.delta_c["fall"],
                   balance["rise"], balance["fall"], floor, math.log10(fit.top / floor),
                   fit.t_far["rise"], fit.t_far["fall"], tau_slave, log10_mtbf)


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
        if sorted(row.log10_mtbf) != sorted(names):
            raise TableError(f"{where}: MTBF conditions {sorted(row.log10_mtbf)} are not "
                             f"those of the table {sorted(names)}")
        cells = [row.cell]
        for name, _, size in COLUMNS:
            value = row.tau_difference if size is None else getattr(row, name) / size
            cells.append(_text(value, f"{where}: {name}"))
        cells += [_text(row.log10_mtbf[name], f"{where}: log10 MTBF of {name}") for name in names]
        lines.append("\t".join(cells))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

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

        values = []
        for name, text in zip(expected[1:], cells[1:]):
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{where}: {name} does not parse: {text!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{where}: {name} is {text}")
            values.append(value)

        fixed = dict(zip([name for name, _, _ in COLUMNS], values))
        read_values = {name: fixed[name] * size for name, _, size in COLUMNS if size is not None}
        log10_mtbf = {condition.name: value
                      for condition, value in zip(conditions, values[len(COLUMNS):])}
        row = MetaRow(cell, log10_mtbf=log10_mtbf, **read_values)
        if abs(row.tau_difference - fixed["tau_difference"]) > DIFFERENCE_MATCH:
            raise TableError(f"{where}: tau_difference {fixed['tau_difference']:.6g} % does not "
                             f"follow from tau_ic and tau_fit ({row.tau_difference:.6g} %)")
        rows[cell] = row

    if not rows:
        raise TableError(f"{path}: no cell rows")
    return MetaTable(title.group(3), title.group(2), rows)
