# ==============================================================================
# test_models.py : device model subset
# ==============================================================================

import pytest

from flopsettle import config, engine, models
from flopsettle.engine import Column
from flopsettle.models import ModelError

from conftest import CASES


def _ctoq(tmp_path, setup, models_line):
    cell = setup.cells["sky130_fd_sc_hd__dfxtp_1"]
    bench = (CASES / "models/ctoq_tb.cir").read_text().replace("%{models_line}", models_line)
    job = engine.Job("ctoq", tmp_path, (CASES / "models/ctoq.cir").read_text(),
                     {"ctoq_tb.cir": bench, "cell.spice": config.cell_netlist(setup, cell)},
                     keys=["0"], columns=[Column("tcq")])
    return engine.run_job(job).points[0].values["tcq"]


def test_subset_gives_the_full_library_clock_to_q(tmp_path, setup, tt_models):
    full = _ctoq(tmp_path / "full", setup, f".lib {setup.kit_library} tt")
    subset = _ctoq(tmp_path / "subset", setup, f".include {tt_models}")
    assert 1e-10 < full < 1e-9
    assert subset == pytest.approx(full, rel=1e-6, abs=0)


def test_subset_holds_only_the_devices_used(tt_models):
    subckts = {line.split()[1].lower() for line in tt_models.read_text().splitlines()
               if line.lower().startswith(".subckt")}
    assert subckts == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt",
                       "sky130_fd_pr__special_nfet_01v8"}


def test_lib_line_in_signoff_form():
    assert models.parse_lib_line('.lib "/kit/sky130.lib.spice" ss') == ("/kit/sky130.lib.spice", "ss")
    with pytest.raises(ModelError, match="not a .lib line"):
        models.parse_lib_line(".include /kit/sky130.lib.spice")


def test_missing_library_fails(tmp_path):
    with pytest.raises(ModelError, match="not found"):
        models.read_section(tmp_path / "nokit.lib.spice", "tt")


def test_unknown_section_fails(setup):
    with pytest.raises(ModelError, match="no .lib section 'nokit'"):
        models.read_section(setup.kit_library, "nokit")


def test_unknown_device_fails(setup):
    kit = models.read_section(setup.kit_library, "tt")
    with pytest.raises(ModelError, match="nokit_nfet is not defined"):
        models.select(kit, {"nokit_nfet"})


def test_garbled_library_fails_with_file_and_line():
    with pytest.raises(ModelError, match="broken_continuation.spice:2: continuation"):
        models.read_section(CASES / "models/broken_continuation.spice", "tt")
    with pytest.raises(ModelError, match="broken_lib.spice:4: included file .*not_there.spice not found"):
        models.read_section(CASES / "models/broken_lib.spice", "tt")
