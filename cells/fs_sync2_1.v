// ==============================================================================
// fs_sync2_1.v : behavioural model of the two-flop synchronizer
// ==============================================================================
// The specify values are entries of the tt_025C_1v80 Liberty tables of run
// run-20261220T114003Z, rounded to 10 ps: clock-to-Q at CLK 0.0531 ns and
// 3.43 fF, setup and hold at CLK and D transitions of 0.5 ns.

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
        (posedge CLK => (Q +: D)) = (0.23, 0.21);
        $setuphold(posedge CLK, posedge D, 0.09, -0.08);
        $setuphold(posedge CLK, negedge D, 0.23, -0.18);
    endspecify

endmodule

`default_nettype wire
