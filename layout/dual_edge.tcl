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
