# ==============================================================================
# verilog.py : corner views of the own cells' Verilog models
# ==============================================================================

import re

from . import config, liberty, tables

# the points whose Liberty entries the specify values take, in ns and pF
DELAY_POINT      = (config.SWEEP_TRANSITION_NS, config.SWEEP_LOAD_PF)
CONSTRAINT_POINT = (config.SWEEP_TRANSITION_NS, config.SWEEP_TRANSITION_NS)

# specify values are rounded to this many ns
ROUNDING = 0.01

_DELAY = re.compile(r"^(?P<indent>\s*)\((?P<edge>posedge\s+)?(?P<related>\w+)\s*=>\s*"
                    r"(?:\(\s*(?P<output>\w+)\s*\+:\s*\w+\s*\)|(?P<plain>\w+))\s*\)\s*=\s*"
                    r"\(\s*[-\d.]+\s*,\s*[-\d.]+\s*\)\s*;\s*$")
_CHECK = re.compile(r"^(?P<indent>\s*)\$setuphold\(\s*(?P<clock_edge>posedge|negedge)\s+"
                    r"(?P<clock>\w+)\s*,\s*(?P<data_edge>posedge|negedge)\s+(?P<data>\w+)\s*,"
                    r"\s*[-\d.]+\s*,\s*[-\d.]+\s*\)\s*;\s*$")
_BANNER = re.compile(r"\A(// =+\n// [^\n]*\n// =+\n)((?://[^\n]*\n)*)")


class VerilogError(Exception):
    pass


def _value(tables_of, key, point, where):
    table = tables_of.get(key)
    if table is None:
        raise VerilogError(f"{where}: the Liberty has no {' '.join(key)} table")
    try:
        value = tables.entry(table, *point)
    except tables.TableError as error:
        raise VerilogError(f"{where}: {' '.join(key)}: {error}") from None
    return f"{round(value / ROUNDING) * ROUNDING:.2f}"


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
    lines, changed = [], 0
    for number, line in enumerate(text.splitlines(), 1):
        place = f"{where}:{number}"
        delay, check = _DELAY.match(line), _CHECK.match(line)
        if delay:
            output = delay["output"] or delay["plain"]
            timing = "rising_edge" if delay["edge"] else "combinational"
            rise, fall = (_value(tables_of, (output, delay["related"], timing, name),
                                 DELAY_POINT, place) for name in ("cell_rise", "cell_fall"))
            head = line[:line.rindex("=") + 1]
            line = f"{head} ({rise}, {fall});"
            changed += 1
        elif check:
            sense = "rising" if check["clock_edge"] == "posedge" else "falling"
            name = "rise_constraint" if check["data_edge"] == "posedge" else "fall_constraint"
            setup, hold = (_value(tables_of, (check["data"], check["clock"], f"{kind}_{sense}",
                                              name), CONSTRAINT_POINT, place)
                           for kind in ("setup", "hold"))
            line = (f"{check['indent']}$setuphold({check['clock_edge']} {check['clock']}, "
                    f"{check['data_edge']} {check['data']}, {setup}, {hold});")
            changed += 1
        elif "$setuphold" in line or "=>" in line:
            raise VerilogError(f"{place}: a specify line that does not parse: {line.strip()!r}")
        lines.append(line)
    if not changed:
        raise VerilogError(f"{where}: no specify value to take from the Liberty")

    # the banner stays, and the comment under it names the corner's run
    text = "\n".join(lines) + "\n"
    banner = _BANNER.match(text)
    if not banner:
        raise VerilogError(f"{where}: the file does not start with its banner")
    comment = (f"// Written by flopsettle from the {corner} Liberty of arcs run {run}: the\n"
               f"// specify values are its entries rounded to 10 ps, delays at {DELAY_POINT[0]} ns\n"
               f"// and {DELAY_POINT[1]} pF, setup and hold at {CONSTRAINT_POINT[0]} ns transitions.\n")
    return banner.group(1) + comment + text[banner.end():]
