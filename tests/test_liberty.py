# ==============================================================================
# test_liberty.py : Liberty header copy, writer and reader
# ==============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from flopsettle.liberty import (Cell, LibertyError, Pin, Table, Timing, compare_header,
                                constraint_axes, read_kit_header, read_library, write_library)

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
GENERATOR = "flopsettle 0.1.0, run test"

TRANSITION = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOAD       = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058]
CONSTRAINT = [0.01, 0.5, 1.5]

SS_CORNER = SimpleNamespace(name="ss_n40C_1v60", vdd=1.60, temp=-40.0)
TT_CORNER = SimpleNamespace(name="tt_025C_1v80", vdd=1.80, temp=25.0)


# ==============================================================================
# Fixtures and sample cell
# ==============================================================================

@pytest.fixture(scope="module")
def kit_header():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set, so the kit Liberty file cannot be found")
    path = Path(root) / KIT_LIBERTY
    if not path.is_file():
        pytest.fail(f"kit Liberty file {path} is missing")
    return read_kit_header(path)


def delay_table(index_1, index_2, base, slope, load_slope):
    values = [[base + slope * transition + load_slope * load + 0.9 * transition * load
               for load in index_2] for transition in index_1]
    return Table(list(index_1), list(index_2), values)


def constraint_table(base, clock_slope, data_slope):
    values = [[base + clock_slope * clock + data_slope * data for data in CONSTRAINT]
              for clock in CONSTRAINT]
    return Table(list(CONSTRAINT), list(CONSTRAINT), values)


def sample_cell(delay_rows=TRANSITION):
    clock_to_q = Timing("CLK", "rising_edge", "non_unate", {
        "cell_rise":       delay_table(delay_rows, LOAD, 0.27, 0.11, 4.3),
        "rise_transition": delay_table(delay_rows, LOAD, 0.03, 0.02, 9.1),
        "cell_fall":       delay_table(delay_rows, LOAD, 0.29, 0.13, 3.7),
        "fall_transition": delay_table(delay_rows, LOAD, 0.04, 0.01, 6.2),
    })
    setup = Timing("CLK", "setup_rising", None, {
        "rise_constraint": constraint_table(0.06, -0.02, 0.17),
        "fall_constraint": constraint_table(0.11, -0.03, 0.23),
    })
    hold = Timing("CLK", "hold_rising", None, {
        "rise_constraint": constraint_table(-0.04, 0.05, -0.08),
        "fall_constraint": constraint_table(-0.07, 0.06, -0.12),
    })
    pins = [Pin("CLK", "input", rise_capacitance=0.001877, fall_capacitance=0.001712, clock=True),
            Pin("D", "input", rise_capacitance=0.001674, fall_capacitance=0.001681,
                timings=[setup, hold]),
            Pin("Q", "output", function="IQ", timings=[clock_to_q])]
    return Cell("sky130_fd_sc_hd__dfxtp_1", 20.0192, pins, ff=("IQ", "IQ_N", "CLK", "D"))


def write_sample(directory, header, corner=TT_CORNER, cells=None):
    path = Path(directory) / "lib" / f"flopsettle__{corner.name}.lib"
    cells = [sample_cell()] if cells is None else cells
    return write_library(path, f"flopsettle__{corner.name}", corner, header, cells, GENERATOR)


def assert_tables_close(read: Table, written: Table):
    assert read.index_2 is not None
    for got, want in zip([read.index_1, read.index_2] + read.values,
                         [written.index_1, written.index_2] + written.values, strict=True):
        assert len(got) == len(want)
        assert all(math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0) for a, b in zip(got, want))


# ==============================================================================
# Header copy
# ==============================================================================

def test_copied_header_matches_kit(kit_header, tmp_path):
    path = write_sample(tmp_path, kit_header, SS_CORNER)
    assert compare_header(read_kit_header(path), kit_header) == []


def test_committed_slow_corner_sample_matches_the_kit_header(kit_header):
    # the sample of CI's two cells at ss_n40C_1v60, from arcs run
    # run-20261221T042445Z; its own attributes are the corner's
    path = Path(__file__).parents[1] / "liberty" / "flopsettle_ss_n40C_1v60.lib"
    assert compare_header(read_kit_header(path), kit_header) == []
    library = read_library(path)
    assert library["attributes"]["default_operating_conditions"] == "ss_n40C_1v60"
    assert float(library["attributes"]["nom_voltage"]) == 1.6
    assert float(library["attributes"]["nom_temperature"]) == -40.0
    assert set(library["cells"]) == {"fs_tg_dff_1", "sky130_fd_sc_hd__dfxtp_1"}


