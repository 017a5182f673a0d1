set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] energy parts.tcl]
source [file join $here choice.tcl]
source [file join $here composite.tcl]
source [file join $here capture.tcl]
source [file join $here topology.tcl]

set usage "usage: tclsh study/study.tcl rule|rule_both|control FOLDER | candidates CORNER FOLDER
       tclsh study/study.tcl capture CANDIDATE CORNER FOLDER | capture_check CANDIDATE CORNER FIGURES FOLDER
       tclsh study/study.tcl choose REPORT FIGURES... | choice REPORT SCHEMATIC...
       tclsh study/study.tcl schematic CANDIDATE CELL BITS FINGERS TAPS
       tclsh study/study.tcl rule-fit FOLDER"

# CHOICE
# The gate is judged against signoff/pending, and only a choice that stands
# is written to the report.
proc choose {report paths} {
    set text ""
    foreach path $paths {
        append text [pipit::spice::slurp $path] \n
    }
    set figures [pipit::spice::read_figures $text]
    set names [dict keys $::pipit::topology::candidates]
    lassign [pipit::topology::choose $figures $names] chosen out
    set failures [dict create]
    if {![dict get $out mbdff4_gate_met]} {
        dict set failures study:topology:gate "no candidate meets the gate; $chosen is kept as the best"
    }
    lassign [pipit::pending::judge study:topology:gate $failures [pipit::pending::keys signoff/pending]] listed unlisted
    foreach line [pipit::energy::figure_lines $out] {
        puts $line
    }
    foreach line $listed {
        puts stderr $line
    }
    if {[llength $unlisted]} {
        error "topology gate failed: [join $unlisted {; }]"
    }

    set kept [dict create \
        gate_energy_ratio_limit $::pipit::topology::gate_ratio \
        gate_clk_to_q_ratio_limit $::pipit::topology::clk_to_q_limit]
    set labels [lmap edge $::pipit::energy::edges {pipit::energy::edge_label $edge}]
    foreach name $names {
        foreach figure [concat [lmap label $labels {string cat ratio_ $label}] clk_to_q_ratio tt_capture ss_capture] {
            dict set kept ${name}_$figure [pipit::spice::need $figures ${name}_$figure]
        }
    }
    pipit::spice::spill $report.part [pipit::choice::report $chosen [dict merge $kept $out]]
    file rename -force $report.part $report
}

set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        rule {
            lassign $argv - folder
            lassign [corner_header tt_025C_1v80] corner header
            lassign [netlists [list $kit_dfxtp $extracted_dedff]] dfxtp dedff
            set figures [pipit::topology::rule $folder $header [dict get $corner vdd] $dfxtp $dedff]
            verdict study_rule $figures {study:topology:rule_fit study:topology:rule_check} \
                [pipit::topology::rule_failures $figures] "wiring rule failed"
        }
        rule_both {
            lassign $argv - folder
            lassign [corner_header tt_025C_1v80] corner header
            lassign [netlists [list $kit_dfxtp $extracted_dedff]] dfxtp dedff
            set figures [pipit::topology::rule_both $folder $header [dict get $corner vdd] $dfxtp $dedff]
            finish study_rule_both [pipit::energy::figure_lines $figures] {}
        }
        control {
            lassign $argv - folder
            lassign [corner_header tt_025C_1v80] corner header
            set figures [pipit::topology::control $folder $header [dict get $corner vdd] [lindex [netlists [list $kit_dfxtp]] 0]]
            verdict study_control $figures {study:topology:control_ideal study:topology:control_driver study:topology:phase_anchor} \
                [pipit::topology::control_failures $figures [dict get $corner vdd]] "control failed"
        }
        candidates {
            lassign $argv - corner_name folder
            lassign [corner_header $corner_name] corner header
            set figures [pipit::topology::candidates $folder $header [dict get $corner vdd] [lindex [netlists [list $kit_dfxtp]] 0]]
            set lines [pipit::energy::figure_lines $figures]
            set process [dict get $corner process]
            if {$process ne "tt"} {
                set lines [lmap line $lines {string cat $process _ $line}]
            }
            finish study_candidates_$process $lines {}
        }
        capture {
            lassign $argv - candidate corner_name folder
            lassign [corner_header $corner_name] corner header
            set composite [pipit::topology::composite $candidate]
            file mkdir $folder
            set path [file join [file normalize $folder] composite.spice]
            pipit::spice::spill $path [dict get $composite text]
            set tag ${candidate}_[dict get $corner process]
            set figures [pipit::capture::grid [file join $folder run] $header [list $path] \
                [dict get $composite subckt] [pipit::composite::ports 4] [dict get $corner vdd] $tag]
            finish study_capture_$tag [pipit::energy::figure_lines $figures] {}
        }
        capture_check {
            lassign $argv - candidate corner_name figures_path folder
            lassign [corner_header $corner_name] corner header
            set tag ${candidate}_[dict get $corner process]
            set figures [pipit::spice::read_figures [pipit::spice::slurp $figures_path]]
            set setup [expr {[pipit::spice::need $figures ${tag}_c500ps_d500ps_setup_ps] * 1e-12}]
            set estimate [dict get [pipit::topology::composite $candidate] estimate]
            set problems [pipit::capture::crosscheck $folder $header [pipit::wiring::subckt $estimate capture_dut] \
                [dict get $corner vdd] $setup]
            finish study_capture_check [list [pipit::spice::figure ${tag}_capture_check_setup_ps [expr {$setup * 1e12}]]] \
                [lmap problem $problems {string cat "capture cross-check failed: " $problem}]
        }
        choose {
            if {[llength $argv] < 3} {
                error $usage
            }
            choose [lindex $argv 1] [lrange $argv 2 end]
        }
        choice {
            set schematics [lrange $argv 2 end]
            if {![llength $schematics]} {
                error $usage
            }
            lassign [pipit::choice::check [lindex $argv 1] $schematics] chosen problems
            if {[llength $problems]} {
                error [join $problems \n]
            }
            puts "[join $schematics {, }]: bit $chosen, as [lindex $argv 1] names"
        }
        schematic {
            lassign $argv - candidate cell bits fingers taps
            lassign [pipit::topology::candidate $candidate] entry bit driver
            set composite [pipit::composite::build $cell $bit $driver $bits]
            set composite [pipit::composite::fingers $composite XMck_p $fingers]
            set wells [expr {$taps eq "1" ? "wells tied to the rails" : "body pins VNB and VPB"}]
            puts [pipit::composite::schematic $composite \
                "$cell: $bits D flip-flops on one clock with $wells and $fingers p fingers on ck, bit $candidate; written by `make schematics` from [dict get $entry netlist]" $taps]
        }
        rule-fit {
            lassign $argv - folder
            set header [pipit::spice::header tt 1.8 25]
            set dfxtp [lindex [netlists [list $kit_dfxtp]] 0]
            set fit [pipit::topology::rule_fit $folder $header 1.8 [list \
                dfxtp1 sky130_fd_sc_hd__dfxtp_1 $dfxtp [pipit::topology::kit_netlist]]]
            puts stderr [::pipit::spice::figure rule_fit_predicted_error_pct [expr {100 * [dict get $fit predicted]}]]
            puts [pipit::topology::rule_file [dict get $fit rule]]
        }
        default {
            error $usage
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
