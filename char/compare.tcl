source [file join [file dirname [file normalize [info script]]] libread.tcl]

# An entry passes while it is inside either bound of its kind: the relative
# bound against the old value, or the absolute one in ps. Energies, leakage
# and capacitances have no absolute bound, so an old value of zero must stay
# exactly zero and a value that changes sign always fails.
namespace eval pipit::compare {
    variable limits {
        delay       {0.01 1}
        slew        {0.01 1}
        constraint  {0.05 15}
        pulse_width {0.05 15}
        energy      {0.01 {}}
        leakage     {0.01 {}}
        capacitance {0.01 {}}
    }
    variable units {
        delay ps slew ps constraint ps pulse_width ps
        energy fJ leakage nW capacitance fF
    }
    variable shown 20              ;# problems printed in full
}

# LIBRARY UNITS
# Printed units per library unit, read from the old library's header. The
# new library must carry the same header, which the attribute comparison
# checks.
proc pipit::compare::scale {text table what} {
    if {![regexp {^\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*$} $text - number unit]
        || ![string is double -strict $number] || ![dict exists $table [string tolower $unit]]} {
        error "cannot read $what '$text'"
    }
    return [expr {$number * [dict get $table [string tolower $unit]]}]
}

proc pipit::compare::scales {library} {
    set attributes [dict get $library attributes]
    foreach name {time_unit voltage_unit leakage_power_unit} {
        if {![dict exists $attributes $name]} {
            error "library has no $name"
        }
    }
    if {![dict exists $library complex capacitive_load_unit]} {
        error "library has no capacitive_load_unit"
    }
    set time [scale [dict get $attributes time_unit] {fs 1e-3 ps 1 ns 1e3 us 1e6 ms 1e9 s 1e12} time_unit]
    set voltage [scale [dict get $attributes voltage_unit] {mv 1e-3 v 1} voltage_unit]
    set leakage [scale [dict get $attributes leakage_power_unit] {pw 1e-3 nw 1 uw 1e3 mw 1e6 w 1e9} leakage_power_unit]
    set load [scale [join [lindex [dict get $library complex capacitive_load_unit] 0]] {ff 1 pf 1e3} capacitive_load_unit]
    return [dict create ps $time nW $leakage fF $load fJ [expr {$load * $voltage * $voltage}]]
}

# KINDS
proc pipit::compare::scalar_kind {type name} {
    switch -- $type/$name {
        pin/capacitance - pin/rise_capacitance - pin/fall_capacitance -
        bus/capacitance - bus/rise_capacitance - bus/fall_capacitance { return capacitance }
        pin/min_pulse_width_high - pin/min_pulse_width_low { return pulse_width }
        cell/cell_leakage_power - leakage_power/value { return leakage }
    }
    return ""
}

proc pipit::compare::table_kind {parent type} {
    set timing_type ""
    if {[dict exists $parent attributes timing_type]} {
        set timing_type [dict get $parent attributes timing_type]
    }
    switch -- [dict get $parent type]/$type {
        timing/cell_rise - timing/cell_fall { return delay }
        timing/rise_transition - timing/fall_transition { return slew }
        timing/rise_constraint - timing/fall_constraint {
            if {$timing_type eq "min_pulse_width"} {
                return pulse_width
            }
            if {[regexp {^(non_seq_)?(setup|hold)_|^(recovery|removal)_} $timing_type]} {
                return constraint
            }
        }
        internal_power/rise_power - internal_power/fall_power - internal_power/power { return energy }
    }
    return ""
}

# MATCHING
# A group's name in a path, which is also its key among its siblings.
proc pipit::compare::key {group} {
    set type [dict get $group type]
    set attributes [dict get $group attributes]
    switch -- $type {
        timing { set fields {related_pin timing_type when} }
        internal_power { set fields {related_pin when} }
        leakage_power { set fields {when} }
        default {
            if {[dict exists $group complex values]} {
                return $type
            }
            return "$type\([join [dict get $group name] ,]\)"
        }
    }
    set parts {}
    foreach field $fields {
        if {[dict exists $attributes $field]} {
            set value [dict get $attributes $field]
            lappend parts [expr {$field eq "when" ? "when $value" : $value}]
        }
    }
    return "$type\([join $parts ,]\)"
}

