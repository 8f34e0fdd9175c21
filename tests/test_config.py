# ==============================================================================
# test_config.py : bad input to the command
# ==============================================================================

import re
import shutil

import pytest

from flopsettle import cli, config, flow
from flopsettle.config import ConfigError

from conftest import CASES, ROOT


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A copy of the tables, and a build folder holding an earlier result."""
    root = tmp_path / "project"
    (root / "cells").mkdir(parents=True)
    shutil.copy(ROOT / "corners.toml", root)
    for name in ("cells.toml", "fs_tg_dff_1.spice", "fs_tg_dff_1.v"):
        shutil.copy(ROOT / "cells" / name, root / "cells")
    (root / "signoff").mkdir()
    (root / "signoff/pending").write_text("")
    build = tmp_path / "build"
    earlier = build / "lib/tt_025C_1v80/flopsettle_tt_025C_1v80.lib"
    earlier.parent.mkdir(parents=True)
    earlier.write_text("earlier result\n")
    monkeypatch.setenv("FLOPSETTLE_ROOT", str(root))
    monkeypatch.setenv("FLOPSETTLE_BUILD", str(build))
    return root, earlier


def _fails(argv, capsys, pattern):
    assert cli.main(argv) == 1
    message = capsys.readouterr().err
    assert pattern in message, message
    return message


def test_garbled_cell_table_names_file_and_line(project, capsys):
    root, earlier = project
    shutil.copy(CASES / "config/garbled_cells.toml", root / "cells/cells.toml")
    _fails(["liberty"], capsys, "cells/cells.toml:4:")
    assert earlier.read_text() == "earlier result\n"


def test_cell_without_ports_names_file_and_line(project, capsys):
    root, earlier = project
    shutil.copy(CASES / "config/no_ports.toml", root / "cells/cells.toml")
    _fails(["liberty"], capsys, "cells/cells.toml:3: missing 'ports'")
    assert earlier.read_text() == "earlier result\n"


def test_unknown_cell_and_corner_fail(project, capsys):
    _, earlier = project
    _fails(["liberty", "--cell", "nokit_dff_1"], capsys, "unknown cell 'nokit_dff_1'")
    _fails(["liberty", "--corner", "tt_099C_1v80"], capsys, "unknown corner 'tt_099C_1v80'")
    assert earlier.read_text() == "earlier result\n"


def test_missing_kit_fails_before_writing(project, capsys, tmp_path, monkeypatch):
    _, earlier = project
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    _fails(["models"], capsys, "not found")
    assert not (tmp_path / "build/models").exists()
    assert earlier.read_text() == "earlier result\n"


def test_netlist_ports_must_match_the_table(project):
    root, _ = project
    netlist = root / "cells/fs_tg_dff_1.spice"
    netlist.write_text(netlist.read_text().replace("CLK D VGND VNB VPB VPWR Q", "D CLK VGND VNB VPB VPWR Q"))
    setup = config.load(root)
    with pytest.raises(ConfigError, match="ports of fs_tg_dff_1"):
        config.cell_netlist(setup, setup.cells["fs_tg_dff_1"])


def test_garbled_arc_record_fails(project, tmp_path):
    root, _ = project
    setup = config.load(root)
    corner, cell = setup.corners["tt_025C_1v80"], setup.cells["fs_tg_dff_1"]
    record = flow.arcs_path(setup, corner, cell)
    record.parent.mkdir(parents=True)
    record.write_text('{"cell": "fs_tg_dff_1",\n "run": }\n')
    with pytest.raises(flow.StageError, match="fs_tg_dff_1.json:2: arc results"):
        flow.stage_liberty(setup, corner, [cell])


def test_cell_listed_as_missing_is_left_out(project):
    root, _ = project
    (root / "signoff/pending").write_text(
        "flopsettle:liberty:fs_tg_dff_1/tt_025C_1v80/present  cell_rise 7.2% off ngspice\n"
        "flopsettle:liberty:sky130_fd_sc_hd__dfxtp_1/ss_n40C_1v60/present  another corner\n")
    setup = config.load(root)
    assert flow.left_out(setup, setup.corners["tt_025C_1v80"]) == {"fs_tg_dff_1"}


def test_cell_listed_for_every_configuration_is_left_out(project):
    # a row with * for the name covers the cell-set and the kit-shift
    # configurations of the corner alike; a row of another check does not
    root, _ = project
    (root / "signoff/pending").write_text(
        "*:liberty:sky130_fd_sc_hd__inv_1/ff_100C_1v95/present  between points 5.6% off\n"
        "kit_shift_ff_100C_1v95:liberty:sky130_fd_sc_hd__buf_1/ff_100C_1v95/present  one\n"
        "*:arcs:sky130_fd_sc_hd__dfxtp_1/ff_100C_1v95/present  not a liberty row\n")
    setup = config.load(root)
    assert flow.left_out(setup, setup.corners["ff_100C_1v95"]) == {"sky130_fd_sc_hd__inv_1",
                                                                    "sky130_fd_sc_hd__buf_1"}


def test_missing_pending_list_fails(project):
    root, _ = project
    (root / "signoff/pending").unlink()
    setup = config.load(root)
    with pytest.raises(flow.StageError, match="no pending list"):
        flow.left_out(setup, setup.corners["tt_025C_1v80"])


def set_grid_line(root, key, line):
    """Replace the [grid] line of key in the project's corners.toml."""
    path = root / "corners.toml"
    text, count = re.subn(rf"^{key} +=\s*\[[^\]]*\]\n", line, path.read_text(), count=1,
                          flags=re.MULTILINE)
    assert count == 1
    path.write_text(text)


@pytest.mark.parametrize("key, kept", [
    ("transition", "[0.01, 0.05, 1.5]"),
    ("load", "[0.0005, 0.0034, 0.162058]"),
    ("constraint", "[0.01, 0.0531, 1.5]"),
    ("constraint_clock", "[0.01, 0.0531, 1.5]"),
])
def test_grid_without_the_sweep_point_fails(project, key, kept):
    # the sweep conditions are read as table entries, so each grid must hold them
    root, _ = project
    set_grid_line(root, key, f"{key} = {kept}\n")
    with pytest.raises(ConfigError, match=f"the {key} grid does not hold the sweep point"):
        config.load(root)


def test_constraint_clock_axis_of_its_own_or_the_data_axis(project):
    root, _ = project
    setup = config.load(root)
    assert len(setup.grid.constraint_clock) == len(setup.grid.constraint) + 2
    assert set(setup.grid.constraint) < set(setup.grid.constraint_clock)
    set_grid_line(root, "constraint_clock", "")
    setup = config.load(root)
    assert setup.grid.constraint_clock == setup.grid.constraint


@pytest.mark.parametrize("key, values", [
    ("constraint_clock", "[0.01, 0.0531329, 0.0531329, 1.5]"),
    ("constraint", "[0.01, 0.0531329, 1.5, 1.0]"),
    ("transition", "[0.01, 0.0531329, 0.0531329]"),
])
def test_grid_that_does_not_rise_fails(project, key, values):
    root, _ = project
    set_grid_line(root, key, f"{key} = {values}\n")
    with pytest.raises(ConfigError, match=f"the {key} grid is not a rising list"):
        config.load(root)
