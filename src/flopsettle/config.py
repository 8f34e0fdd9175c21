# ==============================================================================
# config.py : corner, option and cell tables
# ==============================================================================

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = "build"


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


@dataclass(frozen=True)
class Options:
    name: str
    method: str
    reltol: float
    abstol: float
    vntol: float
    maxstep_scale: float

    def spice(self):
        return (f".option method={self.method} reltol={self.reltol:g} "
                f"abstol={self.abstol:g} vntol={self.vntol:g}")


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: str
    verilog: str | None
    kind: str
    ports: tuple
    clock: str | None
    data: str | None
    output: str | None
    capture_edge: str
    timed_delay: str
    pair: tuple
    hold_state: dict
    liberty: str | None
    slave_pair: tuple = ()
    slave_state: dict | None = None
    includes: tuple = ()
    function: str | None = None     # a combinational cell's output function in Liberty's words


# the metastability sweep's clock and data transition (ns) and load (pF), a
# point of every grid
SWEEP_TRANSITION_NS = 0.0531329
SWEEP_LOAD_PF       = 0.00343455


@dataclass(frozen=True)
class Grid:
    transition: tuple
    load: tuple
    constraint: tuple           # the constrained pin's transitions, index_2
    constraint_clock: tuple     # the related pin's transitions, index_1


