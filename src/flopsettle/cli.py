# ==============================================================================
# cli.py : the flopsettle command
# ==============================================================================

import argparse
import os
import sys

from . import (config, crosscheck, drift, engine, fit, flow, inputs, liberty, metacheck,
               metatable, models, mtbf, pairs, tables, unseen)

DEFAULT_CORNER = "tt_025C_1v80"

ERRORS = (config.ConfigError, models.ModelError, engine.JobError, flow.StageError,
          liberty.LibertyError, crosscheck.CrossCheckError, fit.FitError, mtbf.MtbfError,
          metacheck.CheckError, metatable.TableError, tables.TableError, drift.DriftError,
          inputs.InputError, pairs.PairError, unseen.UnseenError)

STAGES = {
    "models": "stage 1: device model subset of each corner",
    "arcs": "stage 2: Liberty table sessions",
    "liberty": "stage 3: write the Liberty file",
    "resolution": "stage 4: saddle and tau by the .ic method",
    "meta": "stage 5: balance, sweep and direct window sessions",
    "fit": "stage 6: fit tau and T0, write the metastability table",
    "run": "stages 1 to 3, or with --full 1 to 8",
    "check": "stage 7: the metastability checks and the second simulation of constraints",
    "baseline": "write baselines/CORNER.tsv from the nominal run",
    "drift": "stage 8: compare the run with the committed baselines",
}
RUN = ("models", "arcs", "liberty")
# the full run of every corner and cell: the Liberty stages, then the
# metastability stages, their checks and the drift against the baselines
FULL = RUN + ("resolution", "meta", "fit", "check", "drift")
LIBERTY_STAGES = {"models", "arcs", "liberty"}


def _selection(setup, arguments):
    # --corner all runs the whole matrix, one corner after another
    names = arguments.corner or [DEFAULT_CORNER]
    if "all" in names:
        if len(names) > 1:
            raise config.ConfigError("--corner all names every corner, and takes no other")
        names = list(setup.corners)
    corners = config.pick(setup.corners, names, "corner", "corners.toml")
    if arguments.cell:
        names = arguments.cell
    elif getattr(arguments, "all", False):
        names = list(setup.cells)
    else:
        names = list(setup.sample)
    cells = config.pick(setup.cells, names, "cell", "cells/cells.toml")
    return corners, cells


def _report(corner, label, rows, table, path, name):
    """Print one part of stage 7; returns the number of failed rows."""
    print(table)
    judged = [row for row in rows if getattr(row, "bounded", True)]
    failed = [row for row in judged if not row.passed]
    for row in failed:
        print(f"failed: {name(row)}")
    print(f"check   {corner.name}: {label}, {len(judged) - len(failed)} of {len(judged)} rows "
          f"passed, report {path}")
    return len(failed)


def _check(setup, corner, cells, arguments):
    """Stage 7; returns the number of failed rows."""
    failed = 0
    only = getattr(arguments, "only", None)
    if only in (None, "meta"):
        rows = flow.stage_meta_check(setup, corner, cells, _options(arguments))
        failed += _report(corner, "metastability", rows, metacheck.format_rows(rows),
                          flow.meta_report_path(setup, corner, _options(arguments)),
                          lambda row: f"{row.cell} {row.check} {row.figure}")
    if only in (None, "arcs"):
        rows = crosscheck.run(setup, corner, cells, arguments.jobs)
        failed += _report(corner, "constraints and capacitance", rows, crosscheck.format_rows(rows),
                          crosscheck.report_path(setup, corner),
                          lambda row: f"{row.cell} {row.figure}")
    if only in (None, "arcs", "unseen"):
        rows = unseen.run(setup, corner, cells, arguments.jobs)
        failed += _report(corner, "constraints off the grid", rows, unseen.format_rows(rows),
                          unseen.report_path(setup, corner),
                          lambda row: f"{row.cell} {row.figure}")
    return failed


