source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] cells.tcl]

# SEPARATE DC RUN
# A second way to each leakage state, written apart from the leakage deck:
# no clamp, no .nodeset and no .ic. One copy of the cell starts at the
# operating point with CLK low and every D at the state's stored bit, is
# clocked once so that the stored bits are captured, and then takes the
# state's CLK and D. A long quiet interval follows, integrated with gear,
# and the supply current at its end is the state's leakage. Every Q must
# end at its stored bit. The comparison with the leakage family's figures
# fails past 'limit' in any state.
namespace eval pipit::leak_check {
    variable ramp 50e-12
    variable capture 1e-9          ;# CLK starts to rise
    variable high 1e-9             ;# CLK high before it falls
    variable quiet 1e-3            ;# s, from the last move to the reading
    variable limit 0.02
    variable share 0.1
    variable options {gmin=1e-18 abstol=1e-16 reltol=1e-4 vntol=1e-9 method=gear}
}

proc pipit::leak_check::pulse {from to delay width} {
    variable ramp
    return [format "\[ %g %g %.6e %.6e %.6e %.6e %g \]" $from $to $delay $ramp $ramp $width 10]
}

# Sources of one state: CLK rises once and, where the state holds CLK low,
# falls again; each D holds the stored bit until CLK has settled, then
# moves to the state's level.
proc pipit::leak_check::state_sources {cell vdd state} {
    variable capture
    variable high
    set clock [dict get $state CLK]
    set width [expr {$clock ? 1.0 : $high}]
    set move [expr {$capture + $high + ($clock ? 0 : $high)}]
    set sources [list vclk [pulse 0 $vdd $capture $width]]
    foreach data [::pipit::cells::data $cell] output [::pipit::cells::outputs $cell] {
        set stored [expr {[dict get $state $output] * $vdd}]
        set level [expr {[dict get $state $data] * $vdd}]
        lappend sources v[string tolower $data] [pulse $stored $level $move 1.0]
    }
    return $sources
}

proc pipit::leak_check::deck {cell vdd header netlists states} {
    variable options
    variable quiet
    if {[::pipit::cells::get $cell reset] ne "" || [::pipit::cells::get $cell set] ne ""} {
        error "$cell: the DC run clocks in cells without reset or set only"
    }
    set lines [list "* separate DC run, $cell" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines ".options $options" "vsupply k_vdd 0 $vdd"
    set nodes {}
    foreach port [::pipit::cells::ports $cell] {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes k_vdd }
            {^(VGND|VNB)$} { lappend nodes 0 }
            default { lappend nodes k_[string tolower $port] }
        }
    }
    lappend lines "vclk k_clk 0 PULSE(0 0 1 1e-11 1e-11 1 10)"
    foreach data [::pipit::cells::data $cell] {
        lappend lines "v[string tolower $data] k_[string tolower $data] 0 PULSE(0 0 1 1e-11 1e-11 1 10)"
    }
    lappend lines "xcell [join $nodes] $cell" .control
    foreach {index state} $states {
        set label [format k%03d $index]
        foreach {source vector} [state_sources $cell $vdd $state] {
            lappend lines "alter @$source\[pulse\] = $vector"
        }
        lappend lines [format "tran 10p %g 0 %g" $quiet [expr {$quiet / 20.0}]] \
            "let ${label}_i = -i(vsupply)\[length(i(vsupply)) - 1\]" \
            "echo \"@ ${label}_i = \$&${label}_i\""
        foreach pin [::pipit::cells::inputs $cell] {
            set source v[string tolower $pin]
            lappend lines "let ${label}_$source = -i($source)\[length(i(vsupply)) - 1\]" \
                "echo \"@ ${label}_$source = \$&${label}_$source\""
        }
        foreach output [::pipit::cells::outputs $cell] {
            set q [string tolower $output]
            lappend lines "let ${label}_$q = v(k_$q)\[length(i(vsupply)) - 1\]" \
                "echo \"@ ${label}_$q = \$&${label}_$q\""
        }
        lappend lines "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc pipit::leak_check::names {cell states} {
    set names {}
    foreach {index state} $states {
        set label [format k%03d $index]
        lappend names ${label}_i
        foreach pin [::pipit::cells::inputs $cell] {
            lappend names ${label}_v[string tolower $pin]
        }
        foreach output [::pipit::cells::outputs $cell] {
            lappend names ${label}_[string tolower $output]
        }
    }
    return $names
}

