# ==============================================================================
# test_sync.py : two-flop synchronizer Liberty form and netlist
# ==============================================================================

import re
import shutil
import subprocess

import pytest

from flopsettle import config, engine, models

from conftest import CASES, ROOT

SYNC = CASES / "sync"
TWO_GROUPS = SYNC / "two_groups.lib"
UNDEFINED_STATE = SYNC / "undefined_state.lib"
NETLISTS = [ROOT / "cells" / "fs_tg_dff_1.spice", ROOT / "cells" / "fs_sync2_1.spice"]

VDD = 1.8


# ==============================================================================
# Tool runs
# ==============================================================================

def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run_sta(tmp_path, library, cell):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "puts \"cells [llength [get_lib_cells */*]]\"\n"
                      f"report_lib_cell {cell}\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_yosys(library):
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {library}"],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def complaints(output):
    return [line for line in output.splitlines()
            if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]


# ==============================================================================
# Liberty readers
# ==============================================================================

def test_opensta_reads_two_groups(tmp_path):
    code, output = run_sta(tmp_path, TWO_GROUPS, "two_groups/fs_sync2_1")
    assert code == 0, output
    assert complaints(output) == [], output
    assert "cells 1" in output, output

    lines = {line.strip() for line in output.splitlines()}
    assert {"Q output function=IQ2", "IQ1 internal", "IQ2 internal",
            "Reg Clk to Q", "setup", "hold"} <= lines, output


def test_yosys_reads_two_groups():
    code, output = run_yosys(TWO_GROUPS)
    assert code == 0, output
    assert complaints(output) == [], output
    assert "Imported 1 cell types from liberty file." in output, output


def test_undefined_next_state_is_reported(tmp_path):
    # OpenSTA names the line of the ff group, not the line of next_state
    group = next(number for number, line in enumerate(UNDEFINED_STATE.read_text().splitlines(), 1)
                 if 'ff ("IQ2"' in line)
    code, output = run_sta(tmp_path, UNDEFINED_STATE, "undefined_state/fs_sync2_1")
    assert code == 0, output
    assert re.search(rf"Warning \d+: {re.escape(str(UNDEFINED_STATE))} line {group}, "
                     r"next_state references unknown port IQ0\.", output), output


# ==============================================================================
# Netlist
# ==============================================================================

@pytest.fixture(scope="module")
def tt_subset(tmp_path_factory):
    setup = config.load(ROOT)
    path = tmp_path_factory.mktemp("sync_models") / "tt.spice"
    texts = [netlist.read_text() for netlist in NETLISTS]
    return models.build_models(f".lib {setup.kit_library} tt", texts, path)


def test_netlist_shifts_one_stage_per_edge(tmp_path, tt_subset):
    control = (SYNC / "shift.cir").read_text()
    files = {"shift_tb.cir": (SYNC / "shift_tb.cir").read_text(),
             "models.spice": tt_subset.read_text()}
    files.update({netlist.name: netlist.read_text() for netlist in NETLISTS})
    job = engine.Job("shift", tmp_path / "shift", control, files, keys=["0"],
                     columns=engine.parse_columns(control, SYNC / "shift.cir"))
    values = engine.run_job(job).points[0].values

    # D rises at 4 ns, and CLK rises at 1, 3, 5 and 7 ns
    assert 5.0e-9 < values["q1_rise"] < 5.6e-9, values
    assert 7.0e-9 < values["q_rise"] < 7.6e-9, values
    assert values["q_peak"] < 0.1 * VDD, values
    assert values["q_after"] > 0.9 * VDD, values
