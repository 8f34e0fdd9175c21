#!/usr/bin/env python3
# ==============================================================================
# kit_shift.py : kit combinational cells against the kit's tables
# ==============================================================================

import argparse
import statistics
import sys
from pathlib import Path

from flopsettle.reference import (DELAY_TABLES, KitTableError, read_reference, reference_path,
                                  shift, table_shift)

CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1")
CORNERS = ("tt_025C_1v80", "tt_100C_1v80", "ss_n40C_1v60", "ss_100C_1v60", "ff_n40C_1v95",
           "ff_100C_1v95")


def pooled_median(reference):
    """Median |error| of every delay and slew entry, as signoff's reference check pools them."""
    values = [abs(entry.error_pct) for entry in reference.entries
              if entry.key.table in DELAY_TABLES]
    if not values:
        raise KitTableError(f"{reference.path}: no delay or slew row")
    return statistics.median(values)


def table(signoff, corners):
    lines = ["| Corner | Cell | delay, signed median | delay, median \\|error\\| "
             "| slew, signed median | slew, median \\|error\\| | entries | both cells, median "
             "\\|error\\| |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        reference = read_reference(reference_path(Path(signoff) / f"kit_shift_{corner}", corner))
        pooled = pooled_median(reference)
        for cell in CELLS:
            figures = shift(reference, cell)
            lines.append(f"| `{corner}` | `{cell}` | {figures.delay_signed:+.1f}% "
                         f"| {figures.delay_median:.1f}% | {figures.slew_signed:+.1f}% "
                         f"| {figures.slew_median:.1f}% | {figures.count} | {pooled:.2f}% |")
    return lines


def per_table(signoff, corners):
    """Signed median of each delay and slew table, by corner and cell."""
    lines = ["| Corner | Cell | " + " | ".join(DELAY_TABLES) + " |",
             "|---|---|" + "---|" * len(DELAY_TABLES)]
    for corner in corners:
        reference = read_reference(reference_path(Path(signoff) / f"kit_shift_{corner}", corner))
        for cell in CELLS:
            figures = table_shift(reference, cell)
            cells = [f"{figures[name][0]:+.1f}%" if name in figures else "none"
                     for name in DELAY_TABLES]
            lines.append(f"| `{corner}` | `{cell}` | " + " | ".join(cells) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tables of the kit-shift report from signoff's "
                                                 "reference files, one folder per corner.")
    parser.add_argument("--signoff", required=True,
                        help="folder holding signoff's kit_shift_CORNER output folders")
    parser.add_argument("--corner", action="append", help="corner (default: the six kit corners)")
    arguments = parser.parse_args(argv)
    try:
        corners = arguments.corner or CORNERS
        lines = table(arguments.signoff, corners) + [""] + per_table(arguments.signoff, corners)
    except KitTableError as error:
        print(f"kit_shift: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
