source [file join [file dirname [info script]] clock_energy.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char pending.tcl]

# NETLISTS
set kit_dfxtp [file join build extracted sky130_fd_sc_hd__dfxtp_1.spice]
set kit_dfrtp [file join build extracted sky130_fd_sc_hd__dfrtp_1.spice]
set extracted_dedff [file join build extracted pipit_dedff_1.spice]
set our_cells [list $extracted_dedff [file join build extracted pipit_dedffrb_1.spice] \
    [file join build extracted pipit_mbdff2_1.spice] [file join build extracted pipit_mbdff4_1.spice]]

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

proc corner_header {name} {
    set corner [pipit::spice::corner $name]
    return [list $corner [pipit::spice::header [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]]
}

# OUTPUT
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

# Listed misses go to stderr beside the figures; any other failure fails the part.
proc verdict {part figures judged failures prefix} {
    lassign [pipit::pending::judge $judged $failures [pipit::pending::keys signoff/pending]] listed unlisted
    foreach line $listed {
        puts stderr $line
    }
    finish $part [pipit::energy::figure_lines $figures] [lmap failure $unlisted {string cat "$prefix: " $failure}]
}
