# ==============================================================================
# test_jam.py : jam latch netlist, writes and holds
# ==============================================================================

import pytest

from flopsettle import config, engine, models

from conftest import CASES, ROOT

JAM = CASES / "jam"
NETLIST = ROOT / "cells" / "fs_jam_latch_1.spice"
CELL = "fs_jam_latch_1"
PORTS = ["clk", "d", "vgnd", "vnb", "vpb", "vpwr", "q"]

# upper limits of the D to Q delays at the 3.43455 fF load
DELAY_LIMIT_S = {"tt_025C_1v80": 0.5e-9, "ss_n40C_1v60": 1.0e-9}

FLAVOURS = {"sky130_fd_pr__nfet_01v8": "vnb", "sky130_fd_pr__pfet_01v8_hvt": "vpb"}


@pytest.fixture(scope="module")
def bench():
    return config.load(ROOT)


# ==============================================================================
# Netlist
# ==============================================================================

def devices():
    _, lines = engine.subckt_table(NETLIST.read_text())[CELL]
    rows = []
    for line in lines:
        words = line.split()
        values = dict(word.lower().split("=") for word in words if "=" in word)
        nodes = [word.lower() for word in words[1:5]]
        rows.append((words[0], nodes, words[5], {key: float(value) for key, value in values.items()}))
    return rows


def test_pair_nodes_are_internal():
    table = engine.subckt_table(NETLIST.read_text())
    ports, _ = table[CELL]
    assert ports == PORTS
    internal = engine.subckt_nodes(table, CELL) - set(ports)
    assert {"la", "lb"} <= internal, internal


def test_device_flavours_and_diffusions():
    rows = devices()
    assert len(rows) == 12

    # a shared diffusion needs a neighbour of the same flavour on its node
    shared = {}
    for name, (drain, gate, source, body), model, values in rows:
        assert FLAVOURS.get(model) == body, name
        assert values["l"] == 0.15, name
        width = values["w"]
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            end = (0.26 * width, 2 * (width + 0.26))
            side = (0.135 * width, width + 0.27)
            got = (values[area], values[perimeter])
            if got == pytest.approx(side, abs=1e-9):
                shared.setdefault((model, node), []).append(name)
            else:
                assert got == pytest.approx(end, abs=1e-9), f"{name} {area} {perimeter}"
    lonely = {key: names for key, names in shared.items() if len(names) < 2}
    assert lonely == {}, lonely


# ==============================================================================
# Writes and holds in ngspice
# ==============================================================================

def simulate(folder, bench, name):
    corner = bench.corners[name]
    text = NETLIST.read_text()
    subset = models.build_models(f".lib {bench.kit_library} {corner.process}", [text],
                                 folder / "models.spice")
    values = {"vdd": engine.spice_number(corner.vdd),
              "half": engine.spice_number(corner.vdd / 2),
              "temp": engine.spice_number(corner.temp)}

    control = engine.DeckTemplate((JAM / "logic.cir").read_text()).substitute(values)
    testbench = engine.DeckTemplate((JAM / "logic_tb.cir").read_text()).substitute(values)
    files = {"logic_tb.cir": testbench, "models.spice": subset.read_text(), NETLIST.name: text}
    job = engine.Job("logic", folder / "logic", control, files, keys=["0"],
                     columns=engine.parse_columns(control, JAM / "logic.cir"))
    return engine.run_job(job).points[0].values, corner.vdd


@pytest.mark.parametrize("name", ["tt_025C_1v80", "ss_n40C_1v60"])
def test_writes_and_holds(tmp_path, bench, name):
    values, vdd = simulate(tmp_path, bench, name)
    high, low = 0.9 * vdd, 0.1 * vdd

    # Q follows D, and the pair takes la = not D
    assert values["q_one"] > high and values["q_zero"] < low, values
    assert values["la_one"] < low and values["lb_one"] > high, values
    assert values["la_zero"] > high and values["lb_zero"] < low, values

    # both values held with D toggling
    assert values["q_held_one"] > high, values
    assert values["q_cleared"] < low, values
    assert values["q_held_zero"] < low, values

    for edge in ("delay_rise", "delay_fall"):
        assert 0 < values[edge] < DELAY_LIMIT_S[name], values
