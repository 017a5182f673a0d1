// 4 D flip-flops on one rising-edge clock: each Qn takes Dn.
// Written by `make verilog` from lib/pipit__tt_025C_1v80.lib.
`timescale 1ns / 1ps
`default_nettype none

module pipit_mbdff4_1 (
`ifdef USE_POWER_PINS
    inout  wire VPWR,
    inout  wire VGND,
`endif
    input  wire CLK,
    input  wire D0,
    input  wire D1,
    input  wire D2,
    input  wire D3,
    output reg  Q0,
    output reg  Q1,
    output reg  Q2,
    output reg  Q3
);

    always @(posedge CLK) begin
        Q0 <= D0;
        Q1 <= D1;
        Q2 <= D2;
        Q3 <= D3;
    end

    specify
        (posedge CLK => (Q0 +: D0)) = (0.2854612, 0.3206570);
        (posedge CLK => (Q1 +: D1)) = (0.2856312, 0.3207070);
        (posedge CLK => (Q2 +: D2)) = (0.2854212, 0.3206570);
        (posedge CLK => (Q3 +: D3)) = (0.2840712, 0.3200070);
        $setuphold(posedge CLK, posedge D0, 0.3576660, -0.2285156);
        $setuphold(posedge CLK, negedge D0, 0.1850586, -0.1037598);
        $setuphold(posedge CLK, posedge D1, 0.3576660, -0.2285156);
        $setuphold(posedge CLK, negedge D1, 0.1850586, -0.1037598);
        $setuphold(posedge CLK, posedge D2, 0.3576660, -0.2285156);
        $setuphold(posedge CLK, negedge D2, 0.1850586, -0.1037598);
        $setuphold(posedge CLK, posedge D3, 0.3576660, -0.2285156);
        $setuphold(posedge CLK, negedge D3, 0.1850586, -0.1037598);
        // $width is kept from Yosys, which refuses it under read_verilog -specify.
`ifndef YOSYS
        $width(posedge CLK, 0.1060130);
        $width(negedge CLK, 0.6406810);
`endif
    endspecify

endmodule

`default_nettype wire
