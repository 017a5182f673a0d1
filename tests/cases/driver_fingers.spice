* a pair-bit driver whose second stage has two p fingers

.subckt driver_fingers CLK clkn clkp VGND VNB VPB VPWR
XMinv_n clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMinv_p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMbuf_n clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMbuf_p_1 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMbuf_p_2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
