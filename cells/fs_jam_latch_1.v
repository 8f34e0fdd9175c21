// ==============================================================================
// fs_jam_latch_1.v : behavioural model of the jam latch
// ==============================================================================
// Written by flopsettle from the tt_025C_1v80 Liberty of arcs run run-20261222T004008Z: the
// specify values are its entries rounded to 10 ps, delays at 0.0531329 ns
// and 0.00343455 pF, setup and hold at 0.0531329 ns transitions.

`timescale 1ns / 1ps
`default_nettype none

module fs_jam_latch_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    always @(CLK or D) if (CLK) Q <= D;

    specify
        (posedge CLK => (Q +: D)) = (0.18, 0.16);
        (D => Q) = (0.18, 0.23);
        $setuphold(negedge CLK, posedge D, 0.13, -0.11);
        $setuphold(negedge CLK, negedge D, 0.18, -0.17);
    endspecify

endmodule

`default_nettype wire
