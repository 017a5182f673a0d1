source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] cells.tcl]

# LEAKAGE
# Operating points in every reachable state of pipit::cells::states, many
# states a deck. Each copy of the cell has its own supply source (VPWR and
# VPB), its own input sources and, on every storage net, a clamp to the
# level that the state gives it: a current (1 - rel) * g * (v - target).
# A DC sweep of rel from 0 to 1 starts each state clamped and ends it
# free, each point from the one before, so the last point is the cell's
# own operating point with no clamp current at all. gmin is 1e-18, and the
# tolerances are tight enough for currents of a few picoamperes.
namespace eval pipit::leakage {
    variable copies 1
    variable clamp 1e-3            ;# S, on every storage net while rel is 0
    variable release_step 0.25
    variable share 0.1             ;# of VDD, for a net at its rail
    variable most_per_bit 1e-9     ;# A
    variable tolerances {abstol=1e-15 reltol=1e-5 vntol=1e-8}
}

proc pipit::leakage::node {copy pin} {
    return n${copy}_[string tolower $pin]
}

proc pipit::leakage::check_cell {cell} {
    if {[::pipit::cells::get $cell reset] ne "" || [::pipit::cells::get $cell set] ne ""} {
        error "$cell: leakage decks set the storage of cells without reset or set only"
    }
}

proc pipit::leakage::copy_lines {cell copy vdd} {
    variable clamp
    set lines [list "vs$copy s$copy 0 $vdd"]
    set nodes {}
    foreach port [::pipit::cells::ports $cell] {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes s$copy }
            {^(VGND|VNB)$} { lappend nodes 0 }
            default { lappend nodes [node $copy $port] }
        }
    }
    foreach pin [::pipit::cells::inputs $cell] {
        lappend lines "vi${copy}_[string tolower $pin] [node $copy $pin] 0 0"
    }
    lappend lines "x$copy [join $nodes] $cell"
    foreach {net same} [::pipit::cells::storage $cell] {
        set target t${copy}_$net
        lappend lines "vt${copy}_$net $target 0 0" \
            [format "bk%s_%s x%s.%s 0 I=(1-v(rel))*%g*(v(x%s.%s)-v(%s))" $copy $net $copy $net $clamp $copy $net $target]
    }
    return $lines
}

proc pipit::leakage::label {index} {
    return [format s%03d $index]
}

# A batch of states, one a copy: set the sources and targets, sweep rel,
# and echo the supply current and every storage and output level at the
# sweep's last point.
proc pipit::leakage::batch_control {cell vdd batch} {
    variable release_step
    set lines {}
    set copy 0
    foreach {index state} $batch {
        foreach pin [::pipit::cells::inputs $cell] {
            lappend lines [format "alter vi%s_%s dc = %g" $copy [string tolower $pin] [expr {[dict get $state $pin] * $vdd}]]
        }
        foreach {net level} [::pipit::cells::storage_levels $cell $state] {
            lappend lines [format "alter vt%s_%s dc = %g" $copy $net [expr {$level * $vdd}]]
        }
        incr copy
    }
    lappend lines "dc vrel 0 1 $release_step"
    set copy 0
    foreach {index state} $batch {
        set label [label $index]
        set probes [list ${label}_i "-i(vs$copy)"]
        foreach pin [::pipit::cells::inputs $cell] {
            set pin [string tolower $pin]
            lappend probes ${label}_i_$pin "-i(vi${copy}_$pin)"
        }
        foreach {net level} [::pipit::cells::storage_levels $cell $state] {
            lappend probes ${label}_$net "v(x$copy.$net)"
        }
        foreach pin [::pipit::cells::outputs $cell] {
            lappend probes ${label}_[string tolower $pin] "v([node $copy $pin])"
        }
        foreach {name probe} $probes {
            lappend lines "let $name = ${probe}\[length(v(rel)) - 1\]" "echo \"@ $name = \$&$name\""
        }
        incr copy
    }
    lappend lines "destroy all"
    return $lines
}

