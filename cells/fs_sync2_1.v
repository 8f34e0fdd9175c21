// ==============================================================================
// fs_sync2_1.v : behavioural model of the two-flop synchronizer
// ==============================================================================
// Written by flopsettle from the tt_025C_1v80 Liberty of arcs run run-20261222T062456Z: the
// specify values are its entries, delays at 0.0531329 ns and
// 0.00343455 pF to the nearest ps, setup and hold at
// 0.0531329 ns transitions up to the next ps.

`timescale 1ns / 1ps
`default_nettype none

module fs_sync2_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    reg q1;

    always @(posedge CLK) begin
        q1 <= D;
        Q  <= q1;
    end

    specify
        (posedge CLK => (Q +: D)) = (0.233, 0.206);
        $setuphold(posedge CLK, posedge D, 0.048, -0.034);
        $setuphold(posedge CLK, negedge D, 0.102, -0.054);
    endspecify

endmodule

`default_nettype wire
