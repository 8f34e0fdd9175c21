#!/usr/bin/env python3
# ==============================================================================
# arcs_step_report.py : maximum step study of the clock-to-Q grid
# ==============================================================================

import argparse
import os
import sys

from flopsettle import arcs, config, engine, flow, stepstudy

CORNERS = ["tt_025C_1v80", "ff_n40C_1v95"]


class Study:
    """Records, results and the choice of one set of corners."""

    def __init__(self, setup, names):
        self.names = names
        self.cells = list(setup.sample)
        self.grid = setup.grid
        self.shape = (len(setup.grid.transition), len(setup.grid.load))
        corners = config.pick(setup.corners, names, "corner", "corners.toml")
        self.references = {corner.name: stepstudy.load(setup, corner, stepstudy.REFERENCE)
                           for corner in corners}
        for reference in self.references.values():
            if (reference.get("transition_ns") != list(setup.grid.transition)
                    or reference.get("load_pf") != list(setup.grid.load)):
                raise stepstudy.StudyError(f"{reference['_path']}: index lists differ from "
                                           "the grid of corners.toml")
        self.records, self.results = {}, []
        for rule in stepstudy.CANDIDATES:
            records = {corner.name: stepstudy.load(setup, corner, rule) for corner in corners}
            self.records[rule.name] = records
            self.results.append(stepstudy.evaluate(rule.name, self.references, records,
                                                   self.cells, self.shape))
        self.chosen = stepstudy.choose(self.results, names)
        every = [*self.references.values()] + [record for records in self.records.values()
                                               for record in records.values()]
        self.at_once, self.cores = stepstudy.conditions(every)

    def entry(self, move):
        return (f"`{move.cell}` `{move.table}` ({self.grid.transition[move.row]:g} ns, "
                f"{self.grid.load[move.column]:g} pF)")

    def label(self, result):
        return f"**{result.name}**" if result is self.chosen else result.name

    def corner_table(self, corner):
        reference = self.references[corner]
        wall, analysis = stepstudy.session_times(reference, self.cells, reference["_path"])
        lines = [
            "| Candidate | Run | Worst move (ps) | Entry | Reference (ps) | Session wall (s) "
            "| Analysis (s) | Within limit |",
            "|---|---|---|---|---|---|---|---|",
            f"| {stepstudy.REFERENCE.name}, reference | {reference['run']} | | | | {wall:.0f} "
            f"| {analysis:.0f} | |",
        ]
        for result in self.results:
            run = result.runs[corner]
            if corner in result.failed:
                lines.append(f"| {result.name} | {run} | failed | {result.failed[corner]} "
                             "| | | | no |")
                continue
            move = result.moves[corner]
            within = "yes" if move.move_ps <= stepstudy.LIMIT_PS else "no"
            lines.append(f"| {self.label(result)} | {run} | {move.move_ps:.3f} | {self.entry(move)} "
                         f"| {move.reference_ns * arcs.NS / arcs.PS:.2f} | {result.wall_s[corner]:.0f} "
                         f"| {result.analysis_s[corner]:.0f} | {within} |")
        return lines

    def table_moves(self):
        lines = [
            "| Candidate | Corner | Run | " + " | ".join(f"`{name}`" for name in stepstudy.TABLES)
            + " |",
            "|---|---|---|" + "---|" * len(stepstudy.TABLES),
        ]
        for result in self.results:
            for corner in self.names:
                if corner in result.failed:
                    continue
                record = self.records[result.name][corner]
                moves = [stepstudy.worst_move(self.references[corner]["cells"], record["cells"],
                                              self.cells, self.shape, record["_path"], (name,))
                         for name in stepstudy.TABLES]
                lines.append(f"| {result.name} | {corner} | {result.runs[corner]} | "
                             + " | ".join(f"{move.move_ps:.3f}" for move in moves) + " |")
        return lines

    def choice_table(self):
        lines = [
            "| Candidate | Runs | Analysis, summed (s) | Session wall, summed (s) "
            "| Worst move at either corner (ps) | Accepted |",
            "|---|---|---|---|---|---|",
        ]
        for result in self.results:
            runs = ", ".join(sorted(set(result.runs.values())))
            if result.failed:
                lines.append(f"| {result.name} | {runs} | | | failed at "
                             f"{' and '.join(sorted(result.failed))} | no |")
                continue
            analysis = sum(result.analysis_s[corner] for corner in self.names)
            wall = sum(result.wall_s[corner] for corner in self.names)
            worst = max(result.moves[corner].move_ps for corner in self.names)
            verdict = "yes" if stepstudy.accepted(result, self.names) else "no"
            lines.append(f"| {self.label(result)} | {runs} | {analysis:.0f} | {wall:.0f} "
                         f"| {worst:.3f} | {verdict} |")
        return lines

    def runs(self):
        runs = {run for result in self.results for run in result.runs.values()}
        runs |= {reference["run"] for reference in self.references.values()}
        return sorted(runs)


