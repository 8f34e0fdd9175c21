# cells

The project's own sequential cells, each as a SPICE subcircuit and a
behavioural Verilog model.

| file | content |
| --- | --- |
| `fs_tg_dff_1.spice` | subcircuit `fs_tg_dff_1 CLK D VGND VNB VPB VPWR Q` |
| `fs_tg_dff_1.v` | module `fs_tg_dff_1 (CLK, D, Q)`, Q takes D at the rising edge of CLK |

## fs_tg_dff_1

Transmission-gate master-slave D flip-flop, positive-edge triggered, with
the same pin order as `sky130_fd_sc_hd__dfxtp_1`. The master latch (`m1`,
`m2`) is transparent while CLK is low and the slave latch (`s1`, `s2`) while
CLK is high; each latch closes its loop through a feedback inverter and a
clocked transmission gate. Signal path: D -> `din` -> `m1` -> `m2` -> `s1`
-> `s2` -> Q. Clock nets: `clkn` = not CLK, `clkp` = buffered CLK.

`m1`/`m2` is the pair that goes metastable: with CLK high and both nodes
started at 0.9 V, the tt 25 C 1.8 V operating point sits at
`m1` = 0.790 V, `m2` = 0.783 V.

### Sizes

All devices have L = 0.15 um; nfets are `sky130_fd_pr__nfet_01v8` with body
VNB, pfets are `sky130_fd_pr__pfet_01v8_hvt` with body VPB. Widths in um.

| group | stage | devices | nfet W | pfet W |
| --- | --- | --- | --- | --- |
| clock buffers | inverter CLK -> clkn | X1, X2 | 0.42 | 0.64 |
| clock buffers | inverter clkn -> clkp | X3, X4 | 0.42 | 0.64 |
| input | inverter D -> din | X5, X6 | 0.42 | 0.42 |
| master loop | input gate din -> m1 (on while CLK low) | X7, X8 | 0.42 | 0.42 |
| master loop | forward inverter m1 -> m2 | X9, X10 | 0.64 | 0.75 |
| master loop | feedback inverter m2 -> mfeed | X11, X12 | 0.42 | 0.42 |
| master loop | feedback gate mfeed -> m1 (on while CLK high) | X13, X14 | 0.42 | 0.42 |
| slave loop | input gate m2 -> s1 (on while CLK high) | X15, X16 | 0.42 | 0.42 |
| slave loop | forward inverter s1 -> s2 | X17, X18 | 0.65 | 1.0 |
| slave loop | feedback inverter s2 -> sfeed | X19, X20 | 0.42 | 0.42 |
| slave loop | feedback gate sfeed -> s1 (on while CLK low) | X21, X22 | 0.42 | 0.42 |
| output | inverter s2 -> Q | X23, X24 | 0.65 | 1.0 |

| group | reason |
| --- | --- |
| clock buffers | Same as the kit flip-flop's clock inverters, with the wider pfet to balance rise and fall while each net drives four transmission gates. |
| input | A minimum inverter, as in the kit cell, keeps the D pin load small since it drives only one transmission gate. |
| master loop | The forward inverter takes the kit's master inverter sizes because `m2` drives the slave and sets the regeneration speed, while the feedback inverter and both gates stay at minimum width to keep clock load and write contention low. |
| slave loop | The forward inverter matches the kit's slave inverter (0.65 / 1.0) because `s2` drives the output stage as well as the keeper, and the feedback path stays at minimum width. |
| output | The Q driver copies the kit's drive-strength-1 output inverter so that output slews are comparable to `sky130_fd_sc_hd__dfxtp_1`. |