def test_compare_header_reports_changed_attribute(kit_header, tmp_path):
    path = write_sample(tmp_path, kit_header)
    text = path.read_text().replace("slew_upper_threshold_pct_rise :  80.00000000;",
                                    "slew_upper_threshold_pct_rise : 70.0;")
    path.write_text(text)
    differences = compare_header(read_kit_header(path), kit_header)
    assert len(differences) == 1
    assert differences[0].startswith("slew_upper_threshold_pct_rise")


def change_in_group(path, opening, old, new):
    """Replace old by new once inside the group that opens with the given text."""
    text = path.read_text()
    start = text.index(f"{opening} {{")
    end = text.index("}", start)
    body = text[start:end]
    assert body.count(old) == 1
    path.write_text(text[:start] + body.replace(old, new) + text[end:])


@pytest.mark.parametrize("opening, old, new, difference", [
    ('lu_table_template ("del_1_7_7")', 'variable_2 : "total_output_net_capacitance";',
     'variable_2 : "input_net_transition";',
     "lu_table_template(\"del_1_7_7\") / variable_2: written 'input_net_transition', "
     "kit 'total_output_net_capacitance'"),
    ('lu_table_template ("vio_3_3_1")', 'index_2("1, 2, 3");', "",
     'lu_table_template("vio_3_3_1") / index_2: missing from written header'),
], ids=["changed", "missing"])
def test_compare_header_labels_statement_inside_group(kit_header, tmp_path, opening, old, new,
                                                      difference):
    # a kit group that the comparison covers
    group = difference.split(" / ")[0]
    assert group in [statement.label() for statement in kit_header.copied()]
    path = write_sample(tmp_path, kit_header)
    change_in_group(path, opening, old, new)
    assert compare_header(read_kit_header(path), kit_header) == [difference]


def test_corner_attributes_follow_corner(kit_header, tmp_path):
    path = write_sample(tmp_path, kit_header, SS_CORNER)
    library = read_library(path)

    conditions = {key: value for key, value in library["groups"].items()
                  if key[0] == "operating_conditions"}
    assert list(conditions) == [("operating_conditions", "ss_n40C_1v60")]
    values = conditions["operating_conditions", "ss_n40C_1v60"]
    assert float(values["voltage"]) == 1.6
    assert float(values["temperature"]) == -40.0
    assert float(values["process"]) == 1.0
    assert library["attributes"]["default_operating_conditions"] == "ss_n40C_1v60"

    assert float(library["attributes"]["nom_voltage"]) == 1.6
    assert float(library["attributes"]["nom_temperature"]) == -40.0
    assert float(library["attributes"]["nom_process"]) == 1.0

    voltages = {name: float(level) for name, level in library["complex"]["voltage_map"]}
    assert voltages["VPWR"] == 1.6
    assert voltages["VGND"] == 0.0
    assert len(voltages) == len(kit_header.find("voltage_map"))

    lines = [line for line in path.read_text().splitlines() if "operating_conditions" in line]
    assert lines and not any("tt_025C_1v80" in line for line in lines)


@pytest.mark.parametrize("name, differences", [
    ("templates_swapped.lib", ["library: statements are not in the kit order"]),
    ("templates_renamed.lib", ['lu_table_template("vio_3_3_1"): missing from written header',
                               'lu_table_template("vio_3_3_2"): not in kit header']),
])
def test_compare_header_matches_groups_by_name(name, differences):
    kit = read_kit_header(CASES / "templates_kit.lib")
    assert compare_header(read_kit_header(CASES / name), kit) == differences


# ==============================================================================
# Kit header errors
# ==============================================================================

def test_missing_kit_file_fails(tmp_path):
    missing = tmp_path / "absent.lib"
    with pytest.raises(LibertyError, match="absent.lib"):
        read_kit_header(missing)