def _options(arguments):
    """The option set of the metastability stages; a run takes the nominal one."""
    options = getattr(arguments, "options", None)
    return options if isinstance(options, str) else flow.NOMINAL


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flopsettle", description="metastability and timing bench")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in STAGES.items():
        command = commands.add_parser(name, help=text)
        command.add_argument("--corner", action="append",
                             help=f"corner name, or all for every corner (default {DEFAULT_CORNER})")
        command.add_argument("--cell", action="append", help="cell name (default: CI's sample)")
        command.add_argument("--all", action="store_true", help="every cell of cells/cells.toml")
        command.add_argument("-j", "--jobs", type=int, default=None, help="sessions at once")
        if name in ("models", "run"):
            command.add_argument("--lib-line", help="the '.lib PATH SECTION' line of the device models")
        if name in ("resolution", "meta", "fit", "check"):
            command.add_argument("--options", default=flow.NOMINAL,
                                 help="option set of corners.toml for the metastability stages")
        if name == "drift":
            command.add_argument("--options", action="append",
                                 help="option set to compare with the nominal baseline "
                                      "(default nominal; repeat for more)")
            command.add_argument("--figure", action="append",
                                 help="figure to compare (default every figure; repeat for "
                                      "more)")
        if name == "check":
            command.add_argument("--only", choices=("meta", "arcs", "unseen"),
                                 help="one part of the checks (arcs holds unseen)")
        if name == "run":
            command.add_argument("--full", action="store_true",
                                 help="stages 4 to 8 as well, each corner against its baseline")
    command = commands.add_parser("pairs", help="the storage loops of each named cell's "
                                  "simulated netlist, to choose its pair and slave_pair")
    command.add_argument("names", nargs="+", metavar="CELL", help="cell of cells/cells.toml")
    arguments = parser.parse_args(argv)
    if arguments.command == "pairs":
        return _pairs(arguments.names)
    if arguments.command == "run":
        steps = FULL if arguments.full else RUN
    else:
        steps = (arguments.command,)

    status = 0
    try:
        setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
        corners, cells = _selection(setup, arguments)
        # a combinational cell has arcs only: --all leaves it out of every later
        # stage, and a named one is refused there unless the run takes the
        # Liberty stages too
        meta_cells = [cell for cell in cells if cell.kind != "comb"]
        if not set(steps) & LIBERTY_STAGES:
            combinational = [cell.name for cell in cells if cell.kind == "comb"]
            if combinational and arguments.cell:
                raise flow.StageError(f"cell {combinational[0]} is combinational and has no "
                                      f"{arguments.command} stage")
            for name in combinational:
                print(f"{arguments.command:<10} {name} is combinational, so it has no "
                      f"{arguments.command} stage")
            cells = meta_cells
        elif len(meta_cells) < len(cells) and set(steps) - LIBERTY_STAGES:
            for cell in cells:
                if cell.kind == "comb":
                    print(f"run        {cell.name} is combinational, so it has no stage past "
                          "the Liberty")
        run = flow.run_id()
        outcomes = {}
        for number, corner in enumerate(corners, 1):
            # failed cells by name, and the corner's stages that failed or stopped it
            failed, stages = {}, {}
            if len(corners) > 1:
                print(f"corner     {number}/{len(corners)} {corner.name}", flush=True)
            # a corner whose stage fails costs only itself when several run
            outcomes[corner.name] = failed, stages
            try:
                if "models" in steps:
                    path = flow.stage_models(setup, corner, cells, arguments.lib_line)
                    print(f"models     {corner.name}: {path}")
                if "arcs" in steps:
                    # --all takes the cells with a Liberty view, and a cell named
                    # without one fails in the stage
                    arc_cells = cells
                    if getattr(arguments, "all", False) and not arguments.cell:
                        arc_cells = [cell for cell in cells if cell.liberty is not None]
                        for cell in cells:
                            if cell.liberty is None:
                                print(f"arcs       {corner.name}: {cell.name} has no Liberty view, "
                                      "so it has no arcs")
                    summary = flow.stage_arcs(setup, corner, arc_cells, arguments.jobs, run)
                    transients = sum(job["transients"] for job in summary["jobs"])
                    print(f"arcs       {corner.name}: {len(summary['jobs'])} of "
                          f"{summary['sessions']} sessions ended, {transients} transients, "
                          f"{summary['wall_s']:.0f} s")
                    failed.update(summary["failed"])
                if "liberty" in steps:
                    path, lost = flow.stage_liberty(setup, corner, cells)
                    print(f"liberty    {corner.name}: {path}")
                    failed.update(lost)
                if "resolution" in steps:
                    records, lost = flow.stage_resolution(setup, corner, meta_cells, arguments.jobs,
                                                          run, _options(arguments))
                    print(f"resolution {corner.name}: {len(records)} cells")
                    failed.update(lost)
                if "meta" in steps:
                    # CI's sample runs the hand-off of its hand-off sample only
                    handoff = None
                    if not arguments.cell and not getattr(arguments, "all", False):
                        handoff = set(setup.handoff_sample)
                    records, lost, conditions = flow.stage_meta(setup, corner, meta_cells,
                                                                arguments.jobs, run,
                                                                _options(arguments), handoff)
                    print(f"meta       {corner.name}: {len(records)} cells")
                    failed.update(lost)
                    # a failed direct search costs its condition's rows, which stage 7 fails
                    for name, errors in conditions.items():
                        for condition, error in errors.items():
                            print(f"meta       {corner.name}: cell {name} condition {condition} "
                                  f"has no direct window: {error.splitlines()[0]}")
                if "fit" in steps:
                    path, lost = flow.stage_fit(setup, corner, meta_cells, _options(arguments))
                    print(f"fit        {corner.name}: {path}")
                    failed.update(lost)
                if "check" in steps and _check(setup, corner, meta_cells, arguments):
                    stages["check"] = "stage 7 failed rows"
                if "baseline" in steps:
                    path = _baseline(setup, corner, cells)
                    print(f"baseline   {corner.name}: {path}")
                # a full run compares each corner with its own baseline
                if arguments.command == "run" and "drift" in steps and not _drift(
                        setup, [corner], meta_cells, None, None):
                    stages["drift"] = "a figure drifted past its bound or failed on its source"
            except ERRORS as error:
                if len(corners) == 1 and arguments.command != "run":
                    raise
                print(f"flopsettle: {corner.name}: {error}", file=sys.stderr)
                stages["stopped"] = str(error)
            if stages:
                status = 1
            for name, error in failed.items():
                print(f"flopsettle: {corner.name}: cell {name} failed: {error.splitlines()[0]}",
                      file=sys.stderr)
                status = 1
        if arguments.command == "drift" and not _drift(setup, corners, cells, arguments.options,
                                                       arguments.figure):
            status = 1
        # one line a corner at the end of a run
        if arguments.command == "run":
            for name, (failed, stages) in outcomes.items():
                print(f"summary    {name}: {_summary(failed, stages)}")
        # the name under which the stages' records and the README's figures stand
        if set(steps) & {"arcs", "resolution", "meta"}:
            print(f"run        {run}")
    except ERRORS as error:
        print(f"flopsettle: {error}", file=sys.stderr)
        return 1
    return status


