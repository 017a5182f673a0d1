source [file join [file dirname [info script]] lib.tcl]

set build [expr {[info exists env(PIPIT_BUILD)] ? $env(PIPIT_BUILD) : "build"}]

# ROWS
set n_bottom 0.235
set n_top 0.595
set p_bottom 2.05
set p_top 2.47
set n_cont 0.42
set p_cont 2.26
set poly_low 0.105
set poly_high 2.60

# poly contact rows
set row_low 0.87
set row_mid 1.30
set row_high 1.73
set jog 1.30

# CLOCK COLUMNS
set clkn_node 0.35
set clk_gate 0.69
set clock_supply 0.93
set clkn_gate 1.17
set clkp_node 1.51

# NODES JOINED ACROSS THE ROW
proc through {x} {
    global n_cont p_cont
    pipit::dcont n $x $n_cont
    pipit::dcont p $x $p_cont
    pipit::li_v $x [expr {$n_cont - 0.165}] [expr {$p_cont + 0.165}]
}

# SPLIT GATES
# The nfet of the left column and the pfet of the right one share a clock, so one
# poly line steps across between them; the other two gates end in their own contacts.
proc split_pair {n_gate_x p_gate_x} {
    global poly_low poly_high row_low row_high jog
    pipit::poly_v $n_gate_x $poly_low [expr {$jog + 0.075}]
    pipit::poly_h $jog [expr {min($n_gate_x, $p_gate_x) - 0.075}] [expr {max($n_gate_x, $p_gate_x) + 0.075}]
    pipit::poly_v $p_gate_x [expr {$jog - 0.075}] $poly_high
    pipit::pcont $n_gate_x $row_low wide

    pipit::poly_v $n_gate_x [expr {$row_high - 0.135}] $poly_high
    pipit::pcont $n_gate_x $row_high wide
    pipit::poly_v $p_gate_x $poly_low [expr {$row_low + 0.135}]
    pipit::pcont $p_gate_x $row_low wide
    pipit::li_v $p_gate_x [expr {$row_low - 0.165}] [expr {$row_high + 0.085}]
}

# CLOCK PHASES
# CLK to clkn to clkp, two inverters at the left edge of the cell.
proc clock_phases {} {
    global clkn_node clk_gate clock_supply clkn_gate clkp_node
    global n_bottom n_top p_bottom p_top n_cont p_cont poly_low poly_high row_low row_mid
    set gates [list $clk_gate $clkn_gate]
    pipit::strip n [expr {$clkn_node - 0.145}] [expr {$clkp_node + 0.145}] $n_bottom $n_top $gates
    pipit::strip p [expr {$clkn_node - 0.145}] [expr {$clkp_node + 0.145}] $p_bottom $p_top $gates

    pipit::dcont n $clock_supply $n_cont
    pipit::li_v $clock_supply 0 $n_cont
    pipit::dcont p $clock_supply $p_cont
    pipit::li_v $clock_supply $p_cont 2.72
    through $clkn_node
    through $clkp_node

    foreach x $gates {
        pipit::poly_v $x $poly_low $poly_high
        pipit::pcont $x $row_mid
    }
    pipit::li_v $clkn_gate [expr {$row_low - 0.085}] $row_mid
}

# OUTPUT STAGE
# The inverter from m to Q at the right edge. Its gate contact sits off the
# gate, towards the supply, to leave room for the Q stripe.
proc output_stage {supply gate pad q left_margin} {
    global n_cont row_mid
    pipit::strip n [expr {$supply - $left_margin}] [expr {$q + 0.125}] 0.235 0.885 [list $gate]
    pipit::strip p [expr {$supply - $left_margin}] [expr {$q + 0.125}] 1.495 2.465 [list $gate]

    pipit::dcont n $supply $n_cont
    pipit::li_v $supply 0 $n_cont
    foreach y {1.96 2.30} { pipit::dcont p $supply $y }
    pipit::li_v $supply 1.96 2.72
    pipit::dcont n $q 0.56
    foreach y {1.70 2.10} { pipit::dcont p $q $y }
    pipit::li_v $q 0.395 2.265

    pipit::poly_v $gate 0.105 2.595
    pipit::poly_h 1.16 $pad $gate
    pipit::pcont $pad 1.16 wide
    pipit::li_v $pad 1.16 [expr {$row_mid + 0.085}]
}
