// ==============================================================================
// fs_sync2_1.v : behavioural model of the two-flop synchronizer
// ==============================================================================
// No specify block is given, because no Liberty tables of this cell exist yet.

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

endmodule

`default_nettype wire
