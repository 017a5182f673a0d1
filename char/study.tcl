set here [file dirname [file normalize [info script]]]
source [file join $here reference.tcl]
source [file join $here anchor.tcl]
source [file join $here crosscheck.tcl]

set usage "usage: tclsh char/study.tcl reference|anchor|crosscheck FOLDER | clock CORNER FOLDER | bench"
set kit_dfxtp [file join build extracted sky130_fd_sc_hd__dfxtp_1.spice]
set our_cells [list [file join build extracted pipit_dedff_1.spice]]

proc netlists {paths} {
    set found {}
    foreach path $paths {
        if {![file isfile $path]} {
            error "missing netlist $path"
        }
        lappend found [file normalize $path]
    }
    return $found
}

proc finish {part lines failures} {
    foreach line $lines {
        puts $line
    }
    puts [::pipit::spice::figure ${part}_ngspice_processes $::pipit::spice::processes %d]
    if {[llength $failures]} {
        foreach failure $failures {
            puts stderr $failure
        }
        exit 1
    }
}

set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        reference {
            lassign $argv - folder
            finish reference [pipit::reference::run $folder] {}
        }
        anchor {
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
            lassign $argv - folder
            set header [pipit::spice::header tt 1.8 25]
            lassign [pipit::crosscheck::run $folder $header [netlists [list $kit_dfxtp {*}$our_cells]]] lines failures
            finish crosscheck $lines [lmap failure $failures {string cat "energy cross-check failed: " $failure}]
        }
        clock {
            lassign $argv - corner_name folder
            set corner [pipit::spice::corner $corner_name]
            set header [pipit::spice::header [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
            set lines [pipit::energy::figure_lines [pipit::energy::study $folder $header \
                [netlists [list $kit_dfxtp {*}$our_cells]] [dict get $corner vdd]]]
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
            set header ".include $::env(SIGNOFF_HEADER)"
            set paths [netlists [list $kit_dfxtp $::env(SIGNOFF_NETLIST)]]
            set lines [pipit::energy::figure_lines [pipit::energy::study [file join $::env(SIGNOFF_DIR) clock_energy] \
                $header $paths $::env(SIGNOFF_VDD) {} {dfxtp1_200mhz dedff}]]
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
