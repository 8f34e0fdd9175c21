# ==============================================================================
# conftest.py : shared test setup
# ==============================================================================

import os
import shutil
from pathlib import Path

import pytest

from flopsettle import config, models

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def setup():
    return config.load(ROOT)


@pytest.fixture(scope="session")
def tt_models(setup, tmp_path_factory):
    """The tt subset for every cell of the table, built once for the session."""
    netlists = [config.cell_netlist(setup, cell) for cell in setup.cells.values()]
    path = tmp_path_factory.mktemp("models") / "tt.spice"
    return models.build_models(f".lib {setup.kit_library} tt", netlists, path)


@pytest.fixture(scope="session", autouse=True)
def tools_present():
    missing = [tool for tool in ("ngspice",) if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"tools missing from PATH: {missing}")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
