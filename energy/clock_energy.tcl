source [file join [file dirname [info script]] energy.tcl]

namespace eval pipit::energy {
    variable edges {50e-12 1e-9 2e-9}
    # tag, cell, clock frequency; the kit's flip-flops at 200 MHz are the dual-edge cells' baselines
    variable runs {
        dfxtp1        sky130_fd_sc_hd__dfxtp_1 100e6
        dfxtp1_200mhz sky130_fd_sc_hd__dfxtp_1 200e6
        dfrtp1_200mhz sky130_fd_sc_hd__dfrtp_1 200e6
        dedff         pipit_dedff_1            100e6
        dedffrb       pipit_dedffrb_1          100e6
        mbdff2        pipit_mbdff2_1           100e6
        mbdff4        pipit_mbdff4_1           100e6
    }
    variable clk_to_q_tags {dfxtp1 dfrtp1_200mhz dedff dedffrb mbdff2 mbdff4}
    # tag, its baseline tag
    variable ratios {dedff dfxtp1_200mhz dedffrb dfrtp1_200mhz mbdff2 dfxtp1 mbdff4 dfxtp1}
    variable clk_to_q_ratios {dedff dfxtp1 dedffrb dfrtp1_200mhz mbdff2 dfxtp1 mbdff4 dfxtp1}
    variable clk_to_q_edge 50ps
    # dfxtp_1's CLK capacitance from signoff's arcs check (charge over swing), found while planning
    variable planning {dfxtp1_clk_fF 2.04}
}

# DUTS
proc pipit::energy::study_duts {vdd netlists {edges_wanted ""} {tags_wanted ""} {with_clk_to_q 1}} {
    variable runs
    variable edges
    variable clk_to_q_tags
    if {$edges_wanted eq ""} {
        set edges_wanted $edges
    }
    set text ""
    foreach path $netlists {
        append text [::pipit::spice::slurp $path] \n
    }
    set duts {}
    foreach {tag cell frequency} $runs {
        if {$tags_wanted ne "" && $tag ni $tags_wanted} continue
        set spec [cell $cell]
        set ports [ports $text $cell]
        foreach edge $edges_wanted {
            set label [edge_label $edge]
            set clock [clock [expr {1.0 / $frequency}] $edge $edge]
            set run [dict create tag $tag edge $label cell $cell]
            foreach data {0 1} {
                lappend duts [dict merge [energy_dut ${tag}_e${label}_d$data $cell $ports $vdd $clock $data $spec] $run]
            }
            if {$with_clk_to_q && $tag in $clk_to_q_tags} {
                lappend duts [dict merge [clk_to_q_dut ${tag}_q$label $cell $ports $vdd $clock $spec] $run]
            }
        }
    }
    return $duts
}

