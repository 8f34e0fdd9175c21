# Cells

## 1. fs_tg_dff_1

`fs_tg_dff_1` is a positive-edge transmission-gate master-slave D flip-flop with the pin order of `sky130_fd_sc_hd__dfxtp_1` (`CLK D VGND VNB VPB VPWR Q`). The master latch is transparent while `CLK` is low and the slave latch while `CLK` is high. Each latch closes its loop through a feedback inverter and a clocked transmission gate, where the kit cell uses clocked inverters. The data path runs from `D` through `din`, `m1`, `m2`, `s1` and `s2` to `Q`, and the clock nets are `clkn` (inverted `CLK`) and `clkp` (buffered `CLK`). The master nodes `m1` and `m2` are the pair that goes metastable.

Every device has L = 0.15 um. The nfets are `sky130_fd_pr__nfet_01v8` with body `VNB`, and the pfets are `sky130_fd_pr__pfet_01v8_hvt` with body `VPB`. The table below gives the widths in um.

| Group | Stage | Devices | nfet W | pfet W |
|---|---|---|---|---|
| clock buffers | inverter `CLK` to `clkn` | X1, X2 | 0.42 | 0.64 |
| clock buffers | inverter `clkn` to `clkp` | X3, X4 | 0.42 | 0.64 |
| input | inverter `D` to `din` | X5, X6 | 0.42 | 0.42 |
| master loop | input gate `din` to `m1`, on while `CLK` is low | X7, X8 | 0.42 | 0.42 |
| master loop | forward inverter `m1` to `m2` | X9, X10 | 0.64 | 0.75 |
| master loop | feedback inverter `m2` to `mfeed` | X11, X12 | 0.42 | 0.42 |
| master loop | feedback gate `mfeed` to `m1`, on while `CLK` is high | X13, X14 | 0.42 | 0.42 |
| slave loop | input gate `m2` to `s1`, on while `CLK` is high | X15, X16 | 0.42 | 0.42 |
| slave loop | forward inverter `s1` to `s2` | X17, X18 | 0.65 | 1.0 |
| slave loop | feedback inverter `s2` to `sfeed` | X19, X20 | 0.42 | 0.42 |
| slave loop | feedback gate `sfeed` to `s1`, on while `CLK` is low | X21, X22 | 0.42 | 0.42 |
| output | inverter `s2` to `Q` | X23, X24 | 0.65 | 1.0 |

The clock inverters take the kit flip-flop's sizes, with the wider pfet to balance rise and fall while each clock net drives four transmission gates. The input inverter is minimum size to keep the `D` load small. The master's forward inverter takes the kit's master sizes because `m2` drives the slave and sets the regeneration speed, while the feedback inverters and gates stay at minimum width to keep clock load and write contention low. The slave's forward inverter and the output inverter match the kit's (0.65 and 1.0 um), so that output slews are comparable with `sky130_fd_sc_hd__dfxtp_1`.

The cell has no layout, so every device carries the drain and source geometry of a typical extracted kit flip-flop for its width. An end diffusion is 0.26 um long (`ad = 0.26 w`, `pd = 2 (w + 0.26)`), and a diffusion shared with a neighbouring device is 0.135 um long (`ad = 0.135 w`, `pd = w + 0.27`). The devices are taken as drawn in three diffusion strips per well, each a chain in which neighbours share the node between them. The table below gives the chains of the nfet row, and the pfet row holds the same chains of the matching pfets (X2 and X4, X6 to X20 in the same order, and X24).

| Strip | Chain, left to right | Shared nodes | End nodes |
|---|---|---|---|
| clock | X1, X3 | `VGND` | `clkn`, `clkp` |
| data path | X5, X7, X13, X11, X9, X15, X21, X19, X17 | `din`, `m1`, `mfeed`, `VGND`, `m2`, `s1`, `sfeed`, `VGND` | `VGND` of X5, `s2` |
| output | X23 | none | `Q`, `VGND` |

Every diffusion that stands in the "Shared nodes" column takes the shared geometry on both of its devices, and every other diffusion takes the end geometry. The cell has no layout, so its Liberty area is written as 0.

## 2. Verilog model

`fs_tg_dff_1.v` is a behavioural model without supply pins. Its `specify` block holds entries of the reference corner's Liberty tables, which signoff requires to lie within the tables' range.

## 3. fs_sync2_1

`fs_sync2_1` is a two-flop synchronizer, two `fs_tg_dff_1` in series with the pin order of the flip-flop. The first stage drives the internal net `q1`, and the second stage drives `Q`. Its netlist holds only the two instances, so the bench places `fs_tg_dff_1.spice` beside it. `tests/test_sync.py` shifts a high `D` through both stages in ngspice, with `Q` rising only after the second clock edge.