# The states of one part: index k of the description's list where k
# modulo parts is part.
proc pipit::leak_check::part_states {cell part parts} {
    if {![string is integer -strict $part] || ![string is integer -strict $parts] || $parts < 1 || $part < 0 || $part >= $parts} {
        error "part $part of $parts does not exist"
    }
    set out {}
    set index 0
    foreach state [::pipit::cells::states $cell] {
        if {$index % $parts == $part} {
            lappend out $index $state
        }
        incr index
    }
    return $out
}

# Power of each state: what the supply and every input source at VDD
# deliver, as the leakage figures count it; every Q at its bit.
proc pipit::leak_check::powers {cell vdd states values} {
    variable share
    set out {}
    foreach {index state} $states {
        set label [format k%03d $index]
        foreach output [::pipit::cells::outputs $cell] {
            set volts [::pipit::spice::need $values ${label}_[string tolower $output]]
            set want [expr {[dict get $state $output] * $vdd}]
            if {abs($volts - $want) > $share * $vdd} {
                error [format "DC run, %s: %s ended at %.4g V, not within %g%% of %g V" \
                    [::pipit::cells::when $state] $output $volts [expr {100 * $share}] $want]
            }
        }
        set current [::pipit::spice::need $values ${label}_i]
        if {$current <= 0} {
            error [format "DC run, %s: the supply current is %.4g A, not above zero" [::pipit::cells::when $state] $current]
        }
        set power [expr {$current * $vdd}]
        foreach pin [::pipit::cells::inputs $cell] {
            set power [expr {$power + [dict get $state $pin] * $vdd * [::pipit::spice::need $values ${label}_v[string tolower $pin]]}]
        }
        lappend out $index $power
    }
    return $out
}

# Each state's leakage figure against the DC run: the difference over the
# DC run's figure. Returns the rows (index, when, figure, DC, difference),
# the index of the largest difference and the states past the limit.
proc pipit::leak_check::compare {cell figures dc} {
    variable limit
    set states [::pipit::cells::states $cell]
    set rows {}
    set worst ""
    set largest -1
    set past {}
    set seen {}
    foreach {index power} $dc {
        if {$index in $seen} {
            error "the DC run holds state $index twice"
        }
        lappend seen $index
        if {![string is double -strict $power] || $power <= 0} {
            error "the DC run's power of state $index is not a positive number: '$power'"
        }
        set name power_$index
        if {![dict exists $figures $name]} {
            error "the leakage figures have no $name"
        }
        set figure [dict get $figures $name]
        if {![string is double -strict $figure] || $figure <= 0} {
            error "the leakage figure $name is not a positive number: '$figure'"
        }
        set difference [expr {($figure - $power) / $power}]
        set when [::pipit::cells::when [lindex $states $index]]
        lappend rows [list $index $when $figure $power $difference]
        if {abs($difference) > $largest} {
            set largest [expr {abs($difference)}]
            set worst $index
        }
        if {abs($difference) > $limit} {
            lappend past $when
        }
    }
    if {![llength $rows]} {
        error "no state to compare"
    }
    return [list $rows $worst $past]
}

proc pipit::leak_check::run {folder cell vdd header netlists part parts} {
    set states [part_states $cell $part $parts]
    set output [::pipit::spice::run $folder [deck $cell $vdd $header $netlists $states]]
    set values [::pipit::spice::parse $output [names $cell $states]]
    set ran [::pipit::spice::analyses $output]
    if {$ran != [llength $states] / 2} {
        error "DC run: ngspice ran $ran transients, not [expr {[llength $states] / 2}]"
    }
    return [list [powers $cell $vdd $states $values] $ran]
}