@dataclass
class Setup:
    root: Path
    corners: dict
    options: dict
    cells: dict
    grid: Grid
    kit_library: Path
    kit_liberty: Path
    kit_lef: Path
    sample: tuple = ()
    handoff_sample: tuple = ()
    # corners whose metastability jobs take the breakpoint step
    breakpoint_corners: tuple = ()


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def _load(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise ConfigError(f"{path}: file not found") from None
    try:
        return tomllib.loads(text), text
    except tomllib.TOMLDecodeError as error:
        match = re.search(r"line (\d+)", str(error))
        line = match.group(1) if match else "?"
        raise ConfigError(f"{path}:{line}: {error}") from None


def _line_of(text, header):
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip().replace(" ", "") == f"[{header}]":
            return number
    return 1


def _kit_path(value, path, key):
    expanded = os.path.expandvars(value)
    if "$" in expanded:
        raise ConfigError(f"{path}: {key} needs {value.split('/')[0]}, which is not set")
    return Path(expanded)


def _take(table, key, kind, where, default=...):
    if key not in table:
        if default is not ...:
            return default
        raise ConfigError(f"{where}: missing '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int):
        value = float(value)
    if not isinstance(value, kind):
        raise ConfigError(f"{where}: '{key}' must be {kind.__name__}, not {type(value).__name__}")
    return value


# a kit cell is simulated on the netlist that signoff extracts from its layout
EXTRACTED = "extracted"

_CELL_KEYS = {"netlist", "verilog", "kind", "ports", "clock", "data", "output", "capture_edge",
              "timed_delay", "pair", "hold_state", "liberty", "slave_pair", "slave_state",
              "includes", "function"}

# a combinational cell has no storage loop, and its output follows this
# function of its one input
COMB_FUNCTIONS = {"!A": "negative_unate", "A": "positive_unate"}


def load(root=ROOT, corners_file="corners.toml", cells_file="cells/cells.toml"):
    root = Path(root)
    corners_path, cells_path = root / corners_file, root / cells_file
    data, text = _load(corners_path)

    corners = {}
    for name, table in data.get("corner", {}).items():
        where = f"{corners_path}:{_line_of(text, 'corner.' + name)}"
        corners[name] = Corner(name, _take(table, "process", str, where),
                               _take(table, "temp", float, where), _take(table, "vdd", float, where))
    if not corners:
        raise ConfigError(f"{corners_path}: no [corner.*] tables")

    options = {}
    for name, table in data.get("options", {}).items():
        where = f"{corners_path}:{_line_of(text, 'options.' + name)}"
        options[name] = Options(name, _take(table, "method", str, where),
                                _take(table, "reltol", float, where),
                                _take(table, "abstol", float, where),
                                _take(table, "vntol", float, where),
                                _take(table, "maxstep_scale", float, where))
    if "nominal" not in options:
        raise ConfigError(f"{corners_path}: no [options.nominal]")

    where = f"{corners_path}:{_line_of(text, 'grid')}"
    grid_table = _take(data, "grid", dict, f"{corners_path}")
    axes = [tuple(float(v) for v in _take(grid_table, key, list, where))
            for key in ("transition", "load", "constraint")]
    # a grid without a clock axis of its own takes the constraint grid for both
    clock = _take(grid_table, "constraint_clock", list, where, None)
    axes.append(axes[2] if clock is None else tuple(float(v) for v in clock))
    for key, values in zip(("transition", "load", "constraint", "constraint_clock"), axes):
        if not values or any(b <= a for a, b in zip(values, values[1:])):
            raise ConfigError(f"{where}: the {key} grid is not a rising list")
    grid = Grid(*axes)
    # the sweep conditions are read from the tables without interpolation
    for key, point in (("transition", SWEEP_TRANSITION_NS), ("load", SWEEP_LOAD_PF),
                       ("constraint", SWEEP_TRANSITION_NS),
                       ("constraint_clock", SWEEP_TRANSITION_NS)):
        if not any(abs(value - point) <= 1e-6 * point for value in getattr(grid, key)):
            raise ConfigError(f"{where}: the {key} grid does not hold the sweep point {point:g}")

    kit = {key: _kit_path(_take(data, key, str, str(corners_path)), corners_path, key)
           for key in ("kit_library", "kit_liberty", "kit_lef")}

    # the breakpoint step stands only where its comparison kept it, so an absent
    # table means the fixed step at every corner
    step_table = _take(data, "meta_step", dict, str(corners_path), {})
    where = f"{corners_path}:{_line_of(text, 'meta_step')}" if step_table else str(corners_path)
    unknown = set(step_table) - {"breakpoint"}
    if unknown:
        raise ConfigError(f"{where}: unknown key {sorted(unknown)[0]!r} in [meta_step]")
    breakpoint_corners = _take(step_table, "breakpoint", list, where, [])
    wrong = [name for number, name in enumerate(breakpoint_corners)
             if name not in corners or name in breakpoint_corners[:number]]
    if wrong:
        raise ConfigError(f"{where}: [meta_step] breakpoint names {wrong[0]!r}, which is not a "
                          "corner or is named twice")

    cell_data, cell_text = _load(cells_path)
    cells = {}
    for name, table in cell_data.get("cell", {}).items():
        where = f"{cells_path}:{_line_of(cell_text, 'cell.' + name)}"
        unknown = set(table) - _CELL_KEYS
        if unknown:
            raise ConfigError(f"{where}: unknown key {sorted(unknown)[0]!r} in cell {name}")
        kind = _take(table, "kind", str, where)
        if kind not in ("ff", "latch", "sync", "bare", "comb"):
            raise ConfigError(f"{where}: cell {name} has unknown kind {kind!r}")
        edge = _take(table, "capture_edge", str, where)
        if edge not in ("rise", "fall", "none"):
            raise ConfigError(f"{where}: cell {name} has unknown capture_edge {edge!r}")
        function = _take(table, "function", str, where, None)
        if kind == "comb":
            # one input, one output and no loop: no clock, pair or capture edge
            if function not in COMB_FUNCTIONS:
                raise ConfigError(f"{where}: combinational cell {name} needs a function, one of "
                                  f"{', '.join(COMB_FUNCTIONS)}, not {function!r}")
            if edge != "none" or "pair" in table or "clock" in table:
                raise ConfigError(f"{where}: combinational cell {name} has no clock, pair or "
                                  "capture edge")
            for key in ("data", "output"):
                _take(table, key, str, where)
            pair = []
        elif function is not None:
            raise ConfigError(f"{where}: cell {name} of kind {kind} has no function")
        else:
            pair = _take(table, "pair", list, where)
            if len(pair) != 2:
                raise ConfigError(f"{where}: cell {name} must name two pair nodes")
        cells[name] = Cell(
            name, _take(table, "netlist", str, where), _take(table, "verilog", str, where, None),
            kind, tuple(_take(table, "ports", list, where)), _take(table, "clock", str, where, None),
            _take(table, "data", str, where, None), _take(table, "output", str, where, None),
            edge, _take(table, "timed_delay", str, where), tuple(pair),
            dict(_take(table, "hold_state", dict, where, {})), _take(table, "liberty", str, where, None),
            tuple(_take(table, "slave_pair", list, where, [])),
            _take(table, "slave_state", dict, where, None),
            tuple(_take(table, "includes", list, where, [])), function)
        if len(cells[name].slave_pair) not in (0, 2):
            raise ConfigError(f"{where}: cell {name} must name two slave pair nodes")
    if not cells:
        raise ConfigError(f"{cells_path}: no [cell.*] tables")

    # the cells of CI's fixed sample, which the stages run unless told otherwise
    sample = _take(cell_data, "sample", list, str(cells_path))
    unknown = [name for name in sample if name not in cells]
    if unknown:
        raise ConfigError(f"{cells_path}: sample names {unknown[0]!r}, which is not a cell")

    # the cells of the sample whose hand-off jobs CI runs (flopsettle
    # architecture, Section 10); the others' figures past the falling edge
    # come from the full run
    handoff = _take(cell_data, "handoff_sample", list, str(cells_path))
    outside = [name for name in handoff if name not in sample or not cells[name].slave_pair]
    if outside:
        raise ConfigError(f"{cells_path}: handoff_sample names {outside[0]!r}, which is not a "
                          "cell of the sample with a slave loop")

    return Setup(root, corners, options, cells, grid, **kit, sample=tuple(sample),
                 handoff_sample=tuple(handoff), breakpoint_corners=tuple(breakpoint_corners))


# ------------------------------------------------------------------------------
# Lookups
# ------------------------------------------------------------------------------

def pick(table, names, what, source):
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ConfigError(f"unknown {what} {unknown[0]!r}; {source} defines {', '.join(table)}")
    return [table[name] for name in names]


def build_dir(setup):
    return Path(os.environ.get("FLOPSETTLE_BUILD", setup.root / BUILD))


def netlist_path(setup, cell):
    """The netlist that is simulated: the own file, or the kit cell's extracted one."""
    if cell.netlist == EXTRACTED:
        return build_dir(setup) / "extracted" / f"{cell.name}.spice"
    return setup.root / cell.netlist


def cell_netlist(setup, cell):
    """The subcircuit text of a cell, with its ports checked against the cell table.

    The netlists that the cell table lists under includes, the subcircuits of
    its instances, are placed ahead of it.
    """
    included = []
    for name in cell.includes:
        try:
            included.append((setup.root / name).read_text())
        except OSError:
            raise ConfigError(f"{setup.root / name}: netlist included by {cell.name} not found") from None
    path = netlist_path(setup, cell)
    try:
        body = path.read_text()
    except OSError:
        if cell.netlist == EXTRACTED:
            raise ConfigError(f"{path}: extracted netlist of {cell.name} not found; "
                              "the models stage writes it") from None
        raise ConfigError(f"{path}: netlist of {cell.name} not found") from None

    header = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+([^\n]*)$", body,
                       re.IGNORECASE | re.MULTILINE)
    if not header:
        raise ConfigError(f"{path}: no subcircuit {cell.name}")
    ports = [word for word in header.group(1).split() if "=" not in word]
    if [p.upper() for p in ports] != [p.upper() for p in cell.ports]:
        raise ConfigError(f"{path}: ports of {cell.name} are {ports}, cells.toml says {list(cell.ports)}")
    return "\n".join(included + [body])