Its Liberty cell will hold two `ff` groups, `IQ1` from `D` and `IQ2` from `IQ1`, with `Q` equal to `IQ2`. A small library of this form in `tests/cases/sync/` is read by OpenSTA 3.1.0 and by Yosys 0.69 (`read_liberty -lib`) without a warning in `tests/test_sync.py`. The cell is not in `cells.toml` or the written Liberty yet, and its Verilog model has no `specify` block because no tables exist for it.

## 4. fs_jam_latch_1

`fs_jam_latch_1` is a clocked jam latch that is transparent while `CLK` is high and captures on the falling edge of `CLK`. A cross-coupled inverter pair holds the state on the nodes `la` and `lb`, which are the pair that goes metastable. While `CLK` is high, two series nfet stacks force the pair from `D` and from its complement `dn`. The stack on `la` is gated by `D`, so `la` takes the inverse of `D` and the output inverter drives `Q` from `la` with `Q` equal to `D`. While `CLK` is low both stacks are off and the pair holds. The pin order is that of the bench's other cells rather than the kit latch's `D GATE` order, as given in the table below.

| Pin | Direction | Function |
|---|---|---|
| `CLK` | input | clock, transparent while high |
| `D` | input | data |
| `VGND` | supply | ground |
| `VNB` | supply | nfet body |
| `VPB` | supply | pfet body |
| `VPWR` | supply | power |
| `Q` | output | data out, equal to `D` while `CLK` is high |

Every device has L = 0.15 um, with the flavours and bodies of `fs_tg_dff_1`. Each stack has its `CLK` nfet at the pair node and its data nfet at `VGND`, so that `D` toggling while `CLK` is low reaches only the stack nodes `sa` and `sb` and not the pair. Note that `la` also carries the gates of the output inverter, so the two pair nodes differ by that load. The table below gives the widths in um.

| Group | Stage | Devices | nfet W | pfet W |
|---|---|---|---|---|
| input | inverter `D` to `dn` | X1, X2 | 0.42 | 0.42 |
| write stacks | `la` to `VGND` through `sa`, gated by `CLK` and `D` | X3, X4 | 0.84 | none |
| write stacks | `lb` to `VGND` through `sb`, gated by `CLK` and `dn` | X5, X6 | 0.84 | none |
| pair | inverter `lb` to `la` | X7, X8 | 0.64 | 0.84 |
| pair | inverter `la` to `lb` | X9, X10 | 0.64 | 0.84 |
| output | inverter `la` to `Q` | X11, X12 | 0.65 | 1.0 |

A write is ratioed, because the stack must pull the high pair node below the trip point of the opposite inverter while that node's pfet is still fully on. The widths were chosen from ngspice sizing runs of this contention and of variants that each changed one group, which are not part of the bench and are not committed. The stacks at 0.84 um shorten the rising delay against narrower stacks without loading `D` much further, the pair nfets at 0.64 um set the pair's regeneration at the slow corner, and the pair pfets at 0.84 um balance the two delays while leaving the write a wide margin. On a falling `D`, the node `la` rises only through its pfet, so the pair pfets set the falling delay. The input inverter is minimum size to keep the `D` load small, and the output inverter matches that of `fs_tg_dff_1`.

The table below gives the delays from `D` to `Q` at half supply that the testbench `tests/cases/jam/logic.cir` measured on 2026-12-20, with 50 ps `D` edges and a load of 3.43455 fF on `Q`.

| Corner | `D` rise to `Q` rise (ps) | `D` fall to `Q` fall (ps) |
|---|---|---|
| `tt_025C_1v80` | 121.4 | 236.2 |
| `ss_n40C_1v60` | 186.7 | 393.5 |

Every device carries the diffusion geometry of `fs_tg_dff_1`. The devices are taken as drawn in one nfet strip and two pfet strips, each a chain in which neighbours share the node between them, as the table below gives.

| Strip | Chain, left to right | Shared nodes | End nodes |
|---|---|---|---|
| nfet | X1, X4, X3, X7, X9, X5, X6, X11 | `VGND`, `sa`, `la`, `VGND`, `lb`, `sb`, `VGND` | `dn` of X1, `Q` of X11 |
| pfet pair | X8, X10 | `VPWR` | `la`, `lb` |
| pfet input and output | X2, X12 | `VPWR` | `dn`, `Q` |

`fs_jam_latch_1.v` is a behavioural latch model without supply pins. It has no `specify` block, because no Liberty tables exist for the cell, and the cell is not in `cells.toml` or the written Liberty yet. `tests/test_jam.py` runs the netlist in ngspice at `tt_025C_1v80` and at `ss_n40C_1v60`, where `Q` must follow both values of `D` while `CLK` is high and hold both while `CLK` is low and `D` toggles. It bounds the delays at 0.5 ns at `tt_025C_1v80` and 1.0 ns at `ss_n40C_1v60`.