def words(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def failures(study):
    failed = [f"{result.name} at {corner}" for result in study.results
              for corner in sorted(result.failed)]
    if not failed:
        return "No session of any candidate failed in ngspice."
    return f"The sessions of {words(failed)} failed in ngspice, so those candidates were rejected."


def report(study):
    cells = " and ".join(f"`{name}`" for name in study.cells)
    entries = len(study.cells) * len(stepstudy.TABLES) * study.shape[0] * study.shape[1]
    sessions = len(study.cells) * len(stepstudy.EDGES)
    lines = [
        f"# Clock-to-Q step at {' and '.join(study.names)}",
        "",
        "This report is written by `reports/arcs_step_report.py` from the step study records "
        "under `build/stepstudy/`.",
        "",
        f"The delay and output transition tables of {cells} were simulated over the whole "
        f"{study.shape[0]} x {study.shape[1]} grid of clock transition and load, both output "
        f"edges, once at the reference maximum step of {stepstudy.REFERENCE.name} and once "
        "under each candidate. The kit cell ran on its extracted netlist. The step applies to "
        "each point's transient, while the prefix segment that stores the old value kept "
        f"{arcs.ARC_STEP / arcs.PS:g} ps. A clamped candidate takes the scale times the "
        "point's clock transition (20% to 80%), held between its two limits. A candidate's "
        "worst move is the largest absolute difference from the reference over the "
        f"{entries} entries at a corner, and the times are summed over its {sessions} "
        f"sessions at that corner. At most {study.at_once} sessions ran at once, on cores "
        f"{words(study.cores)}.",
        "",
    ]
    number = 0
    for corner in study.names:
        number += 1
        lines += [
            f"## {number}. Candidates at {corner}",
            "",
            f"The table below gives each candidate's worst move at {corner}, the entry that "
            "moved with its reference value, and the summed session wall time and ngspice "
            f"transient analysis time. The limit is {stepstudy.LIMIT_PS:g} ps.",
            "",
            *study.corner_table(corner),
            "",
        ]
    number += 1
    lines += [
        f"## {number}. Moves by table",
        "",
        "The table below gives each candidate's worst move in ps within each table, over both "
        "cells.",
        "",
        *study.table_moves(),
        "",
    ]
    number += 1
    lines += [
        f"## {number}. Choice",
        "",
        "The chosen rule is the candidate of least analysis time summed over "
        f"{' and '.join(study.names)} among those whose worst move is at most "
        f"{stepstudy.LIMIT_PS:g} ps at every corner. The table below gives the sums.",
        "",
        *study.choice_table(),
        "",
        f"{failures(study)} The chosen rule is {study.chosen.name}. The runs behind this "
        f"report are {words(study.runs())}.",
    ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Maximum step study of the clock-to-Q grid.")
    parser.add_argument("--corner", action="append", help="corner (default: both of the study)")
    parser.add_argument("--run", action="store_true", help="run the sessions before the report")
    parser.add_argument("--only", action="append",
                        help="with --run, only the rule of this record name (repeat for more)")
    parser.add_argument("-j", "--jobs", type=int, default=None, help="sessions at once")
    parser.add_argument("--out", default="reports/arcs_step_{corners}.md")
    arguments = parser.parse_args(argv)
    names = arguments.corner or CORNERS

    try:
        setup = config.load(os.environ.get("FLOPSETTLE_ROOT", config.ROOT))
        if arguments.run:
            rules = [rule for rule in (stepstudy.REFERENCE, *stepstudy.CANDIDATES)
                     if not arguments.only or stepstudy.label(rule) in arguments.only]
            cells = config.pick(setup.cells, list(setup.sample), "cell", "cells/cells.toml")
            for corner in config.pick(setup.corners, names, "corner", "corners.toml"):
                records = stepstudy.run(setup, corner, cells, rules, arguments.jobs)
                for rule, record in records.items():
                    state = "failed" if record.get("failed") else "done"
                    print(f"stepstudy  {corner.name} {rule.name}: {state}, {record['run']}",
                          flush=True)
        study = Study(setup, names)
    except (stepstudy.StudyError, flow.StageError, engine.JobError, config.ConfigError) as error:
        raise SystemExit(f"arcs_step_report: {error}") from None

    out = arguments.out.format(corners="_".join(names))
    with open(out, "w") as handle:
        handle.write("\n".join(report(study)) + "\n")
    print(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
