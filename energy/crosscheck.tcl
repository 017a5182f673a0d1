source [file join [file dirname [info script]] clock_energy.tcl]

namespace eval pipit::crosscheck {
    variable tolerance 0.03
    variable deck [file join [file dirname [file normalize [info script]]] crosscheck.sp]
    # the independent deck's figures for each cell
    variable names {
        dfxtp1 {dfxtp1_d0_fJ dfxtp1_d1_fJ dfxtp1_rise dfxtp1_fall
            slew_27_rise slew_27_fall slew_193_rise slew_193_fall}
        dedff {dedff_d0_fJ dedff_d1_fJ dedff_rise_at_rise dedff_fall_at_fall dedff_rise_at_fall dedff_fall_at_rise}
        mbdff4 {mbdff4_d0_fJ mbdff4_d1_fJ
            mbdff4_q0_rise mbdff4_q1_rise mbdff4_q2_rise mbdff4_q3_rise
            mbdff4_q0_fall mbdff4_q1_fall mbdff4_q2_fall mbdff4_q3_fall
            slew_clkb_driver_rise slew_clkb_driver_fall slew_ck_rise slew_ck_fall}
    }
}

proc pipit::crosscheck::tags {wanted} {
    variable names
    if {![llength $wanted]} {
        return [dict keys $names]
    }
    foreach tag $wanted {
        if {![dict exists $names $tag]} {
            error "no cross-check for '$tag': [join [dict keys $names] {, }]"
        }
    }
    return $wanted
}

# PAIRS
# The clock energy code's figures against the independent deck's, at tt
# with 50 ps clock edges. Per-cycle energies: the per-bit figure is doubled
# for the dual-edge cell and taken four times for pipit_mbdff4_1.
proc pipit::crosscheck::pairs {study independent {wanted ""}} {
    set ps 1e12
    set pairs {}
    foreach tag [tags $wanted] {
        switch -- $tag {
            dfxtp1 {
                foreach data {0 1} {
                    lappend pairs dfxtp1_int_d$data \
                        [dict get $study dfxtp1_int_50ps_d${data}_fJ] [dict get $independent dfxtp1_d${data}_fJ]
                }
                lappend pairs dfxtp1_clk_to_q_rise [dict get $study dfxtp1_clk_to_q_rise_50ps_ps] \
                    [expr {[dict get $independent dfxtp1_rise] * $ps}]
                lappend pairs dfxtp1_clk_to_q_fall [dict get $study dfxtp1_clk_to_q_fall_50ps_ps] \
                    [expr {[dict get $independent dfxtp1_fall] * $ps}]
                set slew 0
                foreach name {slew_27_rise slew_27_fall slew_193_rise slew_193_fall} {
                    set slew [expr {max($slew, [dict get $independent $name])}]
                }
                lappend pairs dfxtp1_clock_slew [dict get $study dfxtp1_clock_slew_50ps_ps] [expr {$slew * $ps}]
            }
            dedff {
                foreach data {0 1} {
                    lappend pairs dedff_int_d$data \
                        [expr {2 * [dict get $study dedff_int_50ps_d${data}_fJ]}] [dict get $independent dedff_d${data}_fJ]
                }
                lappend pairs dedff_clk_to_q_rise [dict get $study dedff_clk_to_q_rise_50ps_ps] \
                    [expr {max([dict get $independent dedff_rise_at_rise], [dict get $independent dedff_rise_at_fall]) * $ps}]
                lappend pairs dedff_clk_to_q_fall [dict get $study dedff_clk_to_q_fall_50ps_ps] \
                    [expr {max([dict get $independent dedff_fall_at_fall], [dict get $independent dedff_fall_at_rise]) * $ps}]
            }
            mbdff4 {
                foreach data {0 1} {
                    lappend pairs mbdff4_int_d$data \
                        [expr {4 * [dict get $study mbdff4_int_50ps_d${data}_fJ]}] [dict get $independent mbdff4_d${data}_fJ]
                }
                foreach sense {rise fall} {
                    set slowest 0
                    foreach bit {0 1 2 3} {
                        set slowest [expr {max($slowest, [dict get $independent mbdff4_q${bit}_$sense])}]
                    }
                    lappend pairs mbdff4_clk_to_q_$sense [dict get $study mbdff4_clk_to_q_${sense}_50ps_ps] [expr {$slowest * $ps}]
                }
                foreach net {clkb_driver ck} {
                    foreach sense {rise fall} {
                        lappend pairs mbdff4_clock_slew_${net}_$sense [dict get $study mbdff4_clock_slew_${net}_${sense}_50ps_ps] \
                            [expr {[dict get $independent slew_${net}_$sense] * $ps}]
                    }
                }
            }
        }
    }
    return $pairs
}

# Returns the figure lines and the failures.
proc pipit::crosscheck::compare {pairs} {
    variable tolerance
    set lines {}
    set failures {}
    foreach {name ours theirs} $pairs {
        if {![string is double -strict $ours] || ![string is double -strict $theirs] || $theirs == 0} {
            lappend failures "$name: cannot compare '$ours' with '$theirs'"
            continue
        }
        set difference [expr {($ours - $theirs) / abs($theirs) * 100}]
        lappend lines [::pipit::spice::figure crosscheck_${name}_pct $difference]
        if {abs($difference) > $tolerance * 100} {
            lappend failures [format "%s: %.4g against %.4g from the average-current deck, %+.2f%%" \
                $name $ours $theirs $difference]
        }
    }
    return [list $lines $failures]
}

proc pipit::crosscheck::run {folder header netlists {wanted ""}} {
    variable deck
    variable names
    set wanted [tags $wanted]
    set study [::pipit::energy::study [file join $folder study] $header $netlists 1.8 {50e-12} $wanted]

    set independent_folder [file join $folder independent]
    file mkdir $independent_folder
    ::pipit::spice::spill [file join $independent_folder header.spice] $header
    set cells ""
    foreach path $netlists {
        append cells [::pipit::spice::slurp $path] \n
    }
    ::pipit::spice::spill [file join $independent_folder cells.spice] $cells
    set output [::pipit::spice::run $independent_folder [::pipit::spice::blocks [::pipit::spice::slurp $deck] $wanted [dict keys $names]]]
    set expected {}
    foreach tag $wanted {
        lappend expected {*}[dict get $names $tag]
    }
    set independent [::pipit::spice::parse $output $expected]

    return [compare [pairs $study $independent $wanted]]
}
