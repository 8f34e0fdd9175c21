# ==============================================================================
# liberty.py : kit header copy and Liberty writer
# ==============================================================================

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(Exception):
    """A Liberty file that cannot be read or a library that cannot be written."""

    def __init__(self, path, line: int | None, message: str):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line is not None else self.path
        super().__init__(f"{where}: {message}")


# ==============================================================================
# Data model
# ==============================================================================

@dataclass
class Statement:
    """One parsed statement with its exact source text."""

    kind: str                                  # simple, complex or group
    name: str
    args: tuple[str, ...] = ()
    value: str | None = None
    line: int = 0
    text: str = ""
    children: list[Statement] = field(default_factory=list)

    def label(self) -> str:
        if self.kind == "simple":
            return self.name
        if self.args and (self.kind == "group" or self.name == "define"):
            return f'{self.name}("{self.args[0]}")'
        return self.name


@dataclass
class Header:
    """Library-level statements of a Liberty file, in file order."""

    path: Path
    name: str
    statements: list[Statement]

    def copied(self) -> list[Statement]:
        return [statement for statement in self.statements
                if not is_corner_attribute(statement) and not is_own_template(statement)]

    def find(self, name: str) -> list[Statement]:
        return [statement for statement in self.statements if statement.name == name]


@dataclass
class Table:
    """Lookup table, row-major with one row per index_1 entry (ns, pF)."""

    index_1: list[float]
    index_2: list[float] | None
    values: list[list[float]]


@dataclass
class Timing:
    related_pin: str
    timing_type: str
    timing_sense: str | None
    tables: dict[str, Table]


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float | None = None
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    clock: bool = False
    function: str | None = None
    timings: list[Timing] = field(default_factory=list)


@dataclass
class Cell:
    name: str
    area: float
    pins: list[Pin]
    ff: tuple | list[tuple] | None = None              # IQ, IQ_N, clocked_on, next_state, or a list of them
    latch: tuple[str, str, str, str] | None = None     # IQ, IQ_N, enable, data_in
    pg_pins: bool = True


# ------------------------------------------------------------------------------
# Tables of an arc record
# ------------------------------------------------------------------------------

def finite_number(value) -> bool:
    return type(value) in (int, float) and math.isfinite(value)


def record_axis(record: dict, name: str, where) -> list[float]:
    """An index list of an arc record: finite numbers, rising."""
    values = record.get(name)
    if (not isinstance(values, list) or not values or not all(map(finite_number, values))
            or any(b <= a for a, b in zip(values, values[1:]))):
        raise LibertyError(where, None, f"{name} is not a rising list of numbers")
    return list(values)


def constraint_axes(record: dict, where) -> tuple[list[float], list[float]]:
    """Clock (index_1) and data (index_2) transitions of an arc record's constraint
    tables; a record without constraint_clock_ns has the data's on both axes."""
    data = record_axis(record, "constraint_ns", where)
    if "constraint_clock_ns" not in record:
        return data, data
    return record_axis(record, "constraint_clock_ns", where), data


def record_axes(record: dict, cell: str, where):
    """Transition, load, constraint clock and constraint data index lists of one
    cell's arc record."""
    if record.get("cell") != cell:
        raise LibertyError(where, None, f"record is of cell {record.get('cell')!r}, not {cell}")
    return (record_axis(record, "transition_ns", where), record_axis(record, "load_pf", where),
            *constraint_axes(record, where))


def record_table(record: dict, name: str, rows: list, columns: list, where) -> Table:
    """A rows x columns table of an arc record, one row per index_1 entry."""
    values = record.get(name)
    if not isinstance(values, list) or len(values) != len(rows) or any(
            not isinstance(row, list) or len(row) != len(columns) or not all(map(finite_number, row))
            for row in values):
        raise LibertyError(where, None, f"table {name} is missing or not {len(rows)} x {len(columns)}")
    return Table(list(rows), list(columns), [list(row) for row in values])


# ==============================================================================
# Tokenizer
# ==============================================================================

