source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

# A separate static deck (reset_check.sp) takes one point of every reset and
# hold figure at tt, with its own sources and measures. A delay or
# transition must agree with the bench; a searched limit must work just past
# the reported value and fail short of it, so a factor of 2 either way shows.
namespace eval pipit::reset_check {
    variable deck [file join [file dirname [file normalize [info script]]] reset_check.sp]
    variable margin_share 0.05     ;# past the limit: the larger of these
    variable margin_least 5e-12
    variable short_share 0.3       ;# short of the limit: the larger of these
    variable short_least 10e-12
    variable agree_share 0.05      ;# delay and transition against the bench
    variable agree_least 2e-12
    variable share 0.1             ;# of VDD, for a moved or settled Q
    variable reach {pulse 2.5e-9 recovery 4e-9 removal 4e-9 hold 2.5e-9 switching 2.5e-9}
    # the bench figures, in ps, that the deck takes
    variable figures {
        delay      reset_tt_delay_clk_high_r10ps_ps
        transition reset_tt_fall_transition_clk_high_r10ps_ps
        pulse      reset_tt_min_pulse_clk_low_r10ps_ps
        recovery   reset_tt_recovery_rise_c10ps_r10ps_ps
        removal    reset_tt_removal_fall_c10ps_r10ps_ps
        hold       hold_dedff_tt_rise_standing_dfall_c1500ps_d10ps_ps
        switching  hold_dedff_tt_fall_switching_dfall_c1500ps_d10ps_ps
    }
    # the deck's blocks: the bench figures each takes and its measures
    variable points {
        reset_to_q {delay transition} {delay transition}
        pulse {pulse} {q_b1_end q_b2_end q_b1_peak}
        recovery {recovery} {reference q_c1_late q_c2_late q_c1_end}
        removal {removal} {q_d1_peak q_d2_peak}
        hold {hold} {q_e1_low q_e2_low}
        switching {switching} {reference_f q_f1_late q_f2_late q_f1_low q_f2_low}
    }
}

proc pipit::reset_check::known {} {
    variable points
    return [lmap {point keys measures} $points {set point}]
}

# The points to check, every one by default, and their figure keys and measures.
proc pipit::reset_check::chosen {wanted} {
    variable points
    set known [known]
    if {![llength $wanted]} {
        set wanted $known
    }
    set keys {}
    set names {}
    foreach point $wanted {
        if {$point ni $known} {
            error "unknown point '$point', not one of: [join $known {, }]"
        }
        foreach {name point_keys point_measures} $points {
            if {$name eq $point} {
                lappend keys {*}$point_keys
                lappend names {*}$point_measures
            }
        }
    }
    return [list $wanted $keys $names]
}

proc pipit::reset_check::past {value} {
    variable margin_share
    variable margin_least
    return [expr {$value + max($margin_share * abs($value), $margin_least)}]
}

proc pipit::reset_check::short {value} {
    variable short_share
    variable short_least
    return [expr {$value - max($short_share * abs($value), $short_least)}]
}

# BENCH FIGURES
# The figures the deck takes, in seconds, from the bench's printed text;
# those of the listed keys, or all.
proc pipit::reset_check::limits {text {keys ""}} {
    variable figures
    variable reach
    if {![llength $keys]} {
        set keys [dict keys $figures]
    }
    set printed [::pipit::spice::read_figures $text]
    set limits [dict create]
    foreach key $keys {
        set value [::pipit::spice::need $printed [dict get $figures $key]]
        dict set limits $key [expr {$value * 1e-12}]
    }
    dict for {key most} $reach {
        if {![dict exists $limits $key]} continue
        set value [dict get $limits $key]
        if {abs([past $value]) > $most || abs([short $value]) > $most} {
            error [format "%s of %.4g ps does not fit the check deck (at most %.4g ps)" $key [expr {$value * 1e12}] [expr {$most * 1e12}]]
        }
    }
    if {[dict exists $limits pulse] && [dict get $limits pulse] <= 0} {
        error "a minimum pulse must be positive, not [dict get $limits pulse]"
    }
    return $limits
}

