# ==============================================================================
# test_pairs.py : storage loops of the cells and the check of their pairs
# ==============================================================================

import dataclasses

import pytest

from flopsettle import cli, config, flow, pairs
from flopsettle.pairs import PairError

from conftest import CASES, ROOT

FOLDER = CASES / "pairs"
KIT_FF = "sky130_fd_sc_hd__dfxtp_1"
OWN_FF = "fs_tg_dff_1"

# every cell of the table with its pair and, for flip-flops, its slave pair
TABLE = config.load(ROOT).cells
PAIRS = [(name, what, pair) for name, cell in TABLE.items()
         for what, pair in (("pair", cell.pair), ("slave pair", cell.slave_pair)) if pair]
OWN = [(name, what, pair) for name, what, pair in PAIRS if TABLE[name].netlist != config.EXTRACTED]


def loops_of(setup, name):
    return pairs.cell_loops(setup, setup.cells[name])


def unordered(loops):
    return {frozenset(node.lower() for node in pair) for pair in loops}


def case(name, cell_name):
    return pairs.find_loops((FOLDER / name).read_text(), cell_name, FOLDER / name)


def case_cell(setup, name, cell_name, ports, pair):
    """A cell of the table's bare latch form on a netlist of tests/cases/pairs."""
    return dataclasses.replace(setup.cells["fs_bare_latch"], name=cell_name, ports=tuple(ports),
                               netlist=str(FOLDER / name), pair=tuple(pair))


# ------------------------------------------------------------------------------
# The kit flip-flop on its extraction
# ------------------------------------------------------------------------------

def test_kit_flip_flop_master_pair_is_a_loop(setup):
    cell = setup.cells[KIT_FF]
    assert cell.pair == ("a_466_413", "a_634_159")
    pairs.check_pair(loops_of(setup, KIT_FF), cell.pair)
    flow.check_nodes(setup, [dataclasses.replace(cell, slave_pair=())])


def test_kit_flip_flop_slave_pair_is_a_loop(setup):
    cell = setup.cells[KIT_FF]
    assert cell.slave_pair == ("a_891_413", "a_1059_315")
    pairs.check_pair(loops_of(setup, KIT_FF), cell.slave_pair)
    flow.check_nodes(setup, [dataclasses.replace(cell, pair=cell.slave_pair, slave_pair=())])


def test_kit_flip_flop_finds_its_master_and_slave_loops(setup):
    assert unordered(loops_of(setup, KIT_FF)) == {frozenset({"a_466_413", "a_634_159"}),
                                                  frozenset({"a_891_413", "a_1059_315"})}


@pytest.mark.parametrize("what", ["pair", "slave_pair"])
def test_master_node_with_slave_node_fails_the_kit_flip_flop(setup, what):
    cell = dataclasses.replace(setup.cells[KIT_FF], **{what: ("a_466_413", "a_891_413")})
    label = what.replace("_", " ")
    with pytest.raises(flow.StageError) as caught:
        flow.check_nodes(setup, [cell])
    message = str(caught.value)
    assert message.startswith(f"cell {KIT_FF}: {label} a_466_413, a_891_413 is no storage loop of "
                              f"{config.netlist_path(setup, cell)}"), message
    with pytest.raises(PairError, match="a_466_413, a_891_413"):
        pairs.check_pair(loops_of(setup, KIT_FF), ("a_466_413", "a_891_413"))


# ------------------------------------------------------------------------------
# Every cell of the table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, what, pair", PAIRS, ids=[f"{n}-{w}" for n, w, _ in PAIRS])
def test_every_pair_of_the_table_is_a_loop(setup, name, what, pair):
    pairs.check_pair(loops_of(setup, name), pair, what=what)


