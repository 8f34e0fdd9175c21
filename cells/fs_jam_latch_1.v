// ==============================================================================
// fs_jam_latch_1.v : behavioural model of the jam latch
// ==============================================================================
// The specify values are entries of the tt_025C_1v80 Liberty tables of run
// run-20261220T114740Z, rounded to 10 ps: CLK and D to Q at a 0.0531 ns
// transition and 3.43 fF, setup and hold at CLK and D transitions of 0.5 ns.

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
        $setuphold(negedge CLK, posedge D, 0.52, -0.48);
        $setuphold(negedge CLK, negedge D, 0.55, -0.52);
    endspecify

endmodule

`default_nettype wire