proc pipit::reset_check::params {limits vdd} {
    set line [format ".param vdd=%g" $vdd]
    foreach key {pulse recovery removal hold switching} {
        if {![dict exists $limits $key]} continue
        set value [dict get $limits $key]
        append line [format " %s_pass=%.6g %s_fail=%.6g" $key [past $value] $key [short $value]]
    }
    return $line
}

# VERDICT
# Judges the points whose figures are in the limits.
proc pipit::reset_check::judge {limits values vdd} {
    variable share
    variable agree_share
    variable agree_least
    set low [expr {$share * $vdd}]
    set high [expr {(1 - $share) * $vdd}]
    set half [expr {$vdd / 2.0}]
    set pass [dict map {key value} $limits {format %.4g [expr {[past $value] * 1e12}]}]
    set fail [dict map {key value} $limits {format %.4g [expr {[short $value] * 1e12}]}]
    set problems {}
    foreach key [dict keys $limits] {
        switch -- $key {
            delay - transition {
                set bench [dict get $limits $key]
                set deck [dict get $values $key]
                if {abs($deck - $bench) > max($agree_share * abs($bench), $agree_least)} {
                    lappend problems [format "%s: the deck reads %.4g ps, the bench %.4g ps" $key [expr {$deck * 1e12}] [expr {$bench * 1e12}]]
                }
            }
            pulse {
                if {[dict get $values q_b1_end] >= $low || [dict get $values q_b1_peak] >= $low} {
                    lappend problems "pulse: a RESET_B pulse of [dict get $pass pulse] ps did not clear Q"
                }
                if {[dict get $values q_b2_end] < $low} {
                    lappend problems "pulse: a RESET_B pulse of [dict get $fail pulse] ps still cleared Q"
                }
            }
            recovery {
                if {[dict get $values q_c1_late] < $half || [dict get $values q_c1_end] < $high} {
                    lappend problems "recovery: RESET_B rising [dict get $pass recovery] ps before the edge did not capture in time"
                }
                if {[dict get $values q_c2_late] >= $half} {
                    lappend problems "recovery: RESET_B rising [dict get $fail recovery] ps before the edge still captured in time"
                }
            }
            removal {
                if {[dict get $values q_d1_peak] >= $low} {
                    lappend problems "removal: RESET_B rising [dict get $pass removal] ps after the edge let Q move"
                }
                if {[dict get $values q_d2_peak] < $low} {
                    lappend problems "removal: RESET_B rising [dict get $fail removal] ps after the edge still held Q"
                }
            }
            hold {
                if {[dict get $values q_e1_low] <= $high} {
                    lappend problems "hold: D falling [dict get $pass hold] ps after the edge moved Q"
                }
                if {[dict get $values q_e2_low] > $high} {
                    lappend problems "hold: D falling [dict get $fail hold] ps after the edge left Q in place"
                }
            }
            switching {
                if {[dict get $values q_f1_late] < $half || [dict get $values q_f1_low] <= $high} {
                    lappend problems "switching hold: D falling [dict get $pass switching] ps after the edge lost or slowed the capture"
                }
                if {[dict get $values q_f2_late] >= $half && [dict get $values q_f2_low] > $high} {
                    lappend problems "switching hold: D falling [dict get $fail switching] ps after the edge still captured in time"
                }
            }
            default {
                error "no judgement for '$key'"
            }
        }
    }
    return $problems
}

# RUN
# Every point of the deck, or those listed (reset_to_q pulse recovery
# removal hold switching), each with its own block of the deck.
proc pipit::reset_check::run {folder header cells vdd text {wanted ""}} {
    variable deck
    lassign [chosen $wanted] wanted keys measures
    set limits [limits $text $keys]
    file mkdir $folder
    ::pipit::spice::spill [file join $folder header.spice] $header
    ::pipit::spice::spill [file join $folder cells.spice] $cells
    ::pipit::spice::spill [file join $folder params.spice] [params $limits $vdd]
    set output [::pipit::spice::run $folder [::pipit::spice::blocks [::pipit::spice::slurp $deck] $wanted [known]]]
    set values [::pipit::spice::parse $output $measures]
    return [list $limits $values [judge $limits $values $vdd]]
}
