#!/usr/bin/env python3
# ==============================================================================
# histogram.py : kit-table error histograms and clock-to-Q gate
# ==============================================================================

import argparse
import json
import math
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from flopsettle.reference import (CTOQ_MEDIAN_LIMIT_PCT, DELAY_TABLES, KitTableError,  # noqa: E402
                                  cell_errors, gate, is_ctoq, read_reference, reference_path)

COLUMNS = 4


class SessionsError(Exception):
    pass


def run_name(path):
    try:
        run = json.loads(Path(path).read_text())["run"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SessionsError(f"{path}: no run name ({error})") from None
    if not isinstance(run, str) or not run:
        raise SessionsError(f"{path}: run name {run!r} is not a name")
    return run


def panel_order(tables):
    """Delay and slew tables first, then the rest in file order."""
    def rank(item):
        position, key = item
        known = DELAY_TABLES.index(key.table) if key.table in DELAY_TABLES else len(DELAY_TABLES)
        return known, position
    return [key for _, key in sorted(enumerate(tables), key=rank)]


# ------------------------------------------------------------------------------
# Figure
# ------------------------------------------------------------------------------

def panel(axis, values, title, colour="tab:blue"):
    """A histogram of signed errors with both limit lines."""
    # keep both limit lines in range; it also spares numpy a zero-width range
    low = min(min(values), -CTOQ_MEDIAN_LIMIT_PCT) - 1.0
    high = max(max(values), CTOQ_MEDIAN_LIMIT_PCT) + 1.0
    axis.hist(values, bins=20, range=(low, high), color=colour)
    for limit in (-CTOQ_MEDIAN_LIMIT_PCT, CTOQ_MEDIAN_LIMIT_PCT):
        axis.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axis.set_title(title, fontsize=8)
    axis.set_xlabel("own minus kit, % of kit", fontsize=7)
    axis.set_ylabel("entries", fontsize=7)
    axis.tick_params(labelsize=7)


def draw(result, corner, run, out):
    keys = panel_order(result.tables)
    columns = min(COLUMNS, len(keys))
    rows = math.ceil(len(keys) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(3.2 * columns, 2.6 * rows + 0.8),
                                dpi=100, squeeze=False)

    for axis, key in zip(axes.flat, keys):
        values = result.tables[key]
        median = statistics.median(abs(value) for value in values)
        panel(axis, values, f"{key.table} ({key.arc} {key.timing_type})\n"
                            f"{len(values)} entries, median |error| {median:.1f}%")
    for axis in axes.flat[len(keys):]:
        axis.set_visible(False)

    figure.suptitle(f"{result.cell} at {corner}, {run}\n"
                    f"clock-to-Q median |error| {result.ctoq_median:.1f}% "
                    f"(limit {CTOQ_MEDIAN_LIMIT_PCT:g}%)", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def draw_corners(results, out):
    """One panel per corner: the pooled clock-to-Q errors of the cell, with the gate."""
    columns = min(COLUMNS, len(results))
    rows = math.ceil(len(results) / columns)
    figure, axes = plt.subplots(rows, columns, figsize=(3.2 * columns, 2.6 * rows + 0.6),
                                dpi=100, squeeze=False)
    for axis, (corner, run, result) in zip(axes.flat, results):
        values = [value for key, table in result.tables.items() if is_ctoq(key)
                  for value in table]
        panel(axis, values, f"{corner}, {run}\n{result.ctoq_count} entries, median |error| "
                            f"{result.ctoq_median:.1f}%",
              "tab:blue" if gate(result.ctoq_median) else "tab:red")
    for axis in axes.flat[len(results):]:
        axis.set_visible(False)
    figure.suptitle(f"{results[0][2].cell}: clock-to-Q against the kit's tables by corner "
                    f"(limit {CTOQ_MEDIAN_LIMIT_PCT:g}%)", fontsize=9)
    figure.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit-table error histograms of a kit cell "
                                     "and the clock-to-Q median gate.")
    parser.add_argument("--corner", action="append",
                        help="corner (default tt_025C_1v80); several draw one panel each")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    parser.add_argument("--signoff", default="build/signoff/flopsettle",
                        help="signoff's output folder, which may hold {corner}")
    parser.add_argument("--sessions", default="build/arcs/{corner}/sessions.json")
    parser.add_argument("--out", default="build/reports/{corner}/reference.png",
                        help="PNG path; the committed one is reports/reference_{corner}.png, "
                             "and several corners give {corner} as corners")
    arguments = parser.parse_args(argv)
    corners = arguments.corner or ["tt_025C_1v80"]

    # every corner is read before any figure, and one that does not read fails
    results = []
    try:
        for corner in corners:
            reference = read_reference(reference_path(arguments.signoff.format(corner=corner),
                                                      corner))
            results.append((corner, run_name(arguments.sessions.format(corner=corner)),
                            cell_errors(reference, arguments.cell)))
    except (KitTableError, SessionsError) as error:
        print(f"histogram: {error}", file=sys.stderr)
        return 2

    if len(results) == 1:
        corner, run, result = results[0]
        out = Path(arguments.out.format(corner=corner))
        draw(result, corner, run, out)
    else:
        out = Path(arguments.out.format(corner="corners"))
        draw_corners(results, out)

    status = 0
    for corner, _, result in results:
        passed = gate(result.ctoq_median)
        status = status if passed else 1
        print(f"{result.cell} at {corner}: clock-to-Q median |error| {result.ctoq_median:.2f}% "
              f"of {result.ctoq_count} entries, limit {CTOQ_MEDIAN_LIMIT_PCT:g}%, "
              f"{'pass' if passed else 'FAIL'} (all delay and slew tables "
              f"{result.delay_median:.2f}%, {out})")
    return status


if __name__ == "__main__":
    sys.exit(main())
