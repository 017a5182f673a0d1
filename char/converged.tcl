source [file join [file dirname [info script]] liberty.tcl]
source [file join [file dirname [info script]] libread.tcl]

# Constraint figures of a run with a finer largest step against the
# Liberty entries at the same points. An entry holds where it lies within
# 5% of itself or 2 ps of the finer run's figure, whichever is wider.
namespace eval pipit::converged {
    variable share 0.05
    variable floor 2e-12
    variable kinds {setup hold}
    variable senses {rise fall}
    variable extras {transients wall_s}
}

proc pipit::converged::bound {entry} {
    variable share
    variable floor
    return [expr {max($share * abs($entry), $floor)}]
}

# {verdict difference bound}: difference is the run's figure less the
# entry, both in seconds.
proc pipit::converged::judge {entry figure} {
    foreach number [list $entry $figure] {
        if {![string is double -strict $number]} {
            error "'$number' is not a number"
        }
    }
    set difference [expr {$figure - $entry}]
    set bound [bound $entry]
    return [list [expr {abs($difference) <= $bound ? "pass" : "FAIL"}] $difference $bound]
}

# One slew of a table index, in seconds; the entry must sit on the index.
proc pipit::converged::index_of {index slew where} {
    set position 0
    foreach value $index {
        if {abs($value * 1e-9 - $slew) < 1e-15} {
            return $position
        }
        incr position
    }
    error [format "%s: no index point at %.4g ns in {%s}" $where [expr {$slew * 1e9}] [join $index ", "]]
}

# The Liberty entry of one bit's setup or hold at one table point.
proc pipit::converged::entry {cell_group cell kind sense bit clock_slew data_slew} {
    set pin_name [lindex [::pipit::cells::data $cell] $bit]
    if {$pin_name eq ""} {
        error "$cell has no bit $bit"
    }
    set pin [::pipit::libread::pin $cell_group $pin_name]
    set arc [::pipit::libread::timing $pin CLK ${kind}_rising]
    set table [::pipit::libread::table [::pipit::libread::child $arc ${sense}_constraint]]
    set where "$cell $pin_name ${kind}_rising ${sense}_constraint"
    set row [index_of [dict get $table index_1] $clock_slew "$where, CLK"]
    set column [index_of [dict get $table index_2] $data_slew "$where, $pin_name"]
    return [expr {[lindex [dict get $table rows] $row $column] * 1e-9}]
}

# Every constraint of a run's figures against the cell's Liberty. A figure
# that is neither a constraint, a reference, a slew nor a count is an
# error, and so is a run without a constraint. Returns rows of name,
# entry, figure, difference, bound and verdict.
proc pipit::converged::compare {library cell figures} {
    variable kinds
    variable senses
    variable extras
    set cell_group [::pipit::libread::child $library cell $cell]
    set clock_slews [::pipit::liberty::list_figure $figures clock_slews]
    set data_slews [::pipit::liberty::list_figure $figures data_slews]
    set known [dict create]
    foreach name $extras {
        dict set known $name 1
    }
    foreach list {clock_slews data_slews} {
        for {set i 0} {[dict exists $figures ${list}_$i]} {incr i} {
            dict set known ${list}_$i 1
        }
    }

    set rows {}
    foreach kind $kinds {
        foreach sense $senses {
            foreach clock_slew $clock_slews {
                foreach data_slew $data_slews {
                    set point c[::pipit::char::label_time $clock_slew]_d[::pipit::char::label_time $data_slew]
                    foreach bit [::pipit::cells::range [::pipit::cells::get $cell bits]] {
                        set name ${kind}_${sense}_${point}_b$bit
                        if {![dict exists $figures $name]} continue
                        dict set known $name 1
                        dict set known ${name}_reference_b$bit 1
                        set entry [entry $cell_group $cell $kind $sense $bit $clock_slew $data_slew]
                        set figure [dict get $figures $name]
                        lassign [judge $entry $figure] verdict difference bound
                        lappend rows [list $name $entry $figure $difference $bound $verdict]
                    }
                }
            }
        }
    }
    dict for {name value} $figures {
        if {![dict exists $known $name]} {
            error "$cell: figure '$name' is not a constraint of the cell"
        }
    }
    if {![llength $rows]} {
        error "$cell: no constraint in the figures"
    }
    return $rows
}

proc pipit::converged::report {cell rows} {
    set lines {}
    set failed 0
    foreach row $rows {
        lassign $row name entry figure difference bound verdict
        lappend lines [format "%s %-28s liberty %9.2f ps  finer %9.2f ps  change %+8.2f ps  bound %6.2f ps  %s" \
            $cell $name [expr {$entry * 1e12}] [expr {$figure * 1e12}] [expr {$difference * 1e12}] [expr {$bound * 1e12}] $verdict]
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    return [list $lines $failed]
}

proc pipit::converged::summary {cell library count failed} {
    variable share
    variable floor
    return [format "%s against %s: %d of %d entries within %g%% or %g ps of the finer run" \
        $cell $library [expr {$count - $failed}] $count [expr {100 * $share}] [expr {$floor * 1e12}]]
}
