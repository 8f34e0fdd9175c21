# ==============================================================================
# pairs.py : storage loops of a cell's netlist and the check of a named pair
# ==============================================================================
# A storage loop is two nodes, each driving the gates of a CMOS stage whose
# output is the other node. The stages are the channel-connected components of
# the flattened cell: nets joined through the source and drain of every kit
# MOSFET, never through a supply rail. A node drives a component when it is the
# gate of both an nfet and a pfet in it, so an inverter, a clocked inverter and
# an inverter followed by a transmission gate (which the component joins) all
# count, while a node that gates only one device type does not.

import re
from dataclasses import dataclass

from . import config, engine, liberty


class PairError(Exception):
    pass


# the kit's MOSFETs, instances with drain, gate, source and body, of which the
# isolated 20 V nfet has a fifth node, its substrate
_MOSFET = re.compile(r"sky130_fd_pr__(?:special_|esd_)?([np])fet_[0-9a-z]+(?:_[0-9a-z]+)*")
_MOSFET_NODES = {"sky130_fd_pr__nfet_20v0_iso": 5}
MOSFET_NODES = 4

# every other element of the kit (capacitors, resistors, diodes, bipolars)
# joins no stage, like the netlist's own capacitors
_KIT = "sky130_fd_pr__"

# nets that never join a stage: the kit's rails, ngspice's ground, and every
# port of the cell that Liberty names a supply or a ground
RAILS = ("VPWR", "VGND", "VPB", "VNB")
GROUNDS = ("0", "gnd")


@dataclass(frozen=True)
class Device:
    name: str       # flat instance name, x1.x9 inside instance x1
    kind: str       # "n" or "p"
    drain: str
    gate: str
    source: str


@dataclass
class Flat:
    devices: list
    rails: set
    spelling: dict  # flat node key to its spelling in the netlist


def _where(where, cell_name):
    return str(where) if where else f"netlist of {cell_name}"


def flatten(text, cell_name, where=None):
    """Every kit MOSFET of a cell's subcircuit, through its instances, with flat node names.

    A node inside instance x1 is named x1.node, as the testbenches name it
    (without their xdut. prefix), and the keys are lower case. A device line
    with the wrong node count, an instance of a subcircuit that the text does
    not hold, a MOSFET element that is no kit instance, and a cell without a
    single MOSFET all fail.
    """
    where = _where(where, cell_name)
    subckts = engine.subckt_table(text)
    top = cell_name.lower()
    if top not in subckts:
        raise PairError(f"{where}: no subcircuit {cell_name}")
    ports = subckts[top][0]
    supplies = {name.lower() for name in RAILS + liberty.SUPPLY_NAMES + liberty.GROUND_NAMES}
    rails = {port for port in ports if port in supplies} | {name.lower() for name in RAILS}
    rails |= set(GROUNDS)

    devices, spelling = [], {}

    def flat(raw, prefix, mapping):
        key = raw.lower()
        if key in mapping:
            return mapping[key]
        if key in GROUNDS:
            return key
        spelling.setdefault(prefix + key, prefix + raw)
        return prefix + key

    def walk(name, prefix, mapping, stack):
        for line in subckts[name][1]:
            if line.startswith("."):
                continue
            kind = line[0].lower()
            label = prefix + line.split()[0]
            if kind == "m":
                raise PairError(f"{where}: {label} in {name} is a MOSFET element; the finder reads "
                                f"the kit's devices, which are x instances of sky130_fd_pr models")
            if kind != "x":
                continue
            nodes, model = engine._element_nodes(line)
            mosfet = _MOSFET.fullmatch(model)
            if mosfet:
                count = _MOSFET_NODES.get(model, MOSFET_NODES)
                if len(nodes) != count:
                    raise PairError(f"{where}: device {label} in {name} has {len(nodes)} nodes, "
                                    f"{model} takes {count} (drain, gate, source, body)")
                drain, gate, source = (flat(node, prefix, mapping) for node in nodes[:3])
                for node in nodes[3:]:
                    flat(node, prefix, mapping)
                devices.append(Device(label.lower(), mosfet.group(1), drain, gate, source))
            elif model in subckts:
                if model in stack:
                    raise PairError(f"{where}: instance {label} of {model} inside {model} itself")
                inner = subckts[model][0]
                if len(nodes) != len(inner):
                    raise PairError(f"{where}: instance {label} in {name} has {len(nodes)} nodes, "
                                    f"subcircuit {model} has {len(inner)} ports")
                outer = {port: flat(node, prefix, mapping) for port, node in zip(inner, nodes)}
                walk(model, prefix + line.split()[0].lower() + ".", outer, stack + (model,))
            elif not model.startswith(_KIT):
                raise PairError(f"{where}: instance {label} in {name} of unknown subcircuit {model}")

    walk(top, "", {}, (top,))
    if not devices:
        raise PairError(f"{where}: subcircuit {cell_name} holds no MOSFET of the kit")
    return Flat(devices, rails, spelling)


