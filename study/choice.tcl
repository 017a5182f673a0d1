source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval pipit::choice {
    variable first_line "# Written by `make study` from the figures of its parts; not edited."
}

# The bit a committed schematic was written from, by its title line.
proc pipit::choice::schematic_bit {path} {
    if {![file isfile $path]} {
        error "no schematic at $path"
    }
    set title [lindex [split [::pipit::spice::slurp $path] \n] 0]
    if {![regexp {, bit ([a-z_]+); written by `make schematics`} $title -> bit]} {
        error "$path has no title line naming its bit"
    }
    return $bit
}

# REPORT
proc pipit::choice::report {chosen figures} {
    variable first_line
    if {![regexp {^[a-z_]+$} $chosen]} {
        error "a bit is named in lower case and underscores, not '$chosen'"
    }
    set lines [list $first_line "chosen = $chosen"]
    dict for {name value} $figures {
        lappend lines [::pipit::spice::figure $name $value]
    }
    return [join $lines \n]
}

# The chosen bit and the figures, or an error on anything the study would
# not have written.
proc pipit::choice::read_report {path} {
    variable first_line
    if {![file isfile $path]} {
        error "no study report at $path; run make study"
    }
    set lines [split [string trimright [::pipit::spice::slurp $path] \n] \n]
    if {[lindex $lines 0] ne $first_line} {
        error "$path does not begin with the line that make study writes"
    }
    set chosen {}
    set rest {}
    foreach line [lrange $lines 1 end] {
        if {[string match "chosen *" $line]} {
            if {![regexp {^chosen = ([a-z_]+)$} $line -> bit]} {
                error "$path: garbled line: $line"
            }
            lappend chosen $bit
        } else {
            lappend rest $line
        }
    }
    if {[llength $chosen] != 1} {
        error "$path names [llength $chosen] chosen bits, not one"
    }
    if {[catch {::pipit::spice::read_figures [join $rest \n]} figures]} {
        error "$path: $figures"
    }
    set bit [lindex $chosen 0]
    if {![dict exists $figures mbdff4_chosen_$bit] || [dict get $figures mbdff4_chosen_$bit] != 1} {
        error "$path chooses $bit but its figures lack mbdff4_chosen_$bit = 1"
    }
    return [list $bit $figures]
}

# CHECK
proc pipit::choice::check {report schematics} {
    set chosen [lindex [read_report $report] 0]
    set problems {}
    foreach path $schematics {
        set drawn [schematic_bit $path]
        if {$drawn ne $chosen} {
            lappend problems "$path is made from bit $drawn, but $report names $chosen; run make schematics"
        }
    }
    return [list $chosen $problems]
}
