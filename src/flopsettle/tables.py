# ==============================================================================
# tables.py : lookups in Liberty tables
# ==============================================================================

from bisect import bisect_right


class TableError(Exception):
    pass


def _interval(index, value, axis):
    if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
        raise TableError(f"{axis} index {index} is not increasing")
    if not index[0] <= value <= index[-1]:
        raise TableError(f"{axis} value {value} lies outside {index[0]} to {index[-1]}")
    position = min(bisect_right(index, value), len(index) - 1)
    low, high = index[position - 1], index[position]
    return position - 1, (value - low) / (high - low)


def bilinear(table, first, second):
    """A 2-D table between its points, as OpenSTA reads it inside the grid."""
    i, u = _interval(table.index_1, first, "index_1")
    j, v = _interval(table.index_2, second, "index_2")
    values = table.values
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def entry(table, first, second, tolerance=1e-6):
    """A table value exactly on a grid point; anything else is an error."""
    for i, a in enumerate(table.index_1):
        if abs(a - first) <= tolerance * abs(a):
            for j, b in enumerate(table.index_2):
                if abs(b - second) <= tolerance * abs(b):
                    return table.values[i][j]
    raise TableError(f"({first}, {second}) is not a grid point of the table")
