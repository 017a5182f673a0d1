package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dual_edge reset.tcl]
source [file join $root tests search_fake.tcl]

proc searches {batches} {
    set found {}
    foreach batch $batches {
        foreach search $batch {
            lappend found [dict get $search name] $search
        }
    }
    return $found
}

# A min-pulse, RESET_B to Q and edge result as pipit::search::read gives it.
proc pulse_result {high t50 {found 1}} {
    dict create found $found near_pass 0 far_pass $found low [expr {$high - 1e-12}] high $high \
        t50 $t50 t80 [expr {$t50 - 20e-12}] t20 [expr {$t50 + 25e-12}]
}

proc edge_result {high} {
    dict create found 1 near_pass 0 far_pass 1 low [expr {$high - 1e-12}] high $high
}

proc rounded {figures names} {
    lmap name $names {format %.1f [dict get $figures $name]}
}

# BATCHES
test reset-batches-count {three pulse batches and both edges over the 3 x 3 grid} -body {
    set batches [pipit::reset::batches 1.8]
    list [llength $batches] [lmap search [lindex $batches 0] {dict get $search name}] \
        [lmap search [lindex $batches 3] {dict get $search name}]
} -result {21 {pulse_clk_low_r10ps pulse_clk_high_r10ps} {recovery_rise_c10ps_r10ps removal_rise_c10ps_r10ps}}

test reset-pulse-levels {the init edge leaves CLK low on slot 0 and high on slot 1} -body {
    lmap search [lindex [pipit::reset::batches 1.8 rise 0.5e-9] 0] {lrange [dict get $search sources clk] 0 1}
} -result {{1.8 0} {0 1.8}}

test reset-pulse-near-end {at zero width the falling and rising steps of RESET_B meet, so it stays high} -body {
    set search [lindex [pipit::reset::batches 1.8 rise 0.5e-9] 0 0]
    set event $pipit::reset::event
    list [dict get $search near] [expr {[lindex [dict get $search sources rfall] 2] == $event}] \
        [expr {[pipit::search::middle_at [lindex [dict get $search sources rrise] 2] 0] == $event}]
} -result {0 1 1}

test reset-recovery-sign {recovery moves RESET_B before the edge, removal after it} -body {
    lassign [lindex [pipit::reset::batches 1.8 rise 0.5e-9] 1] recovery removal
    list [format %.4g [expr {$pipit::reset::event - [pipit::search::middle_at [lindex [dict get $recovery sources rrise] 2] 1e-9]}]] \
        [format %.4g [expr {[pipit::search::middle_at [lindex [dict get $removal sources rrise] 2] 1e-9] - $pipit::reset::event}]]
} -result {1e-09 1e-09}

test reset-recovery-reference {the reference releases RESET_B 3 ns before the edge and judges CLK to Q} -body {
    lassign [lindex [pipit::reset::batches 1.8 rise 0.5e-9] 1] recovery removal
    list [format %.4g [expr {$pipit::reset::event - [lindex [dict get $recovery reference rrise] 2]}]] \
        [dict get $recovery delay] [dict get $removal kind]
} -result {3e-09 1 steady}

test reset-deck-drives-reset {RESET_B is the sum of the falling and the rising step} -body {
    lrange [pipit::search::slot_lines 0 cell {CLK D RESET_B VGND VNB VPB VPWR Q} 1.8 {} "" 1] 2 4
} -result {{vs0_rfall s0_rb s0_rmid PULSE(0 0 1e-06 1e-11 1e-11 1e-06 2e-06)} {vs0_rrise s0_rmid 0 PULSE(0 0 1e-06 1e-11 1e-11 1e-06 2e-06)} {xs0 s0_clk s0_d s0_rb 0 0 vdd vdd s0_q cell}}

test reset-deck-no-reset-pin {a cell without RESET_B cannot take the reset bench} -body {
    pipit::search::slot_lines 0 cell {CLK D VGND VNB VPB VPWR Q} 1.8 {} "" 1
} -returnCodes error -result {cell has no RESET_B pin}

# FIT AND GRID
test reset-fit-grid {2 ns clock and RESET_B slews do not fit the half period} -body {
    pipit::reset::batches 1.8 rise 2e-9
} -returnCodes error -result {recovery_rise_c2000ps_r2000ps: the rrise transition at 6.5 ns (ramp 3.333 ns) does not fit the half period (window closes at 8.333 ns)}

test reset-grid-garbled {a slew that is not a number fails} -body {
    pipit::reset::batches 1.8 rise {0.01e-9 1.5ns}
} -returnCodes error -result {a slew is a positive number, not '1.5ns'}

test reset-grid-edge {an edge that is neither rise nor fall fails} -body {
    pipit::reset::batches 1.8 {rise low}
} -returnCodes error -result {a clock edge is rise or fall, not 'low'}

# SEARCH
# Boundaries in batch order: pulse at CLK low and high, recovery, removal.
test reset-search-pulse {the minimum pulse found passes and 2 ps less fails} -body {
    set batches [pipit::reset::batches 1.8 rise 0.5e-9]
    set results [lindex [pipit::search::read [fake_output $batches {555.2e-12 540e-12 -48.8e-12 108.6e-12} 1.8] $batches 1.8] 0]
    set result [dict get $results pulse_clk_low_r500ps]
    set high [dict get $result high]
    list [dict get $result found] [expr {$high >= 555.2e-12 && $high - 555.2e-12 <= 2e-12}] \
        [expr {[dict get $result low] < 555.2e-12 && $high - [dict get $result low] <= 2e-12}]
} -result {1 1 1}

