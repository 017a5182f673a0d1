// Dual-edge D flip-flop: Q takes D at every edge of CLK.
`timescale 1ns / 1ps
`default_nettype none

module pipit_dedff_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire CLK,
    input  wire D,
    output reg  Q
);

    always @(posedge CLK or negedge CLK)
        Q <= D;

endmodule

`default_nettype wire
