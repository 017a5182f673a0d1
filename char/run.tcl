set here [file dirname [file normalize [info script]]]
source [file join $here parts.tcl]
source [file join $here reference.tcl]
source [file join $here anchor.tcl]
source [file join $here crosscheck.tcl]
source [file join $here reset.tcl]
source [file join $here reset_check.tcl]
source [file join $here choice.tcl]

set usage "usage: tclsh char/run.tcl reference|anchor FOLDER | crosscheck FOLDER \[TAG...\] | clock CORNER FOLDER | bench
       tclsh char/run.tcl hold CELL CORNER FOLDER | reset|reset_to_q CORNER FOLDER
       tclsh char/run.tcl reset_check FIGURES... FOLDER | reset_check_at POINT FIGURES... FOLDER
       tclsh char/run.tcl choice REPORT SCHEMATIC..."

# HOLD AND RESET
# A search without a boundary is a miss under study:hold:CELL/CORNER or
# study:reset:CELL/CORNER, judged against signoff/pending.
proc searched {part kind subckt corner_name folder {edges {rise fall}} {slews ""}} {
    set started [clock milliseconds]
    lassign [corner_header $corner_name] corner header
    set netlist [lindex [netlists [list [file join build extracted $subckt.spice]]] 0]
    set vdd [dict get $corner vdd]
    if {$kind eq "hold"} {
        lassign [pipit::hold::run $folder $header $netlist $subckt $vdd $part $edges $slews] figures misses transients
    } else {
        lassign [pipit::reset::run $folder $header $netlist $subckt $vdd $part $edges $slews] figures misses transients
    }
    set key study:$kind:$subckt/$corner_name
    set failures [dict create]
    if {[llength $misses]} {
        dict set failures $key "[llength $misses] searches without a boundary: [join $misses {; }]"
    }
    dict set figures ${part}_transients $transients
    dict set figures ${part}_wall_s [expr {([clock milliseconds] - $started) / 1000.0}]
    verdict $part $figures [list $key] $failures "$kind search failed"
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
            set header [pipit::spice::header [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
            set lines [pipit::energy::figure_lines [pipit::energy::study $folder $header \
                [netlists [list $kit_dfxtp $kit_dfrtp {*}$our_cells]] [dict get $corner vdd]]]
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
        hold {
            lassign $argv - subckt corner_name folder
            if {$subckt ni {pipit_dedff_1 pipit_dedffrb_1} || $folder eq ""} {
                error $usage
            }
            set process [dict get [pipit::spice::corner $corner_name] process]
            searched hold_[string map {pipit_ "" _1 ""} $subckt]_$process hold $subckt $corner_name $folder
        }
        reset {
            lassign $argv - corner_name folder
            if {$folder eq ""} {
                error $usage
            }
            searched reset_[dict get [pipit::spice::corner $corner_name] process] reset pipit_dedffrb_1 $corner_name $folder
        }
        reset_to_q {
            # the pulse batch alone, at the check deck's 0.01 ns RESET_B edge
            lassign $argv - corner_name folder
            if {$folder eq ""} {
                error $usage
            }
            searched reset_[dict get [pipit::spice::corner $corner_name] process] reset pipit_dedffrb_1 $corner_name $folder {} {0.01e-9}
        }
        reset_check - reset_check_at {
            set folder [lindex $argv end]
            set paths [lrange $argv 1 end-1]
            set points {}
            if {$command eq "reset_check_at"} {
                set points [lindex [pipit::reset_check::chosen [lindex $paths 0]] 0]
                set paths [lrange $paths 1 end]
            }
            if {![llength $paths]} {
                error $usage
            }
            set text ""
            foreach path $paths {
                append text [string trim [pipit::spice::slurp $path]] \n
            }
            set cells ""
            foreach path [netlists [list $extracted_dedff [file join build extracted pipit_dedffrb_1.spice]]] {
                append cells [pipit::spice::slurp $path] \n
            }
            lassign [corner_header tt_025C_1v80] corner header
            lassign [pipit::reset_check::run $folder $header $cells [dict get $corner vdd] [string trim $text] $points] limits values problems
            set lines {}
            foreach key {delay transition} {
                if {![dict exists $limits $key]} continue
                lappend lines [pipit::spice::figure reset_check_${key}_ps [expr {[dict get $values $key] * 1e12}]]
            }
            foreach key {pulse recovery removal hold switching} {
                if {![dict exists $limits $key]} continue
                lappend lines [pipit::spice::figure reset_check_${key}_pass_ps [expr {[pipit::reset_check::past [dict get $limits $key]] * 1e12}]]
                lappend lines [pipit::spice::figure reset_check_${key}_fail_ps [expr {[pipit::reset_check::short [dict get $limits $key]] * 1e12}]]
            }
            finish reset_check $lines [lmap problem $problems {string cat "reset cross-check failed: " $problem}]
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
        default {
            error $usage
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
