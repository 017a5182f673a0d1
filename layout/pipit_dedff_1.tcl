source [file join [file dirname [info script]] dual_edge.tcl]

set width 9.20

# MET1 TRACKS
set track_n 0.495
set track_p 2.225

# COLUMNS
set d_left 2.07
set tga 2.41
set node_a 2.75
set fba_clock 3.09
set fba_data 3.54
set supply_a 3.75
set inv_a 3.96
set node_an 4.30
set mux_a 4.64
set node_m 4.98
set mux_b 5.32
set node_bn 5.66
set inv_b 6.00
set supply_b 6.21
set fbb_data 6.42
set fbb_clock 6.93
set node_b 7.27
set tgb 7.61
set d_right 7.95

set out_supply 8.51
set out_gate 8.72
set out_pad 8.59
set q_node 8.93

pipit::begin pipit_dedff_1 $width {CLK 1 D 2 VGND 3 VNB 4 VPB 5 VPWR 6 Q 7}

# CLOCK PHASES AND OUTPUT STAGE
clock_phases
output_stage $out_supply $out_gate $out_pad $q_node 0.145

# DIFFUSION
set chain_gates [list $tga $fba_clock $fba_data $inv_a $mux_a $mux_b $inv_b $fbb_data $fbb_clock $tgb]
pipit::strip n [expr {$d_left - 0.145}] [expr {$d_right + 0.145}] $n_bottom $n_top $chain_gates
pipit::strip p [expr {$d_left - 0.145}] [expr {$d_right + 0.145}] $p_bottom $p_top $chain_gates

# SUPPLY CONTACTS
foreach x [list $supply_a $supply_b] {
    pipit::dcont n $x $n_cont
    pipit::li_v $x 0 $n_cont
    pipit::dcont p $x $p_cont
    pipit::li_v $x $p_cont 2.72
}

# NODES JOINED ACROSS THE ROW
foreach x [list $d_left $node_a $node_an $node_m $node_bn $node_b] {
    through $x
}
pipit::dcont n $d_right $n_cont
pipit::dcont p $d_right $p_cont

# GATES ON ONE POLY LINE
foreach x [list $fba_data $inv_a $inv_b $fbb_data] {
    pipit::poly_v $x $poly_low $poly_high
}

pipit::pcont $fba_data $row_high
pipit::pcont $inv_a 1.19
pipit::li_v $inv_a 1.19 [expr {$row_mid + 0.085}]
pipit::pcont $inv_b 1.41
pipit::pcont $fbb_data $row_low tall wide

# SPLIT GATES
split_pair $tga $fba_clock
split_pair $mux_b $mux_a
split_pair $fbb_clock $tgb

# LI ROUTES
pipit::li_h $row_high $fba_data $node_an
pipit::li_h $row_low $node_bn $fbb_data
pipit::li_h $row_mid $inv_b $node_b
# A solid block where the row meets the pad; an L of two 0.17 um arms trips li.1 in Magic.
pipit::rect locali [expr {$inv_b - 0.085}] [expr {$row_mid - 0.085}] [expr {$inv_b + 0.255}] 1.575

# MET1 TRACKS AND VIAS
pipit::track $row_low [list $clkn_node $clkn_gate $tga $mux_b $fbb_clock]
pipit::track $row_high [list $clkp_node $tga $fba_clock $mux_a $mux_b $fbb_clock $tgb]
pipit::track $row_mid [list $node_a $inv_a]
pipit::track $row_mid [list $node_m $out_pad]
pipit::track $track_n [list $d_left $d_right]
pipit::track $track_p [list $d_left $d_right]

# PINS
pipit::pin CLK 1 input 0.605 0.755 0.775 1.895
pipit::pin D 2 input 1.985 0.755 2.155 1.895
pipit::pin Q 7 output 8.845 0.395 9.055 2.265

# NITRIDE CUT OVER THE LATCH CHANNEL
pipit::npc [expr {$d_left + 0.16}] 0.69 [expr {$d_right - 0.16}] 1.91

pipit::implants
pipit::drc_report
pipit::finish $build
quit -noprompt
