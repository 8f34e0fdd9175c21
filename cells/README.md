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

`fs_tg_dff_1.v` is a behavioural model without supply pins. Its `specify` block holds the entries of the committed `tt_025C_1v80` sample of arcs run run-20261222T002721Z at the sweep conditions, as its header states. Delays are rounded to the nearest ps and setup and hold up to the next ps, the models' time precision, so that no check is optimistic. `tests/test_verilog.py` writes each of the three models again from the Liberty that its header names and holds every `specify` value within 5% or 2 ps of that Liberty's entry, whichever is larger. signoff requires a value only to lie within its tables' range.

## 3. fs_sync2_1

`fs_sync2_1` is a two-flop synchronizer, two `fs_tg_dff_1` in series with the pin order of the flip-flop. The first stage drives the internal net `q1`, and the second stage drives `Q`. Its netlist holds only the two instances, and its row in `cells.toml` includes `fs_tg_dff_1.spice`, which the bench places ahead of it. The models stage writes both as one file, `build/netlists/fs_sync2_1.spice`, which signoff simulates. `tests/test_sync.py` shifts a high `D` through both stages in ngspice, with `Q` rising only after the second clock edge.

Its Liberty cell holds two `ff` groups, `IQ1` from `D` and `IQ2` from `IQ1`, with `Q` equal to `IQ2`. OpenSTA 3.1.0 and Yosys 0.69 (`read_liberty -lib`) read a written library of this form without a warning in `tests/test_sync.py`, and signoff's `liberty` check passed it with `signoff/cellset.toml`. The clock-to-`Q` tables are those of the second stage, with a prefix of two clock cycles that leaves `q1` at the new value and `Q` at the old one. Setup and hold are the 10% growth of the first stage's clock-to-`q1`, because `Q` moves only one cycle later. signoff's `arcs` check does not simulate them, so `flopsettle check --only arcs` simulates them again at the first stage's output. Its `specify` block holds entries of `liberty/flopsettle_tt_025C_1v80_latch_sync.lib`, the Liberty of arcs run run-20261222T062456Z, as its header states.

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
| output | inverter `la` to `Q` | X11, X12 | 1.0 | 0.42 |

A write is ratioed, because the stack must pull the high pair node below the trip point of the opposite inverter while that node's pfet is still fully on. The widths were chosen from ngspice sizing runs of this contention and of variants that each changed one group, which are not part of the bench and are not committed. The stacks at 0.84 um shorten the rising delay against narrower stacks without loading `D` much further, the pair nfets at 0.64 um set the pair's regeneration at the slow corner, and the pair pfets at 0.84 um balance the two delays while leaving the write a wide margin. On a falling `D`, the node `la` rises only through its pfet, so the pair pfets set the falling delay. The input inverter is minimum size to keep the `D` load small.

The output inverter is skewed, with a wide nfet and a minimum pfet, so that its threshold (0.734 V in a DC sweep at `tt_025C_1v80`) lies 59 mV below the pair's saddle at 0.793 V and `Q` stands at 57 mV while the pair dwells there. An inverter with the sizes of `fs_tg_dff_1`'s output (0.65 um and 1.0 um) has its threshold at 0.792 V, within 2 mV of the saddle. In ngspice sessions outside the bench with that inverter, `Q` sat at 0.872 V, 28 mV below half supply, and relaxed toward that level with a time constant of about 530 ps (15 tau) while the pair dwelt. `Q`'s last crossing then came earlier the longer the dwell, so the delay from `D` grew by 34.1 ps per e-fold of the offset while the pair itself separated at 36.1 ps, and the fit missed tau_ic by 5.5%. With the skewed inverter the rise direction, whose `Q` waits low until the pair decides, grows at 36.87 ps against a tau_ic of 35.52 ps in run run-20261220T120710Z. The fall direction's `Q` falls toward its level at the saddle instead, so its delay stops growing at 601 ps below offsets of about 1e-18 s, and its line misses at 8 tau as the pending list states. The price of the skew is a slow rising `Q`, since the 0.42 um pfet drives the load.

The table below gives the delays from `D` to `Q` at half supply that the testbench `tests/cases/jam/logic.cir` measured on 2026-12-20 with the skewed output inverter, with 50 ps `D` edges and a load of 3.43455 fF on `Q`.

| Corner | `D` rise to `Q` rise (ps) | `D` fall to `Q` fall (ps) |
|---|---|---|
| `tt_025C_1v80` | 176.6 | 221.2 |
| `ss_n40C_1v60` | 291.4 | 372.9 |

Every device carries the diffusion geometry of `fs_tg_dff_1`. The devices are taken as drawn in one nfet strip and two pfet strips, each a chain in which neighbours share the node between them, as the table below gives.

| Strip | Chain, left to right | Shared nodes | End nodes |
|---|---|---|---|
| nfet | X1, X4, X3, X7, X9, X5, X6, X11 | `VGND`, `sa`, `la`, `VGND`, `lb`, `sb`, `VGND` | `dn` of X1, `Q` of X11 |
| pfet pair | X8, X10 | `VPWR` | `la`, `lb` |
| pfet input and output | X2, X12 | `VPWR` | `dn`, `Q` |