proc pipit::compare::keyed {groups where side} {
    set out [dict create]
    foreach group $groups {
        set key [key $group]
        if {[dict exists $out $key]} {
            problem "twice in the $side file: [path $where $key]"
            continue
        }
        dict set out $key $group
    }
    return $out
}

proc pipit::compare::union {first second} {
    set out $first
    foreach item $second {
        if {$item ni $out} {
            lappend out $item
        }
    }
    return $out
}

proc pipit::compare::path {where name} {
    if {$where eq ""} {
        return $name
    }
    return $where/$name
}

# COMPARISON
proc pipit::compare::problem {text {kind ""}} {
    variable problems
    variable failed
    lappend problems $text
    if {$kind ne ""} {
        dict incr failed $kind
    }
}

proc pipit::compare::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Lists whose items must be equal, numbers compared as numbers.
proc pipit::compare::same {where old new} {
    variable attributes
    incr attributes
    if {[llength $old] == [llength $new]} {
        set equal 1
        foreach a $old b $new {
            if {[number $a] && [number $b] ? $a != $b : $a ne $b} {
                set equal 0
            }
        }
        if {$equal} return
    }
    problem "differs: $where: '[join $old {, }]' against '[join $new {, }]'"
}

proc pipit::compare::entry {kind where old new} {
    variable limits
    variable units
    variable scales
    variable counts
    variable largest
    foreach value [list $old $new] {
        if {![number $value]} {
            problem "not a number: $where: '$value'" $kind
            return
        }
    }
    dict incr counts $kind
    lassign [dict get $limits $kind] relative_limit absolute_limit
    set change [expr {abs($new - $old) * [dict get $scales [dict get $units $kind]]}]
    if {$change == 0} return
    set relative [expr {$old == 0 ? Inf : abs(double($new - $old) / $old)}]
    set share [expr {$relative / $relative_limit}]
    if {$absolute_limit ne ""} {
        set share [expr {min($share, $change / $absolute_limit)}]
    }
    # the largest change of a kind is the one nearest its limit
    set found [list $share $change $relative $where]
    if {![dict exists $largest $kind] || $share > [lindex [dict get $largest $kind] 0]} {
        dict set largest $kind $found
    }
    if {$share > 1} {
        problem "past tolerance: $kind $where: $old to $new, [change_text $kind $change $relative]" $kind
    }
}

proc pipit::compare::change_text {kind change relative} {
    variable units
    return [format "%.4g %s, %.3f%%" $change [dict get $units $kind] [expr {100 * $relative}]]
}

proc pipit::compare::table {kind old new where} {
    if {$kind eq ""} {
        problem "no tolerance for table: $where"
        return
    }
    same "$where template" [dict get $old name] [dict get $new name]
    foreach side {old new} {
        if {[catch {pipit::libread::table [set $side]} message]} {
            problem "cannot read table in the $side file: $where: $message" $kind
            return
        }
        set ${side}_table $message
    }
    foreach index {index_1 index_2} {
        set old_index [dict get $old_table $index]
        set new_index [dict get $new_table $index]
        set moved [expr {[llength $old_index] != [llength $new_index]}]
        foreach a $old_index b $new_index {
            if {!$moved && (![number $a] || ![number $b] || $a != $b)} {
                set moved 1
            }
        }
        if {$moved} {
            problem "$index differs: $where: '[join $old_index {, }]' against '[join $new_index {, }]'" $kind
            return
        }
    }
    set two [llength [dict get $old_table index_2]]
    set row 0
    foreach old_row [dict get $old_table rows] new_row [dict get $new_table rows] {
        incr row
        set column 0
        foreach a $old_row b $new_row {
            incr column
            set position [expr {$two ? "$row,$column" : $column}]
            entry $kind "$where\[$position\]" $a $b
        }
    }
}

