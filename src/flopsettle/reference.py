# ==============================================================================
# reference.py : kit-table errors of a kit cell from signoff
# ==============================================================================

import csv
import math
import statistics
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple


class KitTableError(Exception):
    pass


# ------------------------------------------------------------------------------
# Limits and tables
# ------------------------------------------------------------------------------

# clock-to-Q median |error| against the kit's tables, percent
CTOQ_MEDIAN_LIMIT_PCT = 10.0

HEADER       = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
# reset and set arcs carry cell_rise and cell_fall too, so only clock edges count as clock-to-Q
CTOQ_TABLES  = ("cell_rise", "cell_fall")
CLOCK_EDGES  = ("rising_edge", "falling_edge")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def reference_path(signoff_dir, corner):
    return Path(signoff_dir) / "models" / f"reference.{corner}.csv"


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

class TableKey(NamedTuple):
    arc: str
    timing_type: str
    table: str

    def __str__(self):
        return f"{self.arc} {self.timing_type} {self.table}"


@dataclass(frozen=True)
class Entry:
    cell: str
    key: TableKey
    index: str
    own_ps: float
    kit_ps: float
    line: int

    @property
    def error_pct(self):
        """Own minus kit value in percent of the kit value, signed."""
        # constraint kit values can be negative, so the scale is their magnitude
        return 100.0 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)


@dataclass(frozen=True)
class Reference:
    path: Path
    entries: tuple


def _number(path, line, name, text):
    try:
        value = float(text)
    except ValueError:
        raise KitTableError(f"{path}:{line}: {name} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise KitTableError(f"{path}:{line}: {name} '{text}' is not finite")
    return value


def _entry(path, line, fields):
    if len(fields) != len(HEADER):
        raise KitTableError(f"{path}:{line}: {len(fields)} fields, {len(HEADER)} expected")
    row = dict(zip(HEADER, (field.strip() for field in fields)))
    empty = [name for name, text in row.items() if not text]
    if empty:
        raise KitTableError(f"{path}:{line}: empty field {', '.join(empty)}")

    own = _number(path, line, "own_ps", row["own_ps"])
    kit = _number(path, line, "kit_ps", row["kit_ps"])
    if kit == 0:
        raise KitTableError(f"{path}:{line}: kit_ps is zero, so the relative error is undefined")
    key = TableKey(row["arc"], row["timing_type"], row["table"])
    return Entry(row["cell"], key, row["index"], own, kit, line)


def read_reference(path):
    """Every row of signoff's models/reference.CORNER.csv, read strictly."""
    path = Path(path)
    try:
        handle = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise KitTableError(f"{path}: cannot be read ({error.strerror})") from None

    with handle:
        reader = csv.reader(handle)
        try:
            header = next(reader, None)
            if header is None or tuple(header) != HEADER:
                raise KitTableError(f"{path}:1: expected the header {','.join(HEADER)}")
            entries = [_entry(path, reader.line_num, fields) for fields in reader]
        except (csv.Error, UnicodeDecodeError) as error:
            raise KitTableError(f"{path}:{reader.line_num + 1}: {error}") from None
    return Reference(path, tuple(entries))


# ------------------------------------------------------------------------------
# Cell errors and gate
# ------------------------------------------------------------------------------

def is_ctoq(key):
    return key.table in CTOQ_TABLES and key.timing_type in CLOCK_EDGES


@dataclass(frozen=True)
class CellErrors:
    cell: str
    tables: dict            # TableKey to signed errors in percent, in file order
    ctoq_median: float      # cell_rise and cell_fall pooled
    ctoq_count: int
    delay_median: float     # every delay and slew table, as signoff's own median
    delay_count: int


def _median(values):
    return statistics.median(abs(value) for value in values) if values else math.nan


def cell_errors(reference, cell):
    """Errors per table of one cell and the clock-to-Q median |error|."""
    tables = {}
    for entry in reference.entries:
        if entry.cell == cell:
            tables.setdefault(entry.key, []).append(entry.error_pct)
    if not tables:
        raise KitTableError(f"{reference.path}: no row of {cell}")

    ctoq = [value for key, values in tables.items() if is_ctoq(key) for value in values]
    if not ctoq:
        raise KitTableError(f"{reference.path}: {cell} has no clock-to-Q row "
                            f"({' or '.join(CTOQ_TABLES)} at a clock edge)")
    delay = [value for key, values in tables.items() if key.table in DELAY_TABLES
             for value in values]
    return CellErrors(cell, tables, _median(ctoq), len(ctoq), _median(delay), len(delay))


def gate(median_pct):
    """Pass at a clock-to-Q median of at most the limit. A nan median fails."""
    return math.isfinite(median_pct) and median_pct <= CTOQ_MEDIAN_LIMIT_PCT


# ------------------------------------------------------------------------------
# Shift of the kit's tables
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Shift:
    """Signed and absolute median errors of one cell's delays and slews, own against kit."""
    cell: str
    delay_signed: float     # percent, cell_rise and cell_fall pooled
    delay_median: float     # percent, |error|
    slew_signed: float      # percent, rise_transition and fall_transition pooled
    slew_median: float
    count: int              # delay and slew entries


def shift(reference, cell):
    """The median signed and absolute errors of a cell's delay and slew tables.

    A positive signed median means the bench's ngspice runs are slower than
    the kit's tables. A cell with no delay or no slew row fails.
    """
    delay, slew = [], []
    for entry in reference.entries:
        if entry.cell != cell:
            continue
        if entry.key.table in CTOQ_TABLES:
            delay.append(entry.error_pct)
        elif entry.key.table in DELAY_TABLES:
            slew.append(entry.error_pct)
    for name, values in (("delay", delay), ("slew", slew)):
        if not values:
            raise KitTableError(f"{reference.path}: {cell} has no {name} row")
    return Shift(cell, statistics.median(delay), _median(delay), statistics.median(slew),
                 _median(slew), len(delay) + len(slew))


def table_shift(reference, cell):
    """(signed median, median |error|) in percent of each delay and slew table of a cell,
    in the order of DELAY_TABLES; a cell with none of them fails."""
    tables = {}
    for entry in reference.entries:
        if entry.cell == cell and entry.key.table in DELAY_TABLES:
            tables.setdefault(entry.key.table, []).append(entry.error_pct)
    if not tables:
        raise KitTableError(f"{reference.path}: {cell} has no delay or slew row")
    return {name: (statistics.median(tables[name]), _median(tables[name]))
            for name in DELAY_TABLES if name in tables}
