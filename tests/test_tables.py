# ==============================================================================
# test_tables.py : table lookups
# ==============================================================================

import pytest

from flopsettle.liberty import Table
from flopsettle.tables import TableError, bilinear, entry

# every corner and every point differs, and the surface is not a plane
TABLE = Table([0.01, 0.5, 1.5], [0.01, 0.5, 1.5],
              [[0.10, 0.30, 0.70],
               [0.20, 0.45, 0.95],
               [0.40, 0.80, 1.60]])


def test_on_grid_points():
    assert bilinear(TABLE, 0.5, 1.5) == pytest.approx(0.95, rel=1e-6, abs=0)
    assert bilinear(TABLE, 0.01, 0.01) == pytest.approx(0.10, rel=1e-6, abs=0)


def test_off_grid_in_the_first_axis():
    # halfway from 0.01 to 0.5 at index_2 = 0.5: (0.30 + 0.45) / 2
    assert bilinear(TABLE, 0.255, 0.5) == pytest.approx(0.375, rel=1e-6, abs=0)


def test_off_grid_in_the_second_axis():
    # a quarter from 0.5 to 1.5 at index_1 = 1.5: 0.80 + 0.25 * (1.60 - 0.80)
    assert bilinear(TABLE, 1.5, 0.75) == pytest.approx(1.00, rel=1e-6, abs=0)


def test_off_grid_in_both_axes_in_the_last_interval():
    # u = 0.5 between 0.5 and 1.5, v = 0.25 between 0.5 and 1.5:
    # 0.375 * 0.45 + 0.375 * 0.80 + 0.125 * 0.95 + 0.125 * 1.60 = 0.78750
    assert bilinear(TABLE, 1.0, 0.75) == pytest.approx(0.7875, rel=1e-6, abs=0)


def test_outside_the_grid_fails():
    with pytest.raises(TableError, match="outside"):
        bilinear(TABLE, 1.6, 0.5)
    with pytest.raises(TableError, match="outside"):
        bilinear(TABLE, 0.5, 0.005)


def test_garbled_index_fails():
    with pytest.raises(TableError, match="not increasing"):
        bilinear(Table([0.5, 0.01, 1.5], [0.01, 0.5, 1.5], TABLE.values), 0.6, 0.6)


def test_entry_on_and_off_the_grid():
    assert entry(TABLE, 0.5, 0.01) == 0.20
    with pytest.raises(TableError, match="not a grid point"):
        entry(TABLE, 0.0531, 0.01)
