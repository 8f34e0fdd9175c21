// ==============================================================================
// fs_tg_dff_1.v : behavioural model of the flip-flop
// ==============================================================================
// Positive-edge triggered D flip-flop: Q takes D at the rising edge of CLK.
// Power pins (VGND VNB VPB VPWR) of the SPICE subcircuit are left out.

`default_nettype none

module fs_tg_dff_1 (
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    always @(posedge CLK) Q <= D;

endmodule

`default_nettype wire
