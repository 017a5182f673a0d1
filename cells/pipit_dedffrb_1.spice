* pipit_dedffrb_1: dual-edge D flip-flop with active-low asynchronous reset, drive 1

.subckt pipit_dedffrb_1 CLK D RESET_B VGND VNB VPB VPWR Q

* CLOCK PHASES
XMclkn_n clkn CLK VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMclkn_p clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMclkp_n clkp clkn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMclkp_p clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* LATCH A, TRANSPARENT WHILE CLK IS LOW; RESET_B LOW HOLDS AN HIGH
XMtga_n D clkn a VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMtga_p D clkp a VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnanda_n sa a VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMrsta_n an RESET_B sa VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMnanda_p an a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMrsta_p an RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMfba_clock_n a clkp fba_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMfba_data_n fba_n an VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMfba_clock_p a clkn fba_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMfba_data_p fba_p an VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* LATCH B, TRANSPARENT WHILE CLK IS HIGH; RESET_B LOW HOLDS BN HIGH
XMtgb_n D clkp b VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMtgb_p D clkn b VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMnandb_n sb b VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMrstb_n bn RESET_B sb VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMnandb_p bn b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMrstb_p bn RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMfbb_clock_n b clkn fbb_n VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMfbb_data_n fbb_n bn VGND VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMfbb_clock_p b clkp fbb_p VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMfbb_data_p fbb_p bn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* MULTIPLEXER: THE HOLDING LATCH DRIVES M
XMmuxa_n an clkp m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMmuxa_p an clkn m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMmuxb_n bn clkn m VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
XMmuxb_p bn clkp m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15

* OUTPUT
XMout_n Q m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMout_p Q m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15

.ends
