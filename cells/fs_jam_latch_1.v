// ==============================================================================
// fs_jam_latch_1.v : behavioural model of the jam latch
// ==============================================================================
// Written by flopsettle from the tt_025C_1v80 Liberty of arcs run run-20261222T062456Z: the
// specify values are its entries, delays at 0.0531329 ns and
// 0.00343455 pF to the nearest ps, setup and hold at
// 0.0531329 ns transitions up to the next ps.

`timescale 1ns / 1ps
`default_nettype none

module fs_jam_latch_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    always @(CLK or D) if (CLK) Q <= D;

    specify
        (posedge CLK => (Q +: D)) = (0.179, 0.164);
        (D => Q) = (0.185, 0.232);
        $setuphold(negedge CLK, posedge D, 0.131, -0.111);
        $setuphold(negedge CLK, negedge D, 0.179, -0.172);
    endspecify

endmodule

`default_nettype wire
