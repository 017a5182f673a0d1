source [file join [file dirname [info script]] dual_edge.tcl]

set width 11.04

# CONTACT ROW AND MET1 TRACKS
set row_nand 1.38
set track_reset 0.495
set track_data 2.225

# COLUMNS
set d_left 2.07
set tga 2.41
set node_a 2.75
set fba_clock 3.09
set fba_data 3.54
set supply_a 3.75
set an_end 4.27
set nand_a 4.48
set nand_supply_a 4.69
set reset_a 4.90
set node_an 5.24
set mux_a 5.58
set node_m 5.92
set mux_b 6.26
set node_bn 6.60
set reset_b 6.94
set nand_supply_b 7.15
set nand_b 7.36
set bn_end 7.57
set supply_b 8.09
set fbb_data 8.30
set fbb_clock 8.81
set node_b 9.15
set tgb 9.49
set d_right 9.83

set out_supply 10.35
set out_gate 10.56
set out_pad 10.43
set q_node 10.77

pipit::begin pipit_dedffrb_1 $width {CLK 1 D 2 RESET_B 3 VGND 4 VNB 5 VPB 6 VPWR 7 Q 8}

# CLOCK PHASES AND OUTPUT STAGE
clock_phases
output_stage $out_supply $out_gate $out_pad $q_node 0.125

# DIFFUSION
set chain_left [expr {$d_left - 0.145}]
set chain_right [expr {$d_right + 0.125}]
set latch_a_gates [list $tga $fba_clock $fba_data]
set middle_gates [list $nand_a $reset_a $mux_a $mux_b $reset_b $nand_b]
set latch_b_gates [list $fbb_data $fbb_clock $tgb]
pipit::strip n $chain_left $chain_right $n_bottom $n_top [concat $latch_a_gates $middle_gates $latch_b_gates]

# The p row breaks on both sides of the NAND pairs, whose parallel pfets need
# an or bn at the outer end; the n row runs on underneath.
pipit::strip p $chain_left [expr {$supply_a + 0.125}] $p_bottom $p_top $latch_a_gates
pipit::strip p [expr {$an_end - 0.125}] [expr {$bn_end + 0.125}] $p_bottom $p_top $middle_gates
pipit::strip p [expr {$supply_b - 0.125}] $chain_right $p_bottom $p_top $latch_b_gates

# SUPPLY CONTACTS
foreach x [list $supply_a $supply_b] {
    pipit::dcont n $x $n_cont
    pipit::li_v $x 0 $n_cont
    pipit::dcont p $x $p_cont
    pipit::li_v $x $p_cont 2.72
}
foreach x [list $nand_supply_a $nand_supply_b] {
    pipit::dcont p $x $p_cont
    pipit::li_v $x $p_cont 2.72
}

# NODES JOINED ACROSS THE ROW
foreach x [list $d_left $node_a $node_an $node_m $node_bn $node_b $d_right] {
    through $x
}
foreach x [list $an_end $bn_end] {
    pipit::dcont p $x $p_cont
    pipit::li_v $x [expr {$row_high - 0.085}] $p_cont
}

# GATES ON ONE POLY LINE
foreach x [list $fba_data $nand_a $reset_a $reset_b $nand_b $fbb_data] {
    pipit::poly_v $x $poly_low $poly_high
}

pipit::pcont $fba_data $row_high
# The NAND contacts sit a little high to clear the reset pads diagonally.
pipit::pcont $nand_a $row_nand tall wide
pipit::pcont $reset_a $row_low
pipit::pcont $reset_b $row_low
pipit::pcont $nand_b $row_nand tall wide
pipit::pcont $fbb_data $row_high

# SPLIT GATES
split_pair $tga $fba_clock
split_pair $mux_b $mux_a
split_pair $fbb_clock $tgb

# LI ROUTES
pipit::li_h $row_high $fba_data $node_an
pipit::li_h $row_high $node_bn $fbb_data
pipit::li_h $row_mid $nand_b $node_b
foreach x [list $reset_a $reset_b] {
    pipit::li_v $x [expr {$track_reset - 0.085}] $row_low
}

# MET1 TRACKS AND VIAS
pipit::track $row_low [list $clkn_node $clkn_gate $tga $mux_b $fbb_clock]
pipit::track $row_high [list $clkp_node $tga $fba_clock $mux_a $mux_b $fbb_clock $tgb]
pipit::m1_h $row_mid $node_a $nand_a
pipit::mcon $node_a $row_mid
pipit::mcon $nand_a $row_nand
pipit::track $row_mid [list $node_m $out_pad]
pipit::track $track_data [list $d_left $d_right]
# Reset crosses the multiplexer as low as the rail spacing allows, to keep its
# coupling to the clkn track small.
pipit::m1_h [expr {$track_reset - 0.045}] $reset_a $reset_b
foreach x [list $reset_a $reset_b] { pipit::mcon $x $track_reset }

# PINS
pipit::pin CLK 1 input 0.605 0.755 0.775 1.895
pipit::pin D 2 input 1.985 0.755 2.155 1.895
pipit::pin RESET_B 3 input [expr {$reset_a - 0.155}] [expr {$track_reset - 0.085}] [expr {$reset_a + 0.085}] 0.68
pipit::pin Q 8 output 10.685 0.395 10.895 2.265

# NITRIDE CUT OVER THE LATCH CHANNEL
pipit::npc [expr {$d_left + 0.16}] 0.69 [expr {$d_right - 0.16}] 1.91

pipit::implants
pipit::drc_report
pipit::finish $build
quit -noprompt