_TOKEN = re.compile(r"""
      (?P<space>[ \t\r\n]+)
    | (?P<continuation>\\[ \t]*\r?\n)
    | (?P<comment>/\*)
    | (?P<string>"(?:[^"\\\n]|\\\r?\n|\\.)*")
    | (?P<punct>[(){}:;,])
    | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.VERBOSE)


@dataclass
class _Token:
    kind: str
    text: str
    line: int
    start: int
    end: int


def _tokens(text: str, path):
    position = 0
    line = 1
    while position < len(text):
        match = _TOKEN.match(text, position)
        if match is None:
            if text[position] == '"':
                raise LibertyError(path, line, "unterminated string")
            raise LibertyError(path, line, f"unexpected character {text[position]!r}")
        kind = match.lastgroup
        if kind == "comment":
            close = text.find("*/", position + 2)
            if close < 0:
                raise LibertyError(path, line, "unterminated comment")
            line += text.count("\n", position, close)
            position = close + 2
            continue
        end = match.end()
        if kind in ("string", "punct", "word"):
            yield _Token(kind, match.group(), line, position, end)
        line += text.count("\n", position, end)
        position = end


def _unquote(token: _Token) -> str:
    if token.kind != "string":
        return token.text
    body = token.text[1:-1]
    body = re.sub(r"\\\r?\n", "", body)
    return re.sub(r"\\(.)", r"\1", body)


# ==============================================================================
# Parser
# ==============================================================================

class _Parser:
    def __init__(self, path, text: str):
        self.path = path
        self.text = text
        self.stream = _tokens(text, path)
        self.pending: _Token | None = None
        self.last_line = 1

    def peek(self) -> _Token | None:
        if self.pending is None:
            self.pending = next(self.stream, None)
        return self.pending

    def take(self) -> _Token | None:
        token = self.peek()
        self.pending = None
        if token is not None:
            self.last_line = token.line
        return token

    def fail(self, token: _Token | None, message: str):
        line = token.line if token is not None else self.last_line
        raise LibertyError(self.path, line, message)

    def unclosed(self, group: Statement):
        raise LibertyError(self.path, group.line, f"group '{group.label()}' is not closed")

    def expect(self, text: str, context: str) -> _Token:
        token = self.take()
        if token is None or token.kind != "punct" or token.text != text:
            found = "end of file" if token is None else repr(token.text)
            self.fail(token, f"expected '{text}' {context}, found {found}")
        return token

    def arguments(self, name: _Token) -> list[str]:
        self.expect("(", f"after '{name.text}'")
        args: list[str] = []
        token = self.take()
        if token is not None and token.text == ")" and token.kind == "punct":
            return args
        while True:
            if token is None or token.kind not in ("word", "string"):
                found = "end of file" if token is None else repr(token.text)
                self.fail(token, f"expected a value in '{name.text}(...)', found {found}")
            args.append(_unquote(token))
            token = self.take()
            if token is not None and token.kind == "punct" and token.text == ")":
                return args
            if token is None or token.kind != "punct" or token.text != ",":
                found = "end of file" if token is None else repr(token.text)
                self.fail(token, f"expected ',' or ')' in '{name.text}(...)', found {found}")
            token = self.take()

    def statement(self, parent: Statement) -> Statement:
        name = self.take()
        if name.kind != "word":
            self.fail(name, f"expected an attribute or group name, found {name.text!r}")
        token = self.peek()

        # simple attribute
        if token is not None and token.kind == "punct" and token.text == ":":
            self.take()
            parts: list[str] = []
            while True:
                token = self.take()
                if token is None:
                    self.fail(token, f"attribute '{name.text}' is not closed by ';'")
                if token.kind == "punct":
                    break
                parts.append(_unquote(token))
            if token.text != ";":
                self.fail(token, f"expected ';' after the value of '{name.text}', found {token.text!r}")
            if not parts:
                self.fail(name, f"attribute '{name.text}' has no value")
            return Statement("simple", name.text, value=" ".join(parts), line=name.line,
                             text=self.text[name.start:token.end])

        # complex attribute or group
        if token is None or token.kind != "punct" or token.text != "(":
            found = "end of file" if token is None else repr(token.text)
            self.fail(token if token is not None else name,
                      f"expected ':' or '(' after '{name.text}', found {found}")
        if name.text == "cell" and parent.name != "library":
            self.unclosed(parent)
        args = tuple(self.arguments(name))
        token = self.take()
        if token is not None and token.kind == "punct" and token.text == ";":
            return Statement("complex", name.text, args=args, line=name.line,
                             text=self.text[name.start:token.end])
        if token is None or token.kind != "punct" or token.text != "{":
            found = "end of file" if token is None else repr(token.text)
            self.fail(token, f"expected ';' or '{{' after '{name.text}(...)', found {found}")
        group = Statement("group", name.text, args=args, line=name.line)
        close = self.body(group)
        group.text = self.text[name.start:close.end]
        return group

    def body(self, group: Statement, stop_at_cell: bool = False) -> _Token | None:
        while True:
            token = self.peek()
            if token is None:
                self.unclosed(group)
            if token.kind == "punct" and token.text == "}":
                return self.take()
            if stop_at_cell and token.kind == "word" and token.text == "cell":
                return None
            group.children.append(self.statement(group))


def _read_text(path) -> str:
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise LibertyError(path, None, f"cannot read Liberty file ({error.strerror})") from None


def _parse(path, stop_at_cell: bool) -> Statement:
    parser = _Parser(path, _read_text(path))
    first = parser.take()
    if first is None or first.kind != "word" or first.text != "library":
        parser.fail(first, "no library group found")
    args = tuple(parser.arguments(first))
    parser.expect("{", "to open the library group")
    library = Statement("group", "library", args=args, line=first.line)

    close = parser.body(library, stop_at_cell=stop_at_cell)
    if close is None:
        return library
    extra = parser.peek()
    if extra is not None:
        parser.fail(close, f"'}}' closes the library group before {extra.text!r} at line {extra.line}")
    return library


# ==============================================================================
# Kit header
# ==============================================================================

SUPPLY_NAMES = ("VPWR", "VPB", "KAPWR", "LOWLVPWR", "VPWRIN")
GROUND_NAMES = ("VGND", "VNB", "VSS")
OWN_TEMPLATE_PREFIX = "flopsettle_"


def read_kit_header(path) -> Header:
    """Read the library-level statements up to the first cell group."""
    library = _parse(path, stop_at_cell=True)
    name = library.args[0] if library.args else ""
    return Header(Path(path), name, library.children)


def is_corner_attribute(statement: Statement) -> bool:
    return (statement.name in ("operating_conditions", "default_operating_conditions", "voltage_map")
            or statement.name.startswith("nom_"))


def is_own_template(statement: Statement) -> bool:
    return (statement.kind == "group" and statement.name == "lu_table_template"
            and bool(statement.args) and statement.args[0].startswith(OWN_TEMPLATE_PREFIX))


def _corner_category(statement: Statement) -> str:
    return "nom" if statement.name.startswith("nom_") else statement.name


def _corner_lines(category: str, corner, header: Header) -> list[str]:
    vdd = _number(corner.vdd)
    temp = _number(corner.temp)

    if category == "operating_conditions":
        return [f'operating_conditions ("{corner.name}") {{',
                f"    voltage : {vdd};",
                "    process : 1.0;",
                f"    temperature : {temp};",
                '    tree_type : "balanced_tree";',
                "}"]
    if category == "default_operating_conditions":
        return [f'default_operating_conditions : "{corner.name}";']
    if category == "nom":
        return ["nom_process : 1.0;",
                f"nom_temperature : {temp};",
                f"nom_voltage : {vdd};"]

    lines = []
    seen = set()
    for statement in header.find("voltage_map"):
        if not statement.args:
            raise LibertyError(header.path, statement.line, "voltage_map has no supply name")
        supply = statement.args[0]
        if supply in seen:
            continue
        seen.add(supply)
        if supply in SUPPLY_NAMES:
            level = vdd
        elif supply in GROUND_NAMES:
            level = "0.0"
        else:
            raise LibertyError(header.path, statement.line,
                               f"voltage_map name {supply!r} is neither a known supply nor a ground")
        lines.append(f'voltage_map("{supply}", {level});')
    return lines


# ==============================================================================
# Header comparison
# ==============================================================================

def _canonical_value(value: str):
    parts = [part for part in re.split(r"[,\s]+", value.strip()) if part]
    try:
        numbers = tuple(float(part) for part in parts)
    except ValueError:
        return value.strip()
    return numbers if numbers else value.strip()


def _canonical(statement: Statement):
    if statement.kind == "simple":
        return ("simple", statement.name, _canonical_value(statement.value))
    args = tuple(_canonical_value(arg) for arg in statement.args)
    if statement.kind == "complex":
        return ("complex", statement.name, args)
    return ("group", statement.name, args, tuple(_canonical(child) for child in statement.children))


def _keyed(statements: list[Statement]) -> dict:
    keyed = {}
    counts: dict = {}
    for statement in statements:
        if statement.kind == "group" or statement.name == "define":
            base = (statement.kind, statement.name, statement.args[:1])
        else:
            base = (statement.kind, statement.name)
        counts[base] = counts.get(base, 0) + 1
        keyed[base + (counts[base],)] = statement
    return keyed


def _shown(statement: Statement) -> str:
    if statement.kind == "simple":
        text = statement.value
    elif statement.kind == "complex":
        text = ", ".join(statement.args)
    else:
        text = "{...}"
    text = " ".join(text.split())
    return text if len(text) <= 60 else text[:57] + "..."


def _differences(ours: list[Statement], theirs: list[Statement], prefix: str) -> list[str]:
    ours_keyed = _keyed(ours)
    theirs_keyed = _keyed(theirs)
    differences = []

    for key, kit_statement in theirs_keyed.items():
        label = prefix + kit_statement.label()
        statement = ours_keyed.get(key)
        if statement is None:
            differences.append(f"{label}: missing from written header")
        elif _canonical(statement) == _canonical(kit_statement):
            continue
        elif statement.kind == "group" and statement.args == kit_statement.args:
            differences += _differences(statement.children, kit_statement.children, label + " / ")
        else:
            differences.append(f"{label}: written {_shown(statement)!r}, kit {_shown(kit_statement)!r}")
    for key, statement in ours_keyed.items():
        if key not in theirs_keyed:
            differences.append(f"{prefix}{statement.label()}: not in kit header")

    if not differences and [key for key in ours_keyed if key in theirs_keyed] != list(theirs_keyed):
        differences.append(f"{prefix or 'library'}: statements are not in the kit order")
    return differences


def compare_header(written: Header, kit: Header) -> list[str]:
    """List the copied header statements that differ between two headers."""
    return _differences(written.copied(), kit.copied(), "")


# ==============================================================================
# Writer
# ==============================================================================

DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
INDENT = "    "


def _number(value) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"non-finite value {value}")
    text = format(value, ".10g")
    if not any(mark in text for mark in ".e"):
        text += ".0"
    return text


def _numbers(values) -> str:
    return ", ".join(_number(value) for value in values)


def _template_shape(table_name: str, table: Table) -> tuple[tuple[str, ...], tuple[int, ...]]:
    if table_name in DELAY_TABLES:
        if table.index_2 is None:
            raise ValueError(f"{table_name} table must have index_2")
        return DELAY_VARIABLES, (len(table.index_1), len(table.index_2))
    if table_name in CONSTRAINT_TABLES:
        if table.index_2 is None:
            return CONSTRAINT_VARIABLES[:1], (len(table.index_1),)
        return CONSTRAINT_VARIABLES, (len(table.index_1), len(table.index_2))
    raise ValueError(f"unknown table name {table_name!r}")


def _kit_templates(header: Header) -> dict:
    templates = {}
    for statement in header.find("lu_table_template"):
        if not statement.args or is_own_template(statement):
            continue
        variables = {}
        sizes = {}
        for child in statement.children:
            if child.kind == "simple" and child.name.startswith("variable_"):
                variables[child.name] = child.value
            elif child.kind == "complex" and child.name.startswith("index_") and child.args:
                sizes[child.name] = len([part for part in child.args[0].split(",") if part.strip()])
        templates[statement.args[0]] = (tuple(variables[key] for key in sorted(variables)),
                                        tuple(sizes[key] for key in sorted(sizes)))
    return templates


KIT_TEMPLATES = {(DELAY_VARIABLES, (7, 7)):          "del_1_7_7",
                 (CONSTRAINT_VARIABLES, (3, 3)):     "vio_3_3_1",
                 (CONSTRAINT_VARIABLES[:1], (3,)):   "constraint_3_0_1"}


def _template_name(variables, shape, kit_templates, own_templates) -> str:
    kit_name = KIT_TEMPLATES.get((variables, shape))
    if kit_name is not None and kit_templates.get(kit_name) == (variables, shape):
        return kit_name

    size = "x".join(str(count) for count in shape)
    name = f"{OWN_TEMPLATE_PREFIX}{variables[0]}_{size}"
    own_templates.setdefault(name, (variables, shape))
    return name


def _template_lines(name: str, variables, shape) -> list[str]:
    lines = [f'lu_table_template ("{name}") {{']
    for number, variable in enumerate(variables, start=1):
        lines.append(f'    variable_{number} : "{variable}";')
    for number, count in enumerate(shape, start=1):
        lines.append(f'    index_{number}("{", ".join(str(step) for step in range(1, count + 1))}");')
    lines.append("}")
    return lines


def _check_table(cell: Cell, pin: Pin, table_name: str, table: Table):
    where = f"{cell.name}/{pin.name} {table_name}"
    rows = len(table.index_1) if table.index_2 is not None else 1
    columns = len(table.index_2) if table.index_2 is not None else len(table.index_1)
    if len(table.values) != rows or any(len(row) != columns for row in table.values):
        raise ValueError(
            f"{where}: values are not {rows}x{columns} as the indexes require")


def _table_lines(table_name: str, template: str, table: Table) -> list[str]:
    lines = [f'{table_name} ("{template}") {{',
             f'    index_1("{_numbers(table.index_1)}");']
    if table.index_2 is not None:
        lines.append(f'    index_2("{_numbers(table.index_2)}");')
    rows = [f'"{_numbers(row)}"' for row in table.values]
    if len(rows) == 1:
        lines.append(f"    values({rows[0]});")
    else:
        lines.append(f"    values({rows[0]}, \\")
        for row in rows[1:-1]:
            lines.append(f"        {row}, \\")
        lines.append(f"        {rows[-1]});")
    lines.append("}")
    return lines


def _indent(lines: list[str], depth: int) -> list[str]:
    return [INDENT * depth + line if line else line for line in lines]


PG_PIN_LINES = [
    'pg_pin ("VGND") {',
    '    pg_type : "primary_ground";',
    '    related_bias_pin : "VNB";',
    '    voltage_name : "VGND";',
    '}',
    'pg_pin ("VNB") {',
    '    pg_type : "pwell";',
    '    physical_connection : "device_layer";',
    '    voltage_name : "VNB";',
    '}',
    'pg_pin ("VPB") {',
    '    pg_type : "nwell";',
    '    physical_connection : "device_layer";',
    '    voltage_name : "VPB";',
    '}',
    'pg_pin ("VPWR") {',
    '    pg_type : "primary_power";',
    '    related_bias_pin : "VPB";',
    '    voltage_name : "VPWR";',
    '}',
]


def _pin_lines(cell: Cell, pin: Pin, templates: dict) -> list[str]:
    lines = [f'pin ("{pin.name}") {{']

    # input capacitance
    if pin.direction == "input":
        capacitance = pin.capacitance
        if capacitance is None and pin.rise_capacitance is not None and pin.fall_capacitance is not None:
            capacitance = 0.5 * (pin.rise_capacitance + pin.fall_capacitance)
        if capacitance is None:
            raise ValueError(f"input pin {cell.name}/{pin.name} has no capacitance")
        lines.append(f"    capacitance : {_number(capacitance)};")
        lines.append(f'    clock : "{"true" if pin.clock else "false"}";')
    lines.append(f'    direction : "{pin.direction}";')
    if pin.direction == "input" and pin.fall_capacitance is not None:
        lines.append(f"    fall_capacitance : {_number(pin.fall_capacitance)};")
    if pin.function is not None:
        lines.append(f'    function : "{pin.function}";')
    lines.append('    related_ground_pin : "VGND";')
    lines.append('    related_power_pin : "VPWR";')
    if pin.direction == "input" and pin.rise_capacitance is not None:
        lines.append(f"    rise_capacitance : {_number(pin.rise_capacitance)};")

    # timing arcs
    for timing in pin.timings:
        lines.append("    timing () {")
        lines.append(f'        related_pin : "{timing.related_pin}";')
        if timing.timing_sense is not None:
            lines.append(f'        timing_sense : "{timing.timing_sense}";')
        lines.append(f'        timing_type : "{timing.timing_type}";')
        for table_name in DELAY_TABLES + CONSTRAINT_TABLES:
            table = timing.tables.get(table_name)
            if table is not None:
                lines.extend(_indent(_table_lines(table_name, templates[id(timing), table_name], table), 2))
        lines.append("    }")

    lines.append("}")
    return lines


def _ff_groups(cell: Cell) -> list[tuple]:
    """The ff groups of a cell in the order written, one tuple or a list of them."""
    if cell.ff is None:
        return []
    groups = [cell.ff] if isinstance(cell.ff, tuple) else cell.ff
    if not isinstance(groups, list) or not groups:
        raise ValueError(f"cell {cell.name}: ff must be a tuple or a list of tuples, "
                         f"not {cell.ff!r}")
    names = []
    for group in groups:
        if not isinstance(group, tuple) or len(group) != 4 or not all(
                isinstance(word, str) and word for word in group):
            raise ValueError(f"cell {cell.name}: ff group {group!r} is not four names")
        names += group[:2]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"cell {cell.name}: ff state {repeated[0]} is declared twice")
    return groups


def _cell_lines(cell: Cell, templates: dict) -> list[str]:
    if cell.ff is not None and cell.latch is not None:
        raise ValueError(f"cell {cell.name} has both ff and latch")
    lines = [f'cell ("{cell.name}") {{', f"    area : {_number(cell.area)};"]

    for state, inverse, clocked_on, next_state in _ff_groups(cell):
        lines += [f'    ff ("{state}","{inverse}") {{',
                  f'        clocked_on : "{clocked_on}";',
                  f'        next_state : "{next_state}";',
                  "    }"]
    if cell.latch is not None:
        state, inverse, enable, data_in = cell.latch
        lines += [f'    latch ("{state}","{inverse}") {{',
                  f'        data_in : "{data_in}";',
                  f'        enable : "{enable}";',
                  "    }"]
    if cell.pg_pins:
        lines += _indent(PG_PIN_LINES, 1)

    for pin in cell.pins:
        lines += _indent(_pin_lines(cell, pin, templates), 1)
    lines.append("}")
    return lines


def _comment_lines(name: str, corner, header: Header, generator: str) -> list[str]:
    def clean(text) -> str:
        return str(text).replace("*/", "* /")

    return ["/*",
            f" * {clean(name)}",
            f" * Written by {clean(generator)}.",
            f" * Corner {clean(corner.name)}: {_number(corner.vdd)} V, {_number(corner.temp)} C.",
            " * Timing tables and pin capacitances come from flopsettle's own ngspice",
            " * runs of the cells below. The library-level attributes are copied from",
            f" * {clean(header.path.name)}, except the operating conditions, nominal",
            " * values and voltage maps, which are those of the corner.",
            " */"]


def _library_lines(name: str, corner, header: Header, cells: list[Cell], generator: str) -> list[str]:

    # table templates
    kit_templates = _kit_templates(header)
    own_templates: dict = {}
    templates: dict = {}
    for cell in cells:
        for pin in cell.pins:
            for timing in pin.timings:
                for table_name, table in timing.tables.items():
                    variables, shape = _template_shape(table_name, table)
                    _check_table(cell, pin, table_name, table)
                    templates[id(timing), table_name] = _template_name(
                        variables, shape, kit_templates, own_templates)
    own_lines = []
    for template, (variables, shape) in own_templates.items():
        own_lines += _indent(_template_lines(template, variables, shape), 1)

    # header
    lines = _comment_lines(name, corner, header, generator)
    lines.append(f'library ("{name}") {{')
    copied = [statement for statement in header.statements if not is_own_template(statement)]
    last_template = max((index for index, statement in enumerate(copied)
                         if statement.name == "lu_table_template"), default=len(copied) - 1)
    if not copied:
        lines += own_lines
    written = set()
    for index, statement in enumerate(copied):
        if not is_corner_attribute(statement):
            lines.append(INDENT + statement.text)
        elif _corner_category(statement) not in written:
            written.add(_corner_category(statement))
            lines += _indent(_corner_lines(_corner_category(statement), corner, header), 1)
        if index == last_template:
            lines += own_lines
    for category in ("operating_conditions", "default_operating_conditions", "nom", "voltage_map"):
        if category not in written:
            lines += _indent(_corner_lines(category, corner, header), 1)

    # cells
    for cell in cells:
        lines.append("")
        lines += _indent(_cell_lines(cell, templates), 1)
    lines.append("}")
    return lines


def write_library(path, name: str, corner, header: Header, cells: list[Cell], generator: str) -> Path:
    """Write one corner's Liberty file and return its path."""
    path = Path(path)
    try:
        lines = _library_lines(name, corner, header, cells, generator)
    except ValueError as error:
        raise LibertyError(path, None, str(error)) from None

    # Write through a temporary name so that a failed run never leaves a
    # truncated library where the flow expects a finished one.
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n", encoding="utf-8")
    os.replace(partial, path)
    return path


# ==============================================================================
# Reader
# ==============================================================================

def _float(statement: Statement, path) -> float:
    try:
        return float(statement.value)
    except (TypeError, ValueError):
        raise LibertyError(path, statement.line,
                           f"'{statement.name}' is not a number ({statement.value!r})") from None


def _float_list(text: str, statement: Statement, path) -> list[float]:
    try:
        return [float(part) for part in text.split(",") if part.strip()]
    except ValueError:
        raise LibertyError(path, statement.line, f"'{statement.name}' holds a value that is not a number") from None


def _read_table(group: Statement, templates: dict, path) -> Table:
    indexes = {}
    rows = None
    for child in group.children:
        if child.kind == "complex" and child.name in ("index_1", "index_2"):
            indexes[child.name] = _float_list(",".join(child.args), child, path)
        elif child.kind == "complex" and child.name == "values":
            rows = [_float_list(arg, child, path) for arg in child.args]
    template_name = group.args[0] if group.args else ""
    if template_name == "scalar" and not indexes and rows is not None and len(rows) == 1 and len(rows[0]) == 1:
        return Table([], None, rows)
    template = templates.get(template_name, {})
    for key in ("index_1", "index_2"):
        if key not in indexes and key in template:
            indexes[key] = template[key]
    if "index_1" not in indexes or rows is None:
        raise LibertyError(path, group.line, f"table '{group.name}' has no index_1 or no values")

    index_1 = indexes["index_1"]
    index_2 = indexes.get("index_2")
    expected = (len(index_1), len(index_2)) if index_2 is not None else (1, len(index_1))
    if len(rows) != expected[0] or any(len(row) != expected[1] for row in rows):
        raise LibertyError(path, group.line,
                           f"table '{group.name}' values are not {expected[0]}x{expected[1]}")
    return Table(index_1, index_2, rows)


def _read_pin(pin: Statement, templates: dict, tables: dict, repeated: list, path) -> dict:
    data = {"direction": None, "capacitance": None, "rise_capacitance": None,
            "fall_capacitance": None, "clock": False, "function": None}
    for child in pin.children:
        if child.kind == "simple" and child.name in ("capacitance", "rise_capacitance", "fall_capacitance"):
            data[child.name] = _float(child, path)
        elif child.kind == "simple" and child.name in ("direction", "function"):
            data[child.name] = child.value
        elif child.kind == "simple" and child.name == "clock":
            data["clock"] = child.value == "true"
        elif child.kind == "group" and child.name == "timing":
            attributes = {item.name: item.value for item in child.children if item.kind == "simple"}
            related_pin = attributes.get("related_pin", "")
            timing_type = attributes.get("timing_type", "combinational")
            for item in child.children:
                if item.kind != "group" or item.name not in DELAY_TABLES + CONSTRAINT_TABLES:
                    continue
                key = (pin.args[0], related_pin, timing_type, item.name)
                table = _read_table(item, templates, path)

                # Kit arcs that differ only by a when condition share a key. The
                # first is kept and the key is listed so a caller can tell.
                if key in tables:
                    repeated.append(key)
                else:
                    tables[key] = table
    return data


def read_library(path) -> dict:
    """Read a written library into plain dictionaries for checks and later stages.

    The result holds "name", "attributes" (simple, library level), "complex"
    (name to a list of argument tuples), "groups" ((name, first argument) to
    its simple attributes) and "cells". Each cell holds "area", "ff", "latch"
    (a tuple, or a list of tuples where the cell holds several such groups),
    "pins" (name to direction, capacitances, clock and function), "tables"
    keyed by (pin, related_pin, timing_type, table name) and "repeated", the
    keys of arcs that appear more than once.
    """
    library = _parse(path, stop_at_cell=False)
    result = {"name": library.args[0] if library.args else "",
              "attributes": {}, "complex": {}, "groups": {}, "cells": {}}

    # library level
    templates = {}
    for statement in library.children:
        if statement.kind == "simple":
            result["attributes"][statement.name] = statement.value
        elif statement.kind == "complex":
            result["complex"].setdefault(statement.name, []).append(statement.args)
        elif statement.name != "cell":
            first = statement.args[0] if statement.args else ""
            result["groups"][(statement.name, first)] = {
                child.name: child.value for child in statement.children if child.kind == "simple"}
            if statement.name == "lu_table_template":
                templates[first] = {child.name: _float_list(",".join(child.args), child, path)
                                    for child in statement.children
                                    if child.kind == "complex" and child.name.startswith("index_")}

    # cells
    for statement in library.children:
        if statement.kind != "group" or statement.name != "cell":
            continue
        name = statement.args[0] if statement.args else ""
        cell = {"area": None, "ff": None, "latch": None, "pins": {}, "tables": {}, "repeated": []}
        for child in statement.children:
            if child.kind == "simple" and child.name == "area":
                cell["area"] = _float(child, path)
            elif child.kind == "group" and child.name in ("ff", "latch"):
                attributes = {item.name: item.value for item in child.children if item.kind == "simple"}
                first, second = ("clocked_on", "next_state") if child.name == "ff" else ("enable", "data_in")
                group = tuple(child.args[:2]) + (attributes.get(first), attributes.get(second))

                # several ff groups read back as a list, as the writer takes them
                if cell[child.name] is None:
                    cell[child.name] = group
                elif isinstance(cell[child.name], list):
                    cell[child.name].append(group)
                else:
                    cell[child.name] = [cell[child.name], group]
            elif child.kind == "group" and child.name == "pin" and child.args:
                cell["pins"][child.args[0]] = _read_pin(child, templates, cell["tables"], cell["repeated"], path)
        result["cells"][name] = cell
    return result
