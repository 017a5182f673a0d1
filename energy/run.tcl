set here [file dirname [file normalize [info script]]]
source [file join $here parts.tcl]

set usage "usage: tclsh energy/run.tcl reference|anchor FOLDER | crosscheck FOLDER \[TAG...\] | clock CORNER FOLDER | bench"

# Each command sources its own check, so a part depends on that check alone.
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        reference {
            source [file join $here reference.tcl]
            lassign $argv - folder
            finish reference [pipit::reference::run $folder] {}
        }
        anchor {
            source [file join $here anchor.tcl]
            lassign $argv - folder
            set figures [pipit::energy::anchor $folder [file join tests cases anchor_cells.spice]]
            set lines [pipit::energy::figure_lines $figures]
            set failures {}
            foreach failure [pipit::energy::anchor_failures $figures] {
                if {[string match anchor_pin* $failure]} {
                    lappend failures "pin anchor failed: $failure"
                } else {
                    lappend failures "supply anchor failed: $failure"
                }
            }
            finish anchor $lines $failures
        }
        crosscheck {
            source [file join $here crosscheck.tcl]
            set folder [lindex $argv 1]
            if {$folder eq ""} {
                error $usage
            }
            set tags [pipit::crosscheck::tags [lrange $argv 2 end]]
            set paths {}
            foreach {tag cell frequency} $::pipit::energy::runs {
                if {$tag in $tags} {
                    lappend paths [file join build extracted $cell.spice]
                }
            }
            set header [pipit::spice::header tt 1.8 25]
            lassign [pipit::crosscheck::run $folder $header [netlists $paths] $tags] lines failures
            finish crosscheck $lines [lmap failure $failures {string cat "energy cross-check failed: " $failure}]
        }
        clock {
            lassign $argv - corner_name folder
            set corner [pipit::spice::corner $corner_name]
            set paths [netlists [list $kit_dfxtp $kit_dfrtp {*}$our_cells]]
            set header [pipit::spice::header [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
            set lines [pipit::energy::figure_lines [pipit::energy::study $folder $header $paths [dict get $corner vdd]]]
            if {[dict get $corner process] eq "tt"} {
                dict for {name value} $::pipit::energy::planning {
                    lappend lines [::pipit::spice::figure ${name}_planning $value]
                }
            } else {
                set lines [lmap line $lines {string cat [dict get $corner process] _ $line}]
            }
            finish clock_[dict get $corner process] $lines {}
        }
        bench {
            foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
                if {![info exists ::env($name)]} {
                    error "$name is not set; the bench runs under signoff"
                }
            }
            # Every cell, dfxtp_1 too, comes from signoff's own extraction.
            set header ".include $::env(SIGNOFF_HEADER)"
            set paths [netlists [list $::env(SIGNOFF_NETLIST)]]
            set lines [pipit::energy::figure_lines [pipit::energy::study [file join $::env(SIGNOFF_DIR) clock_energy] \
                $header $paths $::env(SIGNOFF_VDD) {} {dfxtp1 dfxtp1_200mhz dfrtp1_200mhz dedff dedffrb mbdff2 mbdff4}]]
            finish bench $lines {}
        }
        default {
            error $usage
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