@pytest.mark.parametrize("name, what, pair", OWN, ids=[f"{n}-{w}" for n, w, _ in OWN])
def test_every_own_pair_reversed_is_a_loop(setup, name, what, pair):
    pairs.check_pair(loops_of(setup, name), tuple(reversed(pair)), what=what)
    field = "pair" if what == "pair" else "slave_pair"
    cell = dataclasses.replace(setup.cells[name], **{field: tuple(reversed(pair))})
    flow.check_nodes(setup, [cell])


def test_node_check_passes_the_whole_table(setup):
    flow.check_nodes(setup, list(setup.cells.values()))


def test_table_cells_hold_exactly_their_loops(setup):
    """The finder's whole list for each cell, in natural order of the names, so that a
    coarser stage rule shows."""
    expected = {
        "fs_tg_dff_1": [("m1", "m2"), ("s1", "s2")],
        "fs_jam_latch_1": [("la", "lb")],
        "sky130_fd_sc_hd__dlxtp_1": [("a_560_47", "a_713_21")],
        "fs_sync2_1": [("x1.m1", "x1.m2"), ("x1.s1", "x1.s2"), ("x2.m1", "x2.m2"), ("x2.s1", "x2.s2")],
        "fs_bare_latch": [("A", "B")],
        KIT_FF: [("a_466_413", "a_634_159"), ("a_891_413", "a_1059_315")],
        # the combinational cells hold no loop
        "sky130_fd_sc_hd__inv_1": [],
        "sky130_fd_sc_hd__buf_1": [],
    }
    assert set(expected) == set(setup.cells)
    for name, loops in expected.items():
        assert loops_of(setup, name) == loops, name


# ------------------------------------------------------------------------------
# The own flip-flop
# ------------------------------------------------------------------------------

def test_own_flip_flop_lists_its_master_and_slave_loops(setup):
    assert loops_of(setup, OWN_FF) == [("m1", "m2"), ("s1", "s2")]


@pytest.mark.parametrize("pair", [("m1", "s1"), ("m2", "s1"), ("m1", "s2"), ("m2", "s2"),
                                  ("m1", "mfeed"), ("s2", "Q"), ("m1", "m1")])
def test_own_flip_flop_pair_across_latches_fails(setup, pair):
    cell = dataclasses.replace(setup.cells[OWN_FF], pair=pair)
    with pytest.raises(flow.StageError,
                       match=f"cell {OWN_FF}: pair {pair[0]}, {pair[1]} is no storage loop"):
        flow.check_nodes(setup, [cell])


def test_own_flip_flop_slave_pair_across_latches_fails(setup):
    cell = dataclasses.replace(setup.cells[OWN_FF], slave_pair=("m2", "s1"))
    with pytest.raises(flow.StageError, match=f"cell {OWN_FF}: slave pair m2, s1 is no storage loop"):
        flow.check_nodes(setup, [cell])


def test_missing_node_keeps_the_node_message(setup):
    cell = dataclasses.replace(setup.cells[OWN_FF], pair=("m1", "m9"))
    with pytest.raises(flow.StageError, match="pair node m9 is not a node of"):
        flow.check_nodes(setup, [cell])


def test_synchronizer_pair_of_the_second_stage_passes_and_across_stages_fails(setup):
    sync = setup.cells["fs_sync2_1"]
    flow.check_nodes(setup, [dataclasses.replace(sync, pair=("x2.m2", "x2.m1"))])
    with pytest.raises(flow.StageError, match="pair x1.m1, x2.m2 is no storage loop"):
        flow.check_nodes(setup, [dataclasses.replace(sync, pair=("x1.m1", "x2.m2"))])


# ------------------------------------------------------------------------------
# Hand-written netlists
# ------------------------------------------------------------------------------

def test_nested_instances_and_kit_capacitor():
    assert case("two_latches.spice", "fs_pairs_two") == [("A", "B"), ("C", "D")]


def test_supply_ports_join_no_stage():
    assert case("supply_ports.spice", "fs_pairs_supplies") == [("A", "B")]


