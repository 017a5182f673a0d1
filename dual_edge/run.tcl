set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] energy parts.tcl]

set usage "usage: tclsh dual_edge/run.tcl hold CELL CORNER FOLDER | reset|reset_to_q CORNER FOLDER
       tclsh dual_edge/run.tcl reset_check FIGURES... FOLDER | reset_check_at POINT FIGURES... FOLDER"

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

# Each command sources its own bench, so a part depends on that bench alone.
set command [lindex $argv 0]
if {[catch {
    switch -- $command {
        hold {
            source [file join $here hold.tcl]
            lassign $argv - subckt corner_name folder
            if {$subckt ni {pipit_dedff_1 pipit_dedffrb_1} || $folder eq ""} {
                error $usage
            }
            set process [dict get [pipit::spice::corner $corner_name] process]
            searched hold_[string map {pipit_ "" _1 ""} $subckt]_$process hold $subckt $corner_name $folder
        }
        reset {
            source [file join $here reset.tcl]
            lassign $argv - corner_name folder
            if {$folder eq ""} {
                error $usage
            }
            searched reset_[dict get [pipit::spice::corner $corner_name] process] reset pipit_dedffrb_1 $corner_name $folder
        }
        reset_to_q {
            # the pulse batch alone, at the check deck's 0.01 ns RESET_B edge
            source [file join $here reset.tcl]
            lassign $argv - corner_name folder
            if {$folder eq ""} {
                error $usage
            }
            searched reset_[dict get [pipit::spice::corner $corner_name] process] reset pipit_dedffrb_1 $corner_name $folder {} {0.01e-9}
        }
        reset_check - reset_check_at {
            source [file join $here reset_check.tcl]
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
        default {
            error $usage
        }
    }
} message]} {
    puts stderr $message
    exit 1
}
