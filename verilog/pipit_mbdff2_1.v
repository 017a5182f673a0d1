// 2 D flip-flops on one rising-edge clock: each Qn takes Dn.
// Written by `make verilog` from lib/pipit__tt_025C_1v80.lib.
`timescale 1ns / 1ps
`default_nettype none

module pipit_mbdff2_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
    inout  wire VPB,
    inout  wire VNB,
`endif
    input  wire CLK,
    input  wire D0,
    input  wire D1,
    output reg  Q0,
    output reg  Q1
);

    always @(posedge CLK) begin
        Q0 <= D0;
        Q1 <= D1;
    end

    specify
        (posedge CLK => (Q0 +: D0)) = (0.2641612, 0.3013470);
        (posedge CLK => (Q1 +: D1)) = (0.2625412, 0.3006170);
        $setuphold(posedge CLK, posedge D0, 0.3764648, -0.2387695);
        $setuphold(posedge CLK, negedge D0, 0.1953125, -0.1140137);
        $setuphold(posedge CLK, posedge D1, 0.3764648, -0.2387695);
        $setuphold(posedge CLK, negedge D1, 0.1953125, -0.1140137);
        // $width is kept from Yosys, which refuses it under read_verilog -specify.
`ifndef YOSYS
        $width(posedge CLK, 0.1030833);
        $width(negedge CLK, 0.5791576);
`endif
    endspecify

endmodule

`default_nettype wire
