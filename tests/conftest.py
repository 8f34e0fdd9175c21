# ==============================================================================
# conftest.py : shared test setup
# ==============================================================================

import os
import shutil
from pathlib import Path

import pytest

from flopsettle import config, flow, models

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="session")
def setup(tools_present):
    """The bench's tables, with the kit cells extracted into the build folder."""
    setup = config.load(ROOT)
    flow.extract(setup, setup.cells.values())
    return setup


@pytest.fixture(scope="session")
def tt_models(setup, tmp_path_factory):
    """The tt subset for every cell of the table, built once for the session."""
    netlists = [config.cell_netlist(setup, cell) for cell in setup.cells.values()]
    path = tmp_path_factory.mktemp("models") / "tt.spice"
    return models.build_models(f".lib {setup.kit_library} tt", netlists, path)


@pytest.fixture(scope="session", autouse=True)
def tools_present():
    missing = [tool for tool in ("ngspice", "signoff") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"tools missing from PATH: {missing}")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def pending_keys():
    try:
        text = PENDING.read_text()
    except OSError:
        pytest.fail(f"{PENDING} not found")
    keys = []
    for line in text.splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            keys.append(words[0])
    return keys


def judge(key, misses):
    """A miss passes only while signoff/pending lists it, and a listed key must still miss."""
    listed = key in pending_keys()
    if misses and not listed:
        pytest.fail(f"{key} misses its limit ({'; '.join(misses)}) and {PENDING} has no row for it")
    if listed and not misses:
        pytest.fail(f"{key} meets its limit, so its row must be removed from {PENDING}")