proc pipit::leakage::deck {cell vdd header netlists states} {
    variable copies
    variable tolerances
    check_cell $cell
    set lines [list "* leakage, $cell" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines ".options gmin=1e-18" \
        ".options $tolerances" \
        "vrel rel 0 0"
    set used [expr {min($copies, [llength $states])}]
    foreach copy [::pipit::cells::range $used] {
        lappend lines {*}[copy_lines $cell $copy $vdd]
    }
    lappend lines .control
    set batch {}
    set index 0
    foreach state $states {
        lappend batch $index $state
        incr index
        if {[llength $batch] == 2 * $used || $index == [llength $states]} {
            lappend lines {*}[batch_control $cell $vdd $batch]
            set batch {}
        }
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc pipit::leakage::sweeps {count} {
    variable copies
    return [expr {($count + $copies - 1) / $copies}]
}

proc pipit::leakage::names {cell states} {
    set names {}
    set index 0
    foreach state $states {
        set label [label $index]
        lappend names ${label}_i
        foreach pin [::pipit::cells::inputs $cell] {
            lappend names ${label}_i_[string tolower $pin]
        }
        foreach {net level} [::pipit::cells::storage_levels $cell $state] {
            lappend names ${label}_$net
        }
        foreach pin [::pipit::cells::outputs $cell] {
            lappend names ${label}_[string tolower $pin]
        }
        incr index
    }
    return $names
}

# Judges every state: each storage net and each Q within 'share' of VDD of
# the rail that the state gives it, and a supply current above zero and no
# more than the limit a bit. Returns the power of every state in order:
# what the supply and every input source deliver, as Liberty counts it.
proc pipit::leakage::judge {cell vdd states values} {
    variable share
    variable most_per_bit
    set bits [::pipit::cells::get $cell bits]
    set most [expr {$most_per_bit * $bits}]
    set powers {}
    set problems {}
    set index 0
    foreach state $states {
        set label [label $index]
        set when [::pipit::cells::when $state]
        set levels [::pipit::cells::storage_levels $cell $state]
        foreach pin [::pipit::cells::outputs $cell] {
            lappend levels [string tolower $pin] [dict get $state $pin]
        }
        foreach {net level} $levels {
            set name ${label}_$net
            if {![dict exists $values $name]} {
                error "leakage: no level $name"
            }
            set volts [dict get $values $name]
            if {abs($volts - $level * $vdd) > $share * $vdd} {
                lappend problems [format "%s: %s is at %.4g V, not within %g%% of %g V" $when $net $volts [expr {100 * $share}] [expr {$level * $vdd}]]
            }
        }
        if {![dict exists $values ${label}_i]} {
            error "leakage: no current ${label}_i"
        }
        set current [dict get $values ${label}_i]
        if {$current <= 0} {
            lappend problems [format "%s: the supply current is %.4g A, not above zero" $when $current]
        } elseif {$current > $most} {
            lappend problems [format "%s: the cell draws %.4g A, over %g A for %d bits" $when $current $most $bits]
        }
        set power [expr {$current * $vdd}]
        foreach pin [::pipit::cells::inputs $cell] {
            set name ${label}_i_[string tolower $pin]
            if {![dict exists $values $name]} {
                error "leakage: no current $name"
            }
            set power [expr {$power + [dict get $state $pin] * $vdd * [dict get $values $name]}]
        }
        lappend powers $power
        incr index
    }
    if {[llength $problems]} {
        set heading "leakage of $cell: [llength $problems] problems"
        if {[llength $problems] > 20} {
            append heading ", the first 20 listed"
        }
        error "$heading\n[join [lrange $problems 0 19] \n]"
    }
    return $powers
}

# Figures: the count of states and each state's power in watts, in the
# order of pipit::cells::states.
proc pipit::leakage::figures {states powers} {
    return [dict create states [llength $states] power $powers]
}

proc pipit::leakage::run {folder cell vdd header netlists} {
    set states [::pipit::cells::states $cell]
    set output [::pipit::spice::run $folder [deck $cell $vdd $header $netlists $states]]
    set values [::pipit::spice::parse $output [names $cell $states]]
    set ran [::pipit::spice::analyses $output]
    if {$ran != [sweeps [llength $states]]} {
        error "leakage: ngspice ran $ran sweeps, not [sweeps [llength $states]]"
    }
    set powers [judge $cell $vdd $states $values]
    return [list [figures $states $powers] $ran]
}

# Liberty's leakage groups from a family's figures: the power of every
# state in nW with its 'when', and the mean.
proc pipit::leakage::groups {cell figures} {
    set states [::pipit::cells::states $cell]
    if {![dict exists $figures leakage_states] || [dict get $figures leakage_states] != [llength $states]} {
        error "$cell: the leakage figures do not hold the [llength $states] states of the description"
    }
    set groups {}
    set sum 0.0
    foreach state $states index [::pipit::cells::range [llength $states]] {
        set power [::pipit::spice::need $figures leakage_power_$index]
        lappend groups [::pipit::cells::when $state] $power
        set sum [expr {$sum + $power}]
    }
    return [list $groups [expr {$sum / [llength $states]}]]
}

# Per bit: the mean over the states and the worst state, from the groups
# of pipit::leakage::groups (when, power in W). Returns mean, worst and
# the worst state's 'when'; the first of equal worst states is kept.
proc pipit::leakage::per_bit {groups bits} {
    if {![string is integer -strict $bits] || $bits < 1} {
        error "leakage per bit: '$bits' is not a count of bits"
    }
    if {![llength $groups] || [llength $groups] % 2} {
        error "leakage per bit: no states, or a state without its power"
    }
    set sum 0.0
    set worst ""
    set worst_when ""
    foreach {when power} $groups {
        if {![string is double -strict $power] || $power <= 0} {
            error "leakage per bit: $when has power '$power', not a positive number"
        }
        set sum [expr {$sum + $power}]
        if {$worst eq "" || $power > $worst} {
            set worst $power
            set worst_when $when
        }
    }
    set count [expr {[llength $groups] / 2}]
    return [list [expr {$sum / $count / $bits}] [expr {$worst / $bits}] $worst_when]
}
