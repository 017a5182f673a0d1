# FAKE NGSPICE
# Echo lines as the control block prints them, from a cell that passes a
# search at every offset from its boundary up. Failing steps miss on CLK to
# Q when the search judges it, on reaching the band otherwise.
proc echoed_number {value} {
    if {$value == round($value) && abs($value) < 10} {
        return [expr {round($value)}]
    }
    return [string toupper [format %.5e $value]]
}

proc fake_values {search k offset boundary vdd reference} {
    set pass [expr {$k == 0 || $offset >= $boundary}]
    set value [dict get $search value]
    set time [dict get $search time]
    set end [dict get $search end]
    set step [dict create]
    if {[dict get $search kind] eq "settle"} {
        dict set step state [expr {(1 - $value) * $vdd}]
        if {$pass} {
            dict set step t50 [expr {$time + $reference}]
            dict set step reach [expr {$time + $reference + 100e-12}]
            dict set step band [expr {$value * $vdd}]
        } elseif {[dict get $search delay]} {
            dict set step t50 [expr {$time + 3 * $reference}]
            dict set step reach [expr {$time + 3 * $reference + 100e-12}]
            dict set step band [expr {$value * $vdd}]
        } else {
            dict set step t50 [expr {$end + 0.15e-9}]
            dict set step reach [expr {$end + 0.2e-9}]
            dict set step band [expr {(1 - $value) * $vdd}]
        }
    } else {
        set held [expr {$value * $vdd}]
        dict set step state $held
        dict set step high [expr {$pass ? $held + 0.01 : $vdd}]
        dict set step low [expr {$pass ? $held - 0.01 : 0.0}]
    }
    if {$k == 0 && [dict get $search delay]} {
        dict set step cq $reference
    }
    if {$k == 0 && [dict get $search transition]} {
        dict set step t80 [expr {$time + $reference - 30e-12}]
        dict set step t20 [expr {$time + $reference + 30e-12}]
    }
    set margins [pipit::search::margins $search $k $step $vdd $reference]
    set passed 1
    dict for {name margin} $margins {
        dict set step $name $margin
        if {$margin > 0} {
            set passed 0
        }
    }
    dict set step pass $passed
    return $step
}

# boundaries: one per search, in batch order
proc fake_output {batches boundaries vdd {reference 300e-12}} {
    set lines [list "Note: No compatibility mode selected!" "" "Circuit: * fake" ""]
    set index 0
    set count 0
    foreach batch $batches {
        set lows {}
        set highs {}
        foreach search $batch {
            lappend lows [format %.9g [dict get $search near]]
            lappend highs [format %.9g [dict get $search far]]
        }
        for {set k 0} {$k < [pipit::search::steps]} {incr k} {
            lappend lines "No. of Data Rows : 512"
            set position 0
            foreach search $batch {
                set boundary [lindex $boundaries $count+$position]
                switch -- $k {
                    0 { set offset "" }
                    1 { set offset [dict get $search near] }
                    2 { set offset [dict get $search far] }
                    default {
                        set offset [echoed_number [expr {([lindex $lows $position] + [lindex $highs $position]) / 2.0}]]
                    }
                }
                set step [fake_values $search $k $offset $boundary $vdd $reference]
                set label [pipit::search::label $index $k [dict get $search slot]]
                foreach field [pipit::search::fields $search $k] {
                    if {$field eq "offset"} {
                        lappend lines "@ ${label}_offset = [echoed_number $offset]"
                    } else {
                        lappend lines "@ ${label}_$field = [echoed_number [dict get $step $field]]"
                    }
                }
                if {$k >= 3} {
                    if {[dict get $step pass]} {
                        lset highs $position $offset
                    } else {
                        lset lows $position $offset
                    }
                }
                incr position
            }
        }
        incr count [llength $batch]
        incr index
    }
    lappend lines "" "Note: Simulation executed from .control section"
    return [join $lines \n]
}
