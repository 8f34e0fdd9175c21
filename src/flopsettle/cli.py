# ==============================================================================
# cli.py : the flopsettle command
# ==============================================================================

import argparse
import os
import sys

from . import config, crosscheck, engine, flow, liberty, models

DEFAULT_CORNER = "tt_025C_1v80"


def _selection(setup, arguments):
    corners = config.pick(setup.corners, arguments.corner or [DEFAULT_CORNER], "corner",
                          "corners.toml")
    names = arguments.cell or [name for name, cell in setup.cells.items() if cell.kind == "ff"]
    cells = config.pick(setup.cells, names, "cell", "cells/cells.toml")
    return corners, cells


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flopsettle", description="metastability and timing bench")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("models", "stage 1: device model subset of each corner"),
                       ("arcs", "stage 2: Liberty table sessions"),
                       ("liberty", "stage 3: write the Liberty file"),
                       ("run", "stages 1 to 3"),
                       ("check", "stage 7: second simulation of setup, hold and pin capacitance")):
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", action="append", help=f"corner name (default {DEFAULT_CORNER})")
        command.add_argument("--cell", action="append", help="cell name (default: the built cells)")
        command.add_argument("-j", "--jobs", type=int, default=None, help="sessions at once")
        command.add_argument("--lib-line", help="the '.lib PATH SECTION' line of the device models")
    arguments = parser.parse_args(argv)

    status = 0
    try:
        setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
        corners, cells = _selection(setup, arguments)
        for corner in corners:
            if arguments.command in ("models", "run"):
                path = flow.stage_models(setup, corner, cells, arguments.lib_line)
                print(f"models  {corner.name}: {path}")
            if arguments.command in ("arcs", "run"):
                summary = flow.stage_arcs(setup, corner, cells, arguments.jobs)
                transients = sum(job["transients"] for job in summary["jobs"])
                print(f"arcs    {corner.name}: {len(summary['jobs'])} sessions, {transients} "
                      f"transients, {summary['wall_s']:.0f} s")
            if arguments.command in ("liberty", "run"):
                path = flow.stage_liberty(setup, corner, cells)
                print(f"liberty {corner.name}: {path}")
            if arguments.command == "check":
                rows = crosscheck.run(setup, corner, cells, arguments.jobs)
                print(crosscheck.format_rows(rows))
                failed = [row for row in rows if not row.passed]
                print(f"check   {corner.name}: {len(rows) - len(failed)} of {len(rows)} rows passed, "
                      f"report {crosscheck.report_path(setup, corner)}")
                if failed:
                    status = 1
    except (config.ConfigError, models.ModelError, engine.JobError, flow.StageError,
            liberty.LibertyError, crosscheck.CrossCheckError) as error:
        print(f"flopsettle: {error}", file=sys.stderr)
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