test reset-search-edges {recovery and removal are found on both sides of the edge} -body {
    set batches [pipit::reset::batches 1.8 rise 0.5e-9]
    set results [lindex [pipit::search::read [fake_output $batches {555.2e-12 540e-12 -48.8e-12 108.6e-12} 1.8] $batches 1.8] 0]
    lmap name {recovery_rise_c500ps_r500ps removal_rise_c500ps_r500ps} boundary {-48.8e-12 108.6e-12} {
        set high [dict get $results $name high]
        expr {$high >= $boundary && $high - $boundary <= 2e-12}
    }
} -result {1 1}

test reset-search-no-boundary {a pulse that clears the cell at zero width has no minimum} -body {
    set batches [pipit::reset::batches 1.8 rise 0.5e-9]
    set results [lindex [pipit::search::read [fake_output $batches {-1e-12 540e-12 -48.8e-12 108.6e-12} 1.8] $batches 1.8] 0]
    lassign [pipit::reset::figures r $results] figures misses
    list [dict exists $figures r_min_pulse_clk_low_r500ps_ps] [dict exists $figures r_delay_clk_low_r500ps_ps] $misses
} -result {0 1 {{r_min_pulse_clk_low_r500ps: no boundary in the bracket, passes at the near end}}}

test reset-search-transition {RESET_B to Q and the fall transition come from the reference step} -body {
    set batches [pipit::reset::batches 1.8 rise 0.5e-9]
    set results [lindex [pipit::search::read [fake_output $batches {555.2e-12 540e-12 -48.8e-12 108.6e-12} 1.8] $batches 1.8] 0]
    lassign [pipit::reset::figures r $results] figures
    rounded $figures {r_delay_clk_low_r500ps_ps r_fall_transition_clk_low_r500ps_ps}
} -result {300.0 60.0}

test reset-deck-fine-reference {only the reference step of a pulse batch, which gives the transition, runs on a 2 ps grid} -body {
    set batches [pipit::reset::batches 1.8 rise 0.5e-9]
    set deck [pipit::search::deck title "* header" {} {{} {}} pipit_dedffrb_1 {CLK D RESET_B VGND VNB VPB VPWR Q} 1.8 {} 1 $batches]
    set grids {}
    foreach line [regexp -all -inline -line {^tran .*$} $deck] {
        dict incr grids [lindex $line end]
    }
    set grids
} -result {2e-12 1 6e-11 27}

# FIGURES
test reset-figures-delay {RESET_B to Q from the event and the 80 to 20% time} -body {
    lassign [pipit::reset::figures r [dict create pulse_clk_high_r10ps [pulse_result 110e-12 [expr {$pipit::reset::event + 182.8e-12}]]]] figures
    rounded $figures {r_delay_clk_high_r10ps_ps r_fall_transition_clk_high_r10ps_ps r_min_pulse_clk_high_r10ps_ps}
} -result {182.8 45.0 110.0}

test reset-figures-pulse-low-first {the worse level is the longer pulse, CLK low listed first} -body {
    lassign [pipit::reset::figures r [dict create \
        pulse_clk_low_r10ps [pulse_result 111e-12 5.2e-9] pulse_clk_high_r10ps [pulse_result 125e-12 5.2e-9]]] figures
    rounded $figures {r_min_pulse_clk_low_worst_ps r_min_pulse_clk_high_worst_ps r_min_pulse_worst_ps}
} -result {111.0 125.0 125.0}

test reset-figures-pulse-high-first {the worse level is the longer pulse, CLK high listed first} -body {
    lassign [pipit::reset::figures r [dict create \
        pulse_clk_high_r10ps [pulse_result 111e-12 5.2e-9] pulse_clk_low_r10ps [pulse_result 125e-12 5.2e-9]]] figures
    rounded $figures {r_min_pulse_worst_ps}
} -result {125.0}

test reset-figures-pulse-slews {the worst pulse of a level is taken over the RESET_B slews} -body {
    lassign [pipit::reset::figures r [dict create \
        pulse_clk_low_r10ps [pulse_result 111e-12 5.2e-9] pulse_clk_low_r1500ps [pulse_result 1478e-12 5.7e-9]]] figures
    rounded $figures {r_min_pulse_clk_low_worst_ps}
} -result {1478.0}

test reset-figures-edges {recovery and removal keep a worst per edge} -body {
    lassign [pipit::reset::figures r [dict create \
        recovery_rise_c10ps_r10ps [edge_result -63.5e-12] recovery_rise_c10ps_r1500ps [edge_result 347.9e-12] \
        recovery_fall_c10ps_r10ps [edge_result 341.8e-12] removal_fall_c10ps_r10ps [edge_result 571.3e-12] \
        removal_rise_c10ps_r10ps [edge_result 85.4e-12]]] figures
    rounded $figures {r_recovery_rise_worst_ps r_recovery_fall_worst_ps r_removal_rise_worst_ps r_removal_fall_worst_ps}
} -result {347.9 341.8 85.4 571.3}

test reset-figures-miss {a recovery with no boundary is a miss and has no figure} -body {
    lassign [pipit::reset::figures r [dict create recovery_rise_c10ps_r10ps \
        [dict create found 0 near_pass 0 far_pass 0 low 2.5e-9 high 2.5e-9]]] figures misses
    list [dict keys $figures] $misses
} -result {{} {{r_recovery_rise_c10ps_r10ps: no boundary in the bracket, fails at the far end}}}

cleanupTests
