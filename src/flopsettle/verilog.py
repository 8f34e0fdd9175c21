# ==============================================================================
# verilog.py : corner views of the own cells' Verilog models
# ==============================================================================

import math
import re

from . import config, tables

# the points whose Liberty entries the specify values take, in ns and pF
DELAY_POINT      = (config.SWEEP_TRANSITION_NS, config.SWEEP_LOAD_PF)
CONSTRAINT_POINT = (config.SWEEP_TRANSITION_NS, config.SWEEP_TRANSITION_NS)

# specify values are rounded to the models' time precision, 1 ps (`timescale 1ns / 1ps):
# delays to the nearest step, setup and hold up to the next, so that no check is optimistic
ROUNDING = 0.001
PLACES   = 3
# a value this close to a step counts as on it, against the float error of value / ROUNDING
ON_STEP  = 1e-9

_VALUE = r"(-?\d+(?:\.\d+)?)"
_DELAY = re.compile(r"^(?P<indent>\s*)\((?P<edge>posedge\s+)?(?P<related>\w+)\s*=>\s*"
                    r"(?:\(\s*(?P<output>\w+)\s*\+:\s*\w+\s*\)|(?P<plain>\w+))\s*\)\s*=\s*"
                    rf"\(\s*{_VALUE}\s*,\s*{_VALUE}\s*\)\s*;\s*$")
_CHECK = re.compile(r"^(?P<indent>\s*)\$setuphold\(\s*(?P<clock_edge>posedge|negedge)\s+"
                    r"(?P<clock>\w+)\s*,\s*(?P<data_edge>posedge|negedge)\s+(?P<data>\w+)\s*,"
                    rf"\s*{_VALUE}\s*,\s*{_VALUE}\s*\)\s*;\s*$")
_BANNER = re.compile(r"\A(// =+\n// [^\n]*\n// =+\n)((?://[^\n]*\n)*)")


class VerilogError(Exception):
    pass


def _parsed(text, where):
    """(line number, line, [(table key, point, written value in ns)]) of every line;
    the list is empty for a line that is not a specify value."""
    for number, line in enumerate(text.splitlines(), 1):
        delay, check = _DELAY.match(line), _CHECK.match(line)
        if delay:
            output = delay["output"] or delay["plain"]
            timing = "rising_edge" if delay["edge"] else "combinational"
            values = [((output, delay["related"], timing, name), DELAY_POINT, float(written))
                      for name, written in zip(("cell_rise", "cell_fall"), delay.groups()[-2:])]
        elif check:
            sense = "rising" if check["clock_edge"] == "posedge" else "falling"
            name = "rise_constraint" if check["data_edge"] == "posedge" else "fall_constraint"
            values = [((check["data"], check["clock"], f"{kind}_{sense}", name),
                       CONSTRAINT_POINT, float(written))
                      for kind, written in zip(("setup", "hold"), check.groups()[-2:])]
        elif "$setuphold" in line or "=>" in line:
            raise VerilogError(f"{where}:{number}: a specify line that does not parse: "
                               f"{line.strip()!r}")
        else:
            values = []
        yield number, line, values


def entry(tables_of, key, point, where):
    """The Liberty entry of one specify value, in ns."""
    table = tables_of.get(key)
    if table is None:
        raise VerilogError(f"{where}: the Liberty has no {' '.join(key)} table")
    try:
        return tables.entry(table, *point)
    except tables.TableError as error:
        raise VerilogError(f"{where}: {' '.join(key)}: {error}") from None


def written(value, up=False):
    """A specify value as the model writes it, in ns to 1 ps; up rounds a check up."""
    steps = math.ceil(value / ROUNDING - ON_STEP) if up else round(value / ROUNDING)
    return f"{steps * ROUNDING + 0.0:.{PLACES}f}"


def specify_values(text, where="verilog"):
    """(place, table key, point, value in ns) of every specify value of a model."""
    values = [(f"{where}:{number}", key, point, value)
              for number, _, parsed in _parsed(text, where) for key, point, value in parsed]
    if not values:
        raise VerilogError(f"{where}: no specify value to take from the Liberty")
    return values


def corner_view(text, cell, library, corner, run, where="verilog"):
    """The Verilog model text with every specify value taken from the corner's Liberty.

    library is liberty.read_library of the corner's file. A delay takes
    cell_rise and cell_fall at DELAY_POINT, and a $setuphold takes the
    setup and hold constraints of its data edge at CONSTRAINT_POINT.
    """
    group = library["cells"].get(cell)
    if group is None:
        raise VerilogError(f"{where}: the Liberty has no cell {cell}")
    tables_of = group["tables"]
    numbered = list(_parsed(text, where))
    if not any(parsed for _, _, parsed in numbered):
        raise VerilogError(f"{where}: no specify value to take from the Liberty")
    lines = []
    for number, line, parsed in numbered:
        if parsed:
            first, second = (written(entry(tables_of, key, point, f"{where}:{number}"),
                                     up=key[3].endswith("_constraint"))
                             for key, point, _ in parsed)
            delay = _DELAY.match(line)
            if delay:
                line = f"{line[:line.rindex('=') + 1]} ({first}, {second});"
            else:
                check = _CHECK.match(line)
                line = (f"{check['indent']}$setuphold({check['clock_edge']} {check['clock']}, "
                        f"{check['data_edge']} {check['data']}, {first}, {second});")
        lines.append(line)

    # the banner stays, and the comment under it names the corner's run
    text = "\n".join(lines) + "\n"
    banner = _BANNER.match(text)
    if not banner:
        raise VerilogError(f"{where}: the file does not start with its banner")
    comment = (f"// Written by flopsettle from the {corner} Liberty of arcs run {run}: the\n"
               f"// specify values are its entries, delays at {DELAY_POINT[0]} ns and\n"
               f"// {DELAY_POINT[1]} pF to the nearest ps, setup and hold at\n"
               f"// {CONSTRAINT_POINT[0]} ns transitions up to the next ps.\n")
    return banner.group(1) + comment + text[banner.end():]
