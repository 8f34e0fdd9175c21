#!/usr/bin/env python3
# ==============================================================================
# make_cases.py : generator of the drift case files
# ==============================================================================
# Writes the baseline and the figures files whose rows name the run drift-cases.
# The other files of this folder are not generated. fs_tg_dff_1.fit.json and
# sky130_fd_sc_hd__dfxtp_1.fit.json are stage 6's fit records of run
# run-20261220T021132Z, to which each line's stop_s, spans and upper, keys
# added to the record after that run, were added from the record's own side,
# swept_s and floor_s: no stop on the new side, so no line above one, and the
# new side's span alone, because the old side's span needs the sweep's points,
# which the record does not hold.

import math
from dataclasses import replace
from pathlib import Path

from flopsettle import drift
from flopsettle.drift import Figures, Key, PS

CASES = Path(__file__).resolve().parent
CORNER = "tt_025C_1v80"
RUN = "drift-cases"
F_CLK, F_DATA = 100e6, 10e6
CLOCK_TR = 9600 * PS

BASE = {
    # tau_ic tau_fit t0 cq_r cq_f su_r su_f ho_r ho_f   (ps)
    "fs_tg_dff_1":              (50, 48, 9.0, 230, 200, 50, 110, -33, -60),
    "fs_sync2_1":               (55, 52, 10.0, 240, 210, 55, 115, -10, -62),
    "sky130_fd_sc_hd__dfxtp_1": (70, 68, 7.5, 310, 320, 75, 125, -35, -45),
    "fs_jam_latch_1":           (45, 44, 6.0, 180, 170, 40, 60, -20, -25),
}

def log10_mtbf(t_r, tau, t0):
    return t_r / tau / math.log(10) - math.log10(t0 * F_CLK * F_DATA)

def mtbf(tau_ic, tau_fit, t0):
    rounded = round(tau_ic / PS) * PS
    return {"direct_5tau": log10_mtbf(5 * rounded, tau_fit, t0),
            "direct_8tau": log10_mtbf(8 * rounded, tau_fit, t0),
            "clock_100MHz": log10_mtbf(CLOCK_TR, tau_fit, t0)}

def row(cell, options="nominal", tau_change=0.0):
    values = [v * PS for v in BASE[cell]]
    values[0] *= 1 + tau_change
    values[1] *= 1 + tau_change
    values = [float(f"{v / PS:.10g}") * PS for v in values]
    return Figures(Key(cell, CORNER, options), *values, log10_mtbf=mtbf(values[0], values[1], values[2]),
                   liberty_run=RUN, meta_run=RUN)

drift.write_baseline(CASES / "baselines" / f"{CORNER}.tsv", [row(c) for c in BASE])

def figures(name, rows):
    drift.write_figures(CASES / f"{name}.tsv", rows)

for label, change in (("plus_2p9", 0.029), ("minus_2p9", -0.029), ("plus_3p1", 0.031), ("minus_3p1", -0.031)):
    figures(f"tau_{label}", [row("fs_tg_dff_1", tau_change=change)])

figures("planted_a", [row("fs_tg_dff_1"), row("fs_sync2_1", tau_change=0.029),
                      row("sky130_fd_sc_hd__dfxtp_1", tau_change=-0.032)])
figures("planted_b", [row("fs_tg_dff_1", tau_change=0.032), row("fs_sync2_1", tau_change=-0.029),
                      row("sky130_fd_sc_hd__dfxtp_1")])

for label, hold in (("inside_minus", -10.99), ("past_minus", -11.01), ("inside_plus", -9.01), ("past_plus", -8.99)):
    figures(f"floor_{label}", [replace(row("fs_sync2_1"), hold_rise=hold * PS)])

figures("no_baseline_row", [row("fs_tg_dff_1"), Figures(Key("sky130_fd_sc_hd__dlxtp_1", CORNER, "nominal"),
        *[v * PS for v in (60, 58, 8, 250, 260, 60, 70, -20, -22)], log10_mtbf=mtbf(60 * PS, 58 * PS, 8 * PS),
        liberty_run=RUN, meta_run=RUN)])
figures("variant_gear", [row("fs_tg_dff_1"), row("fs_tg_dff_1", "gear", 0.032)])
base = row("fs_tg_dff_1")
figures("mtbf_only", [replace(base, log10_mtbf={name: value - 10 for name, value in base.log10_mtbf.items()})])
