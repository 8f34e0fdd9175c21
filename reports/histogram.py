#!/usr/bin/env python3
# ==============================================================================
# histogram.py : kit-table error histogram of a kit cell
# ==============================================================================

import argparse
import csv
import json
import statistics
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


# the tables of signoff's reference median; constraints are not judged there
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def errors(path, cell):
    """Relative error of every delay and slew entry against the kit's table, in percent."""
    values = {}
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or {"cell", "table", "own_ps", "kit_ps"} - set(rows[0]):
        raise SystemExit(f"{path}: not a signoff reference file")
    for row in rows:
        if row["cell"] != cell or row["table"] not in DELAY_TABLES:
            continue
        try:
            own, kit = float(row["own_ps"]), float(row["kit_ps"])
        except ValueError:
            raise SystemExit(f"{path}: unparsed value in row {row}") from None
        values.setdefault(row["table"], []).append(100.0 * (own - kit) / kit)
    if not values:
        raise SystemExit(f"{path}: no rows of {cell}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--cell", default="sky130_fd_sc_hd__dfxtp_1")
    parser.add_argument("--signoff", default="build/signoff/flopsettle")
    parser.add_argument("--sessions", default="build/arcs/{corner}/sessions.json")
    parser.add_argument("--out", default="reports/reference_{corner}.png")
    arguments = parser.parse_args(argv)

    reference = Path(arguments.signoff) / "models" / f"reference.{arguments.corner}.csv"
    run = json.loads(Path(arguments.sessions.format(corner=arguments.corner)).read_text())["run"]
    tables = errors(reference, arguments.cell)
    every = [value for table in tables.values() for value in table]
    median = statistics.median(abs(value) for value in every)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    bins = [edge - 0.5 for edge in range(int(min(every)) - 5, int(max(every)) + 7, 5)]
    axes.hist([tables[name] for name in sorted(tables)], bins=bins, stacked=True,
              label=sorted(tables))
    for limit in (-25, 25):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlabel("own minus kit table, % of kit")
    axes.set_ylabel("table entries")
    axes.set_title(f"{arguments.cell} at {arguments.corner}, median |error| {median:.1f}%\n"
                   f"{run}", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    out = Path(arguments.out.format(corner=arguments.corner))
    figure.savefig(out)
    print(f"{out}: {len(every)} entries, median |error| {median:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