# FIGURES
# Figures by name, in fJ, fF and ps.
proc pipit::energy::study_figures {duts values vdd} {
    variable ratios
    variable clk_to_q_ratios
    variable clk_to_q_edge
    set figures_out [dict create]
    set clk_to_q_run {}
    set energy [dict create]
    foreach dut $duts {
        switch -- [dict get $dut kind] {
            energy {
                set tag [dict get $dut tag]
                set label [dict get $dut edge]
                set data [dict get $dut data]
                set leak [leak_current $dut $values $vdd]
                set figures [energy_figures $dut $values $vdd $leak]
                if {![dict get $figures steady]} {
                    error [format "%s: an output moved %.3f V in the energy window" [dict get $dut name] [dict get $figures output_move]]
                }
                dict set energy $tag $label $data $figures
            }
            clk_to_q {
                set figures [clk_to_q_figures $dut $values $vdd]
                set tag [dict get $dut tag]
                set label [dict get $dut edge]
                if {$label eq $clk_to_q_edge} {
                    lappend clk_to_q_run $tag
                }
                dict set figures_out ${tag}_clk_to_q_${label}_ps [expr {[dict get $figures worst] * 1e12}]
                dict set figures_out ${tag}_clk_to_q_rise_${label}_ps [expr {[dict get $figures rise] * 1e12}]
                dict set figures_out ${tag}_clk_to_q_fall_${label}_ps [expr {[dict get $figures fall] * 1e12}]
            }
        }
    }

    dict for {tag by_edge} $energy {
        set capacitances {}
        dict for {label by_data} $by_edge {
            set totals {}
            set slew 0
            foreach data {0 1} {
                set figures [dict get $by_data $data]
                lappend totals $data [dict get $figures bit_total]
                dict set figures_out ${tag}_e_${label}_d${data}_fJ [expr {[dict get $figures bit_total] * 1e15}]
                dict set figures_out ${tag}_int_${label}_d${data}_fJ [expr {[dict get $figures bit_internal] * 1e15}]
                dict set figures_out ${tag}_pin_${label}_d${data}_fJ [expr {[dict get $figures bit_pin] * 1e15}]
                set slew [expr {max($slew, [dict get $figures clock_slew])}]
                if {$label eq "50ps"} {
                    lappend capacitances $data [dict get $figures pin_capacitance]
                }
            }
            dict set figures_out ${tag}_e_${label}_fJ [expr {[lindex [worse $totals] 1] * 1e15}]
            dict set figures_out ${tag}_clock_slew_${label}_ps [expr {$slew * 1e12}]
        }
        if {[llength $capacitances]} {
            dict set figures_out ${tag}_clk_fF [expr {[lindex [worse $capacitances] 1] * 1e15}]
        }
    }

    foreach {tag base} $ratios {
        if {![dict exists $energy $tag] || ![dict exists $energy $base]} continue
        dict for {label by_data} [dict get $energy $tag] {
            set pairs {}
            foreach data {0 1} {
                set ours [dict get $by_data $data bit_total]
                set theirs [dict get $energy $base $label $data bit_total]
                set ratio [expr {$ours / $theirs}]
                lappend pairs $data $ratio
                dict set figures_out ${tag}_ratio_${label}_d$data $ratio
            }
            dict set figures_out ${tag}_ratio_$label [lindex [worse $pairs] 1]
        }
    }

    # CLK to Q ratios, each with the internal clock slews of its cell
    foreach {tag base} $clk_to_q_ratios {
        if {$tag ni $clk_to_q_run} continue
        dict set figures_out ${tag}_clk_to_q_ratio [clk_to_q_ratio $figures_out $tag $base $clk_to_q_edge]
        dict for {label by_data} [dict get $energy $tag] {
            set figures_out [dict merge $figures_out [net_slews $tag $label $by_data]]
        }
    }
    return $figures_out
}

# Each internal clock net's rise and fall slew in ps, the worse of both data values.
proc pipit::energy::net_slews {tag label by_data} {
    set figures [dict create]
    foreach net [dict keys [dict get $by_data 0 clock_slews]] {
        foreach sense {rise fall} {
            set slew [expr {max([dict get $by_data 0 clock_slews $net $sense], [dict get $by_data 1 clock_slews $net $sense])}]
            dict set figures ${tag}_clock_slew_${net}_${sense}_${label}_ps [expr {$slew * 1e12}]
        }
    }
    return $figures
}

# The slower CLK to Q of a cell over that of its baseline, from the printed
# rise and fall figures in ps.
proc pipit::energy::clk_to_q_ratio {figures tag base label} {
    set worst {}
    foreach side [list $tag $base] {
        set slower 0
        foreach sense {rise fall} {
            set name ${side}_clk_to_q_${sense}_${label}_ps
            if {![dict exists $figures $name]} {
                error "no $name for the CLK to Q ratio of $tag"
            }
            set value [dict get $figures $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "$name is not a positive number: '$value'"
            }
            set slower [expr {max($slower, $value)}]
        }
        lappend worst $slower
    }
    return [expr {double([lindex $worst 0]) / [lindex $worst 1]}]
}

proc pipit::energy::figure_lines {figures} {
    set lines {}
    dict for {name value} $figures {
        lappend lines [::pipit::spice::figure $name $value]
    }
    return $lines
}

# RUN
# One ngspice process for each clock edge rate, so that no transient takes
# the time steps of another edge rate.
proc pipit::energy::study {folder header netlists vdd {edges_wanted ""} {tags_wanted ""} {with_clk_to_q 1}} {
    variable edges
    if {$edges_wanted eq ""} {
        set edges_wanted $edges
    }
    set all_duts {}
    set values [dict create]
    foreach edge $edges_wanted {
        set duts [study_duts $vdd $netlists [list $edge] $tags_wanted $with_clk_to_q]
        set deck [deck "clock energy, [edge_label $edge] clock edges" $header $netlists $duts $vdd]
        set output [::pipit::spice::run [file join $folder [edge_label $edge]] $deck]
        set values [dict merge $values [::pipit::spice::parse $output [names $duts]]]
        lappend all_duts {*}$duts
    }
    return [study_figures $all_duts $values $vdd]
}
