# BOUNDS
# A figure from the reduced models against the same figure from the whole
# library. A figure passes within the larger of its two bounds, relative
# to the full library's value and absolute; 'exact' figures are inputs or
# schedules and must be equal.
namespace eval pipit::model_check {
    variable bounds {
        delay {0.01 1e-12}
        slew {0.01 1e-12}
        constraint {0.05 15e-12}
        pulse {0.05 15e-12}
        energy {0.01 0}
        leakage {0.01 0}
        capacitance {0.01 0}
        exact {0 0}
    }
    variable units {
        delay {ps 1e12}
        slew {ps 1e12}
        constraint {ps 1e12}
        pulse {ps 1e12}
        energy {fC 1e15}
        leakage {pW 1e12}
        capacitance {fF 1e15}
        exact {"" 1}
    }
    variable inputs {index_1 index_2 slews clock_slews data_slews}
}

# A family's figures with every list spread into name_0, name_1 and so on,
# as pipit::liberty::figure_lines prints them.
proc pipit::model_check::flatten {figures} {
    variable inputs
    set flat [dict create]
    dict for {name value} $figures {
        if {[llength $value] > 1 || $name in $inputs} {
            set i 0
            foreach item $value {
                dict set flat ${name}_$i $item
                incr i
            }
        } else {
            dict set flat $name $value
        }
    }
    return $flat
}

proc pipit::model_check::kind {family name} {
    variable inputs
    if {[regexp {^(.*)_[0-9]+$} $name -> base] && $base in $inputs} {
        return exact
    }
    switch -- $family {
        delay {
            if {[regexp {_cell_(rise|fall)_[0-9]+_[0-9]+$} $name]} { return delay }
            if {[regexp {_(rise|fall)_transition_[0-9]+_[0-9]+$} $name]} { return slew }
        }
        constraint - pulse {
            if {[regexp {_reference_b[0-9]+$} $name]} { return delay }
            return $family
        }
        capacitance {
            if {[string match *_capacitance $name]} { return capacitance }
        }
        leakage {
            if {$name eq "states"} { return exact }
            if {[regexp {^power_[0-9]+$} $name]} { return leakage }
        }
        load {
            if {$name eq "supply"} { return leakage }
        }
        power {
            if {[string match half_* $name] || [string match *_window $name]} { return exact }
            if {[string match charge_* $name] || [string match *_charge $name]} { return energy }
        }
    }
    error "no bound for figure $name of family $family"
}

proc pipit::model_check::describe {kind full reduced} {
    variable bounds
    variable units
    lassign [dict get $units $kind] unit scale
    lassign [dict get $bounds $kind] most least
    set values [format "full %.6g%s, reduced %.6g%s" [expr {$full * $scale}] [expr {$unit eq "" ? "" : " $unit"}] \
        [expr {$reduced * $scale}] [expr {$unit eq "" ? "" : " $unit"}]]
    if {$kind eq "exact"} {
        return "$values, not equal"
    }
    set bound "[format %g [expr {100 * $most}]]%"
    if {$least > 0} {
        append bound " or [format %g [expr {$least * $scale}]] $unit"
    }
    return "$values, past $bound ($kind)"
}

# Returns a dict: figures (the count), identical, absolute and relative
# (each the name and size of the largest difference, over the figures
# that are not exact) and failures, one line each.
proc pipit::model_check::compare {family full reduced} {
    variable bounds
    set failures {}
    set identical 1
    set absolute {"" 0.0}
    set relative {"" 0.0}
    set names [lsort -unique [concat [dict keys $full] [dict keys $reduced]]]
    foreach name $names {
        foreach side {full reduced} {
            if {![dict exists [set $side] $name]} {
                lappend failures "$name: missing from the $side side"
                set identical 0
            }
        }
        if {![dict exists $full $name] || ![dict exists $reduced $name]} continue
        set a [dict get $full $name]
        set b [dict get $reduced $name]
        if {![string is double -strict $a] || ![string is double -strict $b]
            || [catch {expr {abs($a) < Inf && abs($b) < Inf}} finite] || !$finite} {
            lappend failures "$name: not a finite number on both sides ('$a', '$b')"
            set identical 0
            continue
        }
        if {[catch {kind $family $name} kind]} {
            lappend failures $kind
            set identical 0
            continue
        }
        set difference [expr {abs(double($b) - double($a))}]
        if {$difference != 0} {
            set identical 0
        }
        set share [expr {$a == 0 ? ($difference == 0 ? 0.0 : Inf) : $difference / abs($a)}]
        if {$kind ne "exact"} {
            if {$difference > [lindex $absolute 1]} {
                set absolute [list $name $difference]
            }
            if {$share > [lindex $relative 1]} {
                set relative [list $name $share]
            }
        }
        lassign [dict get $bounds $kind] most least
        if {$difference > $least && $share > $most} {
            lappend failures "$name: [describe $kind $a $b]"
        }
    }
    if {![llength $names]} {
        lappend failures "no figures"
    }
    return [dict create figures [llength $names] identical [expr {$identical && ![llength $failures]}] \
        absolute $absolute relative $relative failures $failures]
}

# MODEL LOAD
# An operating point of one cell with every input low: what a process
# costs beyond its analyses is mostly the loading of the models.
proc pipit::model_check::load_deck {cell vdd header netlist} {
    set nodes {}
    foreach port [::pipit::cells::ports $cell] {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes vdd }
            {^(VGND|VNB)$} { lappend nodes 0 }
            default { lappend nodes [expr {$port in [::pipit::cells::inputs $cell] ? 0 : [string tolower $port]}] }
        }
    }
    return [join [list "* model load, $cell" $header ".include $netlist" "vs vdd 0 $vdd" "x0 [join $nodes] $cell" \
        .control op "let supply = -i(vs)" "echo \"@ supply = \$&supply\"" .endc .end] \n]
}

proc pipit::model_check::load {folder cell corner netlists} {
    lassign [::pipit::tables::corner $corner] vdd header
    set output [::pipit::spice::run $folder [load_deck $cell $vdd $header [lindex $netlists 0]]]
    return [list [::pipit::spice::parse $output supply] 1]
}