def test_equalizing_switch_keeps_the_loop():
    assert case("equalized.spice", "fs_pairs_equalized") == [("A", "B")]


def test_feedback_through_one_device_type_is_no_loop():
    assert case("nfet_feedback.spice", "fs_pairs_nfet") == []


# ------------------------------------------------------------------------------
# Garbled netlists
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, cell_name, message", [
    ("too_few_nodes.spice", "fs_pairs_short",
     "device X4 in fs_pairs_short has 3 nodes, sky130_fd_pr__pfet_01v8_hvt takes 4"),
    ("unknown_subckt.spice", "fs_pairs_unknown",
     "instance X3 in fs_pairs_unknown of unknown subcircuit fs_pairs_inv"),
    ("port_count.spice", "fs_pairs_ports",
     "instance X2 in fs_pairs_ports has 5 nodes, subcircuit fs_pairs_inv has 6 ports"),
    ("mos_element.spice", "fs_pairs_mos", "M1 in fs_pairs_mos is a MOSFET element"),
    ("no_devices.spice", "fs_pairs_empty", "subcircuit fs_pairs_empty holds no MOSFET"),
    ("two_latches.spice", "fs_pairs_three", "no subcircuit fs_pairs_three"),
])
def test_garbled_netlist_fails(name, cell_name, message):
    with pytest.raises(PairError) as caught:
        case(name, cell_name)
    assert str(caught.value).startswith(f"{FOLDER / name}: {message}"), str(caught.value)


def test_garbled_netlist_fails_the_node_check(setup):
    cell = case_cell(setup, "too_few_nodes.spice", "fs_pairs_short",
                     ["A", "B", "VGND", "VNB", "VPB", "VPWR"], ["A", "B"])
    with pytest.raises(flow.StageError,
                       match=r"cell fs_pairs_short: .*too_few_nodes.spice: device X4 .* has 3 nodes"):
        flow.check_nodes(setup, [cell])


def test_synchronizer_without_its_flip_flop_fails():
    text = (ROOT / "cells" / "fs_sync2_1.spice").read_text()
    with pytest.raises(PairError, match="instance X1 in fs_sync2_1 of unknown subcircuit fs_tg_dff_1"):
        pairs.find_loops(text, "fs_sync2_1")


def test_instance_of_itself_fails():
    text = (FOLDER / "two_latches.spice").read_text().replace(
        "Xb Q P VGND VNB VPB VPWR fs_pairs_inv", "Xb Q P VGND VNB VPB VPWR fs_pairs_latch")
    with pytest.raises(PairError, match="instance xa.Xb of fs_pairs_latch inside fs_pairs_latch"):
        pairs.find_loops(text, "fs_pairs_two")


# ------------------------------------------------------------------------------
# The pairs command
# ------------------------------------------------------------------------------

def test_pairs_command_lists_each_loop(monkeypatch, capsys):
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(ROOT))
    assert cli.main(["pairs", "fs_tg_dff_1", "fs_sync2_1"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "pairs      fs_tg_dff_1: m1 m2", "pairs      fs_tg_dff_1: s1 s2",
        "pairs      fs_sync2_1: x1.m1 x1.m2", "pairs      fs_sync2_1: x1.s1 x1.s2",
        "pairs      fs_sync2_1: x2.m1 x2.m2", "pairs      fs_sync2_1: x2.s1 x2.s2"]


def test_pairs_command_fails_without_a_loop_or_a_cell(monkeypatch, capsys):
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(ROOT))
    assert cli.main(["pairs", "nokit_dff_1"]) == 1
    assert "unknown cell 'nokit_dff_1'" in capsys.readouterr().err
    monkeypatch.setattr(pairs, "cell_loops", lambda setup, cell: [])
    assert cli.main(["pairs", "fs_jam_latch_1"]) == 1
    assert "fs_jam_latch_1: no storage loop in" in capsys.readouterr().out