def stages(flat):
    """The channel-connected component of every node on a source or drain, by its root."""
    parent = {}

    def root(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for device in flat.devices:
        ends = [node for node in (device.drain, device.source) if node not in flat.rails]
        for node in ends:
            root(node)
        if len(ends) == 2:
            parent[root(ends[0])] = root(ends[1])
    return {node: root(node) for node in parent}


def drives(flat, component):
    """Every node that gates both an nfet and a pfet of a component, by component."""
    kinds = {}
    for device in flat.devices:
        ends = [node for node in (device.drain, device.source) if node not in flat.rails]
        if not ends or device.gate in flat.rails:
            continue
        kinds.setdefault((device.gate, component[ends[0]]), set()).add(device.kind)
    driven = {}
    for (gate, stage), found in kinds.items():
        if found == {"n", "p"}:
            driven.setdefault(gate, set()).add(stage)
    return driven


def _natural(name):
    """Sort key that puts a_891_413 before a_1059_315 and x2.m1 before x10.m1."""
    return [(0, int(part), "") if part.isdigit() else (1, 0, part)
            for part in re.split(r"(\d+)", name.lower())]


def find_loops(text, cell_name, where=None):
    """Every storage loop of a cell's netlist, as node pairs in netlist spelling.

    Nodes a and b form a loop when each drives the stage of the other. The two
    stages are one when a switch joins the nodes, as an equalizing nfet does
    in a sense amplifier, and such a pair is still a loop. Each loop comes
    once, its nodes and the loops in natural order of the names (digits
    compared as numbers).
    """
    flat = flatten(text, cell_name, where)
    component = stages(flat)
    driven = drives(flat, component)
    loops = set()
    for a, stages_a in driven.items():
        if a not in component:
            continue
        for b, stages_b in driven.items():
            if b != a and b in component and component[b] in stages_a \
                    and component[a] in stages_b:
                loops.add(tuple(sorted((flat.spelling[a], flat.spelling[b]), key=_natural)))
    return sorted(loops, key=lambda pair: [_natural(node) for node in pair])


def cell_loops(setup, cell):
    """Every storage loop of the netlist that the bench simulates for a cell."""
    return find_loops(config.cell_netlist(setup, cell), cell.name, config.netlist_path(setup, cell))


def check_pair(loops, pair, where=None, what="pair"):
    """Fails, naming both nodes, unless they are one of the loops that find_loops gave."""
    first, second = pair
    wanted = {first.lower(), second.lower()}
    if len(wanted) == 2 and any({a.lower(), b.lower()} == wanted for a, b in loops):
        return
    found = ", ".join(f"{a}/{b}" for a, b in loops) or "none"
    raise PairError(f"{what} {first}, {second} is no storage loop of {where or 'the netlist'} "
                    f"(its loops: {found})")
