// ==============================================================================
// fs_jam_latch_1.v : behavioural model of the jam latch
// ==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module fs_jam_latch_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    always @(CLK or D) if (CLK) Q <= D;

endmodule

`default_nettype wire