def _summary(failed, stages):
    """The end of one corner of a run: every stage ended, or what failed first.

    failed maps each failed cell to its error, and stages the corner's stages
    that failed ("check", "drift") or the error that stopped it ("stopped").
    """
    if "stopped" in stages:
        return f"stopped: {stages['stopped'].splitlines()[0]}"
    if not failed and not stages:
        return "every stage ended and no cell failed"
    parts = []
    if failed:
        cells = list(failed)
        parts.append(f"{len(cells)} cell{'' if len(cells) == 1 else 's'} failed "
                     f"({', '.join(cells)}), first "
                     f"{cells[0]}: {failed[cells[0]].splitlines()[0]}")
    parts += [f"{stage} failed: {stages[stage]}" for stage in ("check", "drift") if stage in stages]
    return "; ".join(parts)


def _pairs(names):
    """Every storage loop of each cell's simulated netlist; 1 where a cell has none."""
    try:
        setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
        cells = config.pick(setup.cells, names, "cell", "cells/cells.toml")
        status = 0
        for cell in cells:
            loops = pairs.cell_loops(setup, cell)
            if not loops:
                print(f"pairs      {cell.name}: no storage loop in "
                      f"{config.netlist_path(setup, cell)}")
                status = 1
            for first, second in loops:
                print(f"pairs      {cell.name}: {first} {second}")
        return status
    except ERRORS as error:
        print(f"flopsettle: {error}", file=sys.stderr)
        return 1


def _baseline(setup, corner, cells):
    """The run's rows in the corner's baseline, each naming its Liberty and metastability
    runs; rows of other cells are kept with the runs that they name."""
    _, rows = flow.drift_figures(setup, corner, cells, flow.NOMINAL, drift.NAMES)
    failed = [f"{row.key} {name}, {reason}" for row in rows for name, reason in row.failed.items()]
    if failed:
        raise drift.DriftError(f"a baseline is written from fresh figures only, and "
                               f"{len(failed)} failed on their source: {failed[0]}")
    path = setup.root / "baselines" / f"{corner.name}.tsv"
    if path.is_file():
        fresh = {row.key.cell: row for row in rows}
        kept = drift.read_baseline(path).rows
        rows = [fresh.pop(cell, row) for cell, row in kept.items()] + list(fresh.values())
    return drift.write_baseline(path, rows)


def _drift(setup, corners, cells, option_sets, figures):
    """Stage 8; true when no drift passes its bound and no compared figure failed."""
    figures = drift.pick(figures or drift.NAMES)
    bounds = drift.read_bounds(setup.root / "baselines" / "bounds.toml")
    baselines = drift.read_baselines(setup.root / "baselines")
    rows = []
    for corner in corners:
        for options in option_sets or [flow.NOMINAL]:
            rows += flow.drift_figures(setup, corner, cells, options, figures)[1]
    result = drift.compare(rows, baselines, bounds, figures)
    print(drift.format_report(result))
    return result.passed


if __name__ == "__main__":
    sys.exit(main())
