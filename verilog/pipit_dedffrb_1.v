// Dual-edge D flip-flop with active-low asynchronous reset: Q takes D at every edge of CLK.
`timescale 1ns / 1ps
`default_nettype none

module pipit_dedffrb_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
    output reg  Q
);

    always @(posedge CLK or negedge CLK or negedge RESET_B)
        if (!RESET_B)
            Q <= 1'b0;
        else
            Q <= D;

endmodule

`default_nettype wire
