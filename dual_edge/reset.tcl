source [file join [file dirname [file dirname [file normalize [info script]]]] char search.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] energy energy.tcl]

# RESET_B of pipit_dedffrb_1 on two slots, D held at 1.
#   pulse batches, one per RESET_B slew: a stored 1 at CLK low (slot 0) and
#   at CLK high (slot 1), set by a clock edge at init; RESET_B falls at the
#   event time and rises again after the searched width. The reference step
#   never rises, and gives RESET_B to Q and the Q fall transition.
#   edge batches, one per clock edge and grid point: the cell starts in
#   reset and RESET_B rises at the searched offset from the test edge,
#   recovery on slot 0 and removal on slot 1.
namespace eval pipit::reset {
    variable event 4.5e-9          ;# 50% of the clock edge or of RESET_B falling
    variable init 1e-9             ;# clock edge that stores the 1
    variable init_slew 50e-12
    variable near -2e-9
    variable far 2e-9
    variable widest 3e-9
    variable released 3e-9         ;# recovery of the reference: RESET_B rises long before the edge
}

proc pipit::reset::batches {vdd {edges {rise fall}} {slews ""}} {
    variable event
    variable init
    variable init_slew
    variable near
    variable far
    variable widest
    variable released
    if {$slews eq ""} {
        set slews $::pipit::capture::slews
    }
    set half_period $::pipit::search::half_period
    set never $::pipit::search::never
    set init_ramp [::pipit::capture::ramp $init_slew]
    set high [list $vdd $vdd $never 1e-11]
    set low [list 0 0 $never 1e-11]
    set batches {}

    # minimum pulse, RESET_B to Q and Q fall transition
    foreach reset_slew $slews {
        set reset_ramp [::pipit::capture::ramp $reset_slew]
        set label r[::pipit::capture::slew_label $reset_slew]
        set start [expr {$event - $reset_ramp / 2.0}]
        set end [expr {$event + $half_period}]
        set batch {}
        foreach slot {0 1} level {low high} {
            set clock [expr {$level eq "low" ? [list $vdd 0 $init $init_ramp] : [list 0 $vdd $init $init_ramp]}]
            set sources [dict create clk $clock d $high \
                rfall [list $vdd 0 $event $reset_ramp] \
                rrise [list 0 $vdd [list offset $event 1] $reset_ramp]]
            lappend batch [::pipit::search::make pulse_clk_${level}_$label $slot settle 0 \
                $start $end $event 0 $widest $sources {} 0 1]
        }
        lappend batches $batch
    }

    # recovery and removal
    foreach clock_edge $edges {
        foreach clock_slew $slews {
            lassign [::pipit::search::clock_edge $clock_edge $clock_slew $event $vdd] clock start end
            foreach reset_slew $slews {
                set reset_ramp [::pipit::capture::ramp $reset_slew]
                set point ${clock_edge}_c[::pipit::capture::slew_label $clock_slew]_r[::pipit::capture::slew_label $reset_slew]
                set recovery [dict create clk $clock d $high rfall $low \
                    rrise [list 0 $vdd [list offset $event -1] $reset_ramp]]
                set removal [dict create clk $clock d $high rfall $low \
                    rrise [list 0 $vdd [list offset $event 1] $reset_ramp]]
                set reference [dict create rrise [list 0 $vdd [expr {$event - $released}] $reset_ramp]]
                lappend batches [list \
                    [::pipit::search::make recovery_$point 0 settle 1 $start $end $event $near $far $recovery $reference 1] \
                    [::pipit::search::make removal_$point 1 steady 0 $start $end $event $near $far $removal {}]]
            }
        }
    }
    return $batches
}

# FIGURES
# Q carries 5 fF, D is 1 and every time is to 2 ps.
# RESET_B to Q: 50% of RESET_B falling to 50% of Q falling from a stored 1,
# RESET_B never rising. Fall transition: Q from 80% to 20% of VDD, the
# Liberty 20 to 80% fall time.
# Minimum pulse: the least width of RESET_B low at 50% after which Q gets
# within 10% of the swing of 0 and stays there, from 1 ps after it gets
# there to 5.5 ns after RESET_B falls, the clock held at its level.
# Recovery: the least time from RESET_B rising (50%) to the clock edge
# (50%) at which the edge stores the 1, with CLK to Q at most 1.1 times its
# value with RESET_B risen 3 ns before the edge, and Q within 10% of the
# swing of 1 from 1 ps after it gets there to 5.5 ns after the clock ramp
# starts. Removal: the least time from the clock edge (50%) to RESET_B
# rising (50%) at which Q stays within 10% of the swing of 0 over that
# window. The cell is in reset from the start for both.
proc pipit::reset::figures {tag results} {
    variable event
    set figures [dict create]
    set misses {}
    set worst [dict create]
    dict for {name result} $results {
        set kind [lindex [split $name _] 0]
        if {$kind eq "pulse"} {
            set point [string range $name 6 end]
            dict set figures ${tag}_delay_${point}_ps [expr {([dict get $result t50] - $event) * 1e12}]
            dict set figures ${tag}_fall_transition_${point}_ps [expr {([dict get $result t20] - [dict get $result t80]) * 1e12}]
            set name min_pulse_$point
        }
        set why [::pipit::search::unbounded $result]
        if {$why ne ""} {
            lappend misses [format "%s_%s: no boundary in the bracket, %s" $tag $name $why]
            continue
        }
        set value [expr {[dict get $result high] * 1e12}]
        dict set figures ${tag}_${name}_ps $value
        ::pipit::search::keep_worst worst [join [lrange [split $name _] 0 [expr {$kind eq "pulse" ? 3 : 1}]] _] $value
        if {$kind eq "pulse"} {
            ::pipit::search::keep_worst worst min_pulse $value
        }
    }
    foreach key {min_pulse_clk_low min_pulse_clk_high min_pulse recovery_rise recovery_fall removal_rise removal_fall} {
        if {[dict exists $worst $key]} {
            dict set figures ${tag}_${key}_worst_ps [dict get $worst $key]
        }
    }
    return [list $figures $misses]
}

proc pipit::reset::run {folder header netlist subckt vdd tag {edges {rise fall}} {slews ""}} {
    set ports [::pipit::energy::ports [::pipit::spice::slurp $netlist] $subckt]
    set batches [batches $vdd $edges $slews]
    lassign [::pipit::search::run $folder "reset, $tag" $header [list $netlist] {{} {}} $subckt $ports $vdd {} 1 $batches] results ran
    lassign [figures $tag $results] figures misses
    return [list $figures $misses $ran]
}