proc pipit::compare::groups {old new where} {
    # attributes
    set old_attributes [dict get $old attributes]
    set new_attributes [dict get $new attributes]
    foreach name [union [dict keys $old_attributes] [dict keys $new_attributes]] {
        set at [path $where $name]
        if {![dict exists $new_attributes $name]} {
            problem "only in the old file: $at"
        } elseif {![dict exists $old_attributes $name]} {
            problem "only in the new file: $at"
        } else {
            set kind [scalar_kind [dict get $old type] [regsub {#[0-9]+$} $name ""]]
            if {$kind ne ""} {
                entry $kind $at [dict get $old_attributes $name] [dict get $new_attributes $name]
            } else {
                same $at [list [dict get $old_attributes $name]] [list [dict get $new_attributes $name]]
            }
        }
    }

    # complex attributes; a table's own are compared by kind
    set old_complex [dict get $old complex]
    set new_complex [dict get $new complex]
    foreach name [union [dict keys $old_complex] [dict keys $new_complex]] {
        if {$name in {index_1 index_2 values} && [dict exists $old_complex values] && [dict exists $new_complex values]} {
            continue
        }
        set at [path $where $name]
        if {![dict exists $new_complex $name]} {
            problem "only in the old file: $at"
        } elseif {![dict exists $old_complex $name]} {
            problem "only in the new file: $at"
        } else {
            same $at [concat {*}[dict get $old_complex $name]] [concat {*}[dict get $new_complex $name]]
        }
    }

    # child groups
    set old_children [keyed [dict get $old groups] $where old]
    set new_children [keyed [dict get $new groups] $where new]
    foreach key [union [dict keys $old_children] [dict keys $new_children]] {
        set at [path $where $key]
        if {![dict exists $new_children $key]} {
            problem "only in the old file: $at"
            continue
        }
        if {![dict exists $old_children $key]} {
            problem "only in the new file: $at"
            continue
        }
        set old_child [dict get $old_children $key]
        set new_child [dict get $new_children $key]
        if {[dict exists $old_child complex values] && [dict exists $new_child complex values]} {
            table [table_kind $old [dict get $old_child type]] $old_child $new_child $at
        } else {
            groups $old_child $new_child $at
        }
    }
}

proc pipit::compare::read_library {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[catch {pipit::libread::parse $text} library]} {
        error "cannot read $path: $library"
    }
    if {[dict get $library type] ne "library"} {
        error "cannot read $path: its group is [dict get $library type], not library"
    }
    return $library
}

# REPORT
proc pipit::compare::run {old_path new_path} {
    variable limits
    variable units
    variable shown
    variable scales
    variable problems {}
    variable counts [dict create]
    variable largest [dict create]
    variable failed [dict create]
    variable attributes 0

    puts "old: $old_path"
    puts "new: $new_path"
    if {[catch {
        set old [read_library $old_path]
        set new [read_library $new_path]
        set scales [scales $old]
    } message]} {
        puts "compare: FAIL, $message"
        return 1
    }
    same "library name" [dict get $old name] [dict get $new name]
    groups $old $new ""

    puts [format "%-12s %8s %11s %10s  %-11s %-7s %s" kind entries change relative limit verdict "largest at"]
    set total 0
    dict for {kind limit} $limits {
        lassign $limit relative_limit absolute_limit
        set bound [format %g%% [expr {100 * $relative_limit}]]
        if {$absolute_limit ne ""} {
            append bound " or $absolute_limit ps"
        }
        set count [expr {[dict exists $counts $kind] ? [dict get $counts $kind] : 0}]
        incr total $count
        set verdict [expr {$count ? "pass" : "none"}]
        if {[dict exists $failed $kind]} {
            set verdict FAIL
        }
        set change "0 [dict get $units $kind]"
        set relative 0.000%
        set at [expr {$count ? "no entry moved" : "-"}]
        if {[dict exists $largest $kind]} {
            lassign [dict get $largest $kind] - value ratio at
            set change [format "%.4g %s" $value [dict get $units $kind]]
            set relative [format "%.3f%%" [expr {100 * $ratio}]]
        }
        puts [format "%-12s %8d %11s %10s  %-11s %-7s %s" $kind $count $change $relative $bound $verdict $at]
    }
    puts "other attributes: $attributes compared for equality"
    if {$total == 0} {
        problem "no table or scalar entry compared"
    }

    if {![llength $problems]} {
        puts "compare: pass, $total entries compared"
        return 0
    }
    foreach text [lrange $problems 0 [expr {$shown - 1}]] {
        puts "  $text"
    }
    if {[llength $problems] > $shown} {
        puts "  and [expr {[llength $problems] - $shown}] more"
    }
    puts "compare: FAIL, [llength $problems] [expr {[llength $problems] == 1 ? "problem" : "problems"}]"
    return 1
}

if {[llength $argv] != 2} {
    puts "usage: tclsh char/compare.tcl OLD_LIB NEW_LIB"
    exit 1
}
exit [pipit::compare::run {*}$argv]
