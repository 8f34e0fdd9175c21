#!/usr/bin/env python3
# ==============================================================================
# corners.py : signoff verdicts of the cell set, corner by corner
# ==============================================================================

import argparse
import json
import sys
from pathlib import Path

CHECKS = ("liberty", "logic", "arcs", "reference")
VERDICTS = ("PASS", "OPEN", "FAIL", "PARTIAL", "ERROR")


class ReportError(Exception):
    pass


def read_report(folder):
    """Name, verdict, passed and total items of each judged check, and the reference
    medians, from signoff's report.json in folder."""
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: no signoff report ({error})") from None
    try:
        name, verdict, checks = report["name"], report["verdict"], report["checks"]
        if verdict not in VERDICTS:
            raise ReportError(f"{path}: verdict {verdict!r} is none of {', '.join(VERDICTS)}")
        counts = {}
        for check in CHECKS:
            entry = checks[check]
            items = entry["items"]
            counts[check] = (entry["status"], sum(item["status"] == "pass" for item in items),
                             len(items))
        medians = {key: value["value"] for key, value in checks["reference"]["figures"].items()}
    except (KeyError, TypeError) as error:
        raise ReportError(f"{path}: no {error} in the report") from None
    return name, verdict, counts, medians


def row(folder):
    name, verdict, counts, medians = read_report(folder)
    cells = [f"`{name}`", verdict]
    for check in CHECKS:
        status, passed, total = counts[check]
        cells.append(status if total == 0 else f"{status}, {passed} of {total}")
    # the delays' and slews' median is judged, the constraints' only reported
    judged = [f"{value:.2f}%" for key, value in medians.items()
              if not key.endswith("_constraints_pct")]
    shown = [f"constraints {value:.2f}%, not judged" for key, value in medians.items()
             if key.endswith("_constraints_pct")]
    cells.append("; ".join(judged + shown) or "not compared")
    return "| " + " | ".join(cells) + " |"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the corners' signoff verdicts.")
    parser.add_argument("folders", nargs="+", help="signoff output folders, one per run")
    arguments = parser.parse_args(argv)
    lines = ["| Configuration | Verdict | " + " | ".join(CHECKS) + " | kit median error |",
             "|---|---|" + "---|" * len(CHECKS) + "---|"]
    try:
        lines += [row(folder) for folder in arguments.folders]
    except ReportError as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