`fs_jam_latch_1.v` is a behavioural latch model without supply pins. Its `specify` block holds entries of `liberty/flopsettle_tt_025C_1v80_latch_sync.lib`, the Liberty of arcs run run-20261222T062456Z, as its header states. `tests/test_jam.py` runs the netlist in ngspice at `tt_025C_1v80` and at `ss_n40C_1v60`, where `Q` must follow both values of `D` while `CLK` is high and hold both while `CLK` is low and `D` toggles. It bounds the delays at 0.5 ns at `tt_025C_1v80` and 1.0 ns at `ss_n40C_1v60`.

## 5. fs_bare_latch

`fs_bare_latch` is a cross-coupled inverter pair without a clock, data or output pin. Its two nodes `A` and `B` are its ports and the pair that goes metastable, as the table below gives.

| Pin | Direction | Function |
|---|---|---|
| `A` | inout | pair node, driven by the inverter from `B` |
| `B` | inout | pair node, driven by the inverter from `A` |
| `VGND` | supply | ground |
| `VNB` | supply | nfet body |
| `VPB` | supply | pfet body |
| `VPWR` | supply | power |

The two inverters take the pair sizes of `fs_jam_latch_1`, with L = 0.15 um and the flavours and bodies of `fs_tg_dff_1`. The two nfets are drawn as one strip that shares `VGND` between them and the two pfets as another that shares `VPWR`, while `A` and `B` are end diffusions with the geometry of section 1. The table below gives the widths in um.

| Stage | Devices | nfet W | pfet W |
|---|---|---|---|
| inverter `A` to `B` | X1, X2 | 0.64 | 0.84 |
| inverter `B` to `A` | X3, X4 | 0.64 | 0.84 |

Because the cell has no data or clock pin, a testbench fixture (`decks/bare_kick_tb.cir`) stands in for the data-to-clock offset, and it is never part of the cell. A kit nfet switch between `A` and `B` holds the pair at its trip point until its gate falls, and two equal kicks then reach `A` and `B` through equal capacitors. The offset is the kick time of `B` less that of `A`, so a positive offset kicks `A` first. The earlier kick always comes at the same time after the release, and the later one follows it by the size of the offset. The table below gives the fixture.

| Item | Value |
|---|---|
| switch | `sky130_fd_pr__nfet_01v8`, W = 1.0 um, L = 0.15 um, end diffusions on both sides, body `VGND` |
| release | switch gate from VDD to 0 over 20 ps, through 50% at 0.1 ns |
| kick capacitors | 0.2 fF from each kick source to `A` and to `B` |
| kicks | a step of 0.1 VDD on each source over 20 ps, timed at its 50% point |
| earlier kick | 0.15 ns or 5 tau after the release, whichever is later |
| far point | second kick 20 tau after the first |

In the rise direction both sources step up, so each kick pushes its node up and the new value is `A` high. In the fall direction both step down and the new value is `A` low. A point is new when the differential `A - B` (`B - A` for fall) stands at 0.8 VDD or more at the end of its window, old at -0.8 VDD or less, and unresolved in between. The timed delay runs from the earlier kick to the last crossing of that differential through VDD/2, because timed from the later kick the far delay would be negative. The far delay t_far is the timed delay with the second kick 20 tau after the first, from a session of its own (`decks/bare_far.cir`). That session must resolve before the second kick, and its mirror point with `B` kicked first must end old. The balance search bisects a bracket centred on equal kick times, and every point runs for t_far + 25 tau past the later kick of its session's largest offset.

tau_ic is measured by the `.ic` method of the other cells on `decks/bare_hold_tb.cir`, with the switch open and the kick sources still, so the pair carries the fixture load of its kick runs. A 0.42 um switch held the pair too weakly in ngspice runs outside the bench, since a differential left under it decayed with about 170 ps. At 1.0 um it decays with about 14 ps, and tau_ic at `tt_025C_1v80` is 33.4 ps against 30.2 ps with the 0.42 um switch, because of the wider switch's load. The release leaves a small differential on the pair although the switch is drawn alike on both sides, so the balance offsets lie near zero but not on it, and the first halving at zero offset does not meet an exact tie.

The table below gives the figures of the bench's run run-20261220T105836Z at `tt_025C_1v80` (`flopsettle resolution`, `meta` and `fit` for the cell). tau_ic is 33.36 ps, the fitted tau is 33.37 ps (+0.06% against tau_ic) and T0 is 33.51 ps. Neither region found a floor. They end at 2.4e-22 s (rise) and 1.3e-22 s (fall), close to the sweep's last point at 1e-22 s.

| Figure | rise | fall |
|---|---|---|
| t_far (ps) | 153.52 | 154.34 |
| balance offset (fs) | +0.676 | -0.694 |
| tau_d (ps) | 33.32 | 33.37 |
| region (decades) | 9.38 | 9.75 |
| worst playback error (ps) | 1.17 | 2.72 |

At `tt_027C_1v80` (run run-20261220T123900Z) the fall direction's region alternated between two choices from round to round, so its fit failed after ten rounds, and the cell stands on the pending list there.

`tests/test_bare.py` runs the fixture in ngspice at `tt_025C_1v80`. A kick on `A` under the switch must leave no decision, so that a kick on `B` after the release sets `B` high, and with the second kick 20 tau later (tau taken as 30 ps) the earlier kick must decide the pair at either sign of the offset in both directions.