@pytest.mark.parametrize("name, line", [
    ("unclosed_group.lib", 7),
    ("early_close.lib", 11),
    ("missing_value.lib", 7),
    ("no_library.lib", 5),
])
def test_garbled_kit_header_fails_with_line(name, line):
    path = CASES / name
    with pytest.raises(LibertyError) as failure:
        read_kit_header(path)
    assert f"{path}:{line}:" in str(failure.value)


# ==============================================================================
# Tables
# ==============================================================================

def test_tables_round_trip(kit_header, tmp_path):
    cell = sample_cell()
    path = write_sample(tmp_path, kit_header, cells=[cell])
    tables = read_library(path)["cells"][cell.name]["tables"]

    cell_rise = cell.pins[2].timings[0].tables["cell_rise"]
    assert len({value for row in cell_rise.values for value in row}) == 49
    assert_tables_close(tables["Q", "CLK", "rising_edge", "cell_rise"], cell_rise)

    setup = cell.pins[1].timings[0].tables["rise_constraint"]
    assert_tables_close(tables["D", "CLK", "setup_rising", "rise_constraint"], setup)
    assert len(tables) == 8


def test_kit_templates_are_used(kit_header, tmp_path):
    text = write_sample(tmp_path, kit_header).read_text()
    assert text.count('cell_rise ("del_1_7_7")') == 1
    assert text.count('rise_constraint ("vio_3_3_1")') == 2
    assert 'lu_table_template ("flopsettle_' not in text


def test_odd_table_gets_own_template(kit_header, tmp_path):
    path = write_sample(tmp_path, kit_header, cells=[sample_cell(TRANSITION[:5])])
    text = path.read_text()
    name = "flopsettle_input_net_transition_5x7"
    assert text.count(f'lu_table_template ("{name}")') == 1
    assert text.count(f'cell_rise ("{name}")') == 1

    library = read_library(path)
    template = library["groups"]["lu_table_template", name]
    assert template["variable_1"] == "input_net_transition"
    assert template["variable_2"] == "total_output_net_capacitance"
    table = library["cells"]["sky130_fd_sc_hd__dfxtp_1"]["tables"]["Q", "CLK", "rising_edge", "cell_fall"]
    assert len(table.values) == 5 and len(table.values[0]) == 7


def test_input_capacitance_is_mean(kit_header, tmp_path):
    library = read_library(write_sample(tmp_path, kit_header))
    pins = library["cells"]["sky130_fd_sc_hd__dfxtp_1"]["pins"]
    assert math.isclose(pins["CLK"]["capacitance"], 0.5 * (0.001877 + 0.001712), rel_tol=1e-9)
    assert pins["CLK"]["clock"] and not pins["D"]["clock"]


# ==============================================================================
# Downstream tools
# ==============================================================================

def test_opensta_reads_sample_without_warning(kit_header, tmp_path):
    sta = shutil.which("sta")
    if sta is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    path = write_sample(tmp_path, kit_header)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n"
                      "puts \"cells [llength [get_lib_cells */*]]\"\n")

    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    assert "cells 1" in output, output


def test_yosys_reads_sample(kit_header, tmp_path):
    yosys = shutil.which("yosys")
    if yosys is None:
        pytest.fail("yosys is not on PATH")
    path = write_sample(tmp_path, kit_header)
    result = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output


# ------------------------------------------------------------------------------
# Constraint axes of an arc record
# ------------------------------------------------------------------------------

def test_constraint_axes_take_the_clock_list_where_the_record_has_one():
    data = [0.01, 0.0531329, 1.5]
    clock = [0.01, 0.0531329, 0.374419, 1.5]
    assert constraint_axes({"constraint_ns": data}, "r") == (data, data)
    assert constraint_axes({"constraint_ns": data, "constraint_clock_ns": clock},
                           "r") == (clock, data)


@pytest.mark.parametrize("clock", ["0.01 0.5", [], [0.01, 0.5, 0.5], [0.5, 0.01],
                                   [0.01, float("nan")], [0.01, "0.5"], None])
def test_a_garbled_clock_list_fails(clock):
    record = {"constraint_ns": [0.01, 0.5], "constraint_clock_ns": clock}
    with pytest.raises(LibertyError, match="constraint_clock_ns is not a rising list"):
        constraint_axes(record, "record")
