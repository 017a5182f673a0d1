package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root char compare.tcl]
set cases [file join $root tests cases]
set base [file join $cases compare_old.lib]

# Exit status and printed text of one comparison.
proc compare {args} {
    if {![catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] ne "CHILDSTATUS"} {
        error "compare.tcl did not run: $output"
    }
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [lindex $code 2] $output]
}

proc last_line {output} {
    lindex [split $output \n] end
}

# One kind's line as kind, entries, change, relative, limit, verdict and place.
proc kind_line {output kind} {
    set pattern {^(\S+) +(\d+) +(\S+ \S+) +(\S+) +(\S+%(?: or \S+ ps)?) +(\S+) +(.*)$}
    foreach line [split $output \n] {
        set fields [lrange [regexp -inline $pattern $line] 1 end]
        if {[lindex $fields 0] eq $kind} {
            return $fields
        }
    }
    error "no line for $kind"
}

# The base case with each FIND replaced, the first one at or after ANCHOR.
proc variant {name edits} {
    set handle [open $::base r]
    set text [read $handle]
    close $handle
    foreach {anchor find replace} $edits {
        set from [string first $anchor $text]
        set start [string first $find $text $from]
        if {$from < 0 || $start < 0} {
            error "compare_old.lib has no '$find' after '$anchor'"
        }
        set text [string replace $text $start [expr {$start + [string length $find] - 1}] $replace]
    }
    makeFile $text $name.lib
}

set q0 {cell(pipit_mbdff2_1)/pin(Q0)/timing(CLK,rising_edge)}
set setup {cell(pipit_mbdff2_1)/pin(D0)/timing(CLK,setup_rising)/rise_constraint}
set pulse {cell(pipit_mbdff2_1)/pin(CLK)/timing(CLK,min_pulse_width)/rise_constraint}
set clock_power {cell(pipit_mbdff2_1)/pin(CLK)/internal_power()}

# SAME FILE
test compare-identical {a file against itself passes with every kind counted} -body {
    lassign [compare $base $base] status output
    list $status [lmap kind {delay slew constraint pulse_width energy leakage capacitance} {
        lrange [kind_line $output $kind] 0 1
    }] [last_line $output]
} -result {0 {{delay 8} {slew 8} {constraint 8} {pulse_width 4} {energy 6} {leakage 3} {capacitance 5}} {compare: pass, 42 entries compared}}

# BOUNDS
# Each absolute case sits on a value small enough that the relative bound is
# already passed, and each relative case on one large enough that the
# absolute bound is, so the case is decided by the bound it names.
set bounds [list \
    delay-absolute delay {cell_rise (} 0.0500000 0.0509900 0.0510100 $q0/cell_rise\[1,1\] \
    delay-relative delay {cell_rise (} 0.5000000 0.5049500 0.5050500 $q0/cell_rise\[1,2\] \
    slew-absolute slew {rise_transition (} 0.0400000 0.0409900 0.0410100 $q0/rise_transition\[1,1\] \
    slew-relative slew {rise_transition (} 0.8000000 0.8079200 0.8080800 $q0/rise_transition\[1,2\] \
    setup-absolute constraint setup_rising 0.1000000 0.1149000 0.1151000 $setup\[1,1\] \
    setup-relative constraint setup_rising 0.6000000 0.6297000 0.6303000 $setup\[1,2\] \
    hold-across-zero constraint hold_rising -0.0050000 0.0099000 0.0101000 \
        {cell(pipit_mbdff2_1)/pin(D0)/timing(CLK,hold_rising)/rise_constraint[1,1]} \
    pulse-absolute pulse_width min_pulse_width 0.1000000 0.1149000 0.1151000 $pulse\[1\] \
    pulse-relative pulse_width min_pulse_width 0.6000000 0.6297000 0.6303000 $pulse\[2\] \
    energy-relative energy {rise_power (} 0.0270000 0.0272673 0.0272727 $clock_power/rise_power\[1\] \
    leakage-relative leakage {when : "!CLK";} 0.0300000 0.0302970 0.0303030 \
        {cell(pipit_mbdff2_1)/leakage_power(when !CLK)/value} \
    cell-leakage-relative leakage cell_leakage_power 0.0250000 0.0252475 0.0252525 \
        {cell(pipit_mbdff2_1)/cell_leakage_power} \
    capacitance-relative capacitance {pin ("D0")} 0.0030000 0.0030297 0.0030303 \
        {cell(pipit_mbdff2_1)/pin(D0)/capacitance} \
    rise-capacitance-relative capacitance rise_capacitance 0.0031000 0.0031306 0.0031314 \
        {cell(pipit_mbdff2_1)/pin(D0)/rise_capacitance} \
]

foreach {name kind anchor old inside past where} $bounds {
    test compare-$name-inside "$kind $old to $inside passes" -body {
        lassign [compare $base [variant inside [list $anchor $old $inside]]] status output
        list $status [lindex [kind_line $output $kind] 6] [last_line $output]
    } -result [list 0 $where {compare: pass, 42 entries compared}]

    test compare-$name-past "$kind $old to $past fails" -body {
        lassign [compare $base [variant past [list $anchor $old $past]]] status output
        list $status [lindex [kind_line $output $kind] 5] \
            [regexp -all -line -inline {^  past tolerance: [^:]*:} $output] [last_line $output]
    } -result [list 1 FAIL [list "  past tolerance: $kind $where:"] {compare: FAIL, 1 problem}]
}

test compare-energy-from-zero {an energy of zero that moves fails, having no absolute bound} -body {
    lassign [compare $base [variant zero {{fall_power (} 0.0000000 0.0000001}]] status output
    list $status [regexp -line -inline {^  past tolerance: .*} $output]
} -result [list 1 [list "  past tolerance: energy $clock_power/fall_power\[1\]: 0.0000000 to 0.0000001, 0.0001 fJ, inf%"]]

# LARGEST CHANGE
# Two unequal changes of one kind, in both orders; the larger is printed.
set rankings [list \
    delay {cell_rise (} 0.0500000 0.0600000 0.0505000 0.0608000 0.0508000 0.0605000 {0.8 ps} \
        $q0/cell_rise\[2,1\] $q0/cell_rise\[1,1\] \
    constraint setup_rising 0.1000000 0.2000000 0.1050000 0.2100000 0.1100000 0.2050000 {10 ps} \
        $setup\[2,1\] $setup\[1,1\] \
    energy {rise_power (} 0.0270000 0.0280000 0.0271350 0.0282240 0.0272160 0.0281400 0.800% \
        $clock_power/rise_power\[2\] $clock_power/rise_power\[1\] \
]

foreach {kind anchor first second small_first large_second large_first small_second largest second_at first_at} $rankings {
    test compare-largest-$kind-second "$kind: the larger change second is printed" -body {
        lassign [compare $base [variant rank [list $anchor $first $small_first $anchor $second $large_second]]] status output
        set line [kind_line $output $kind]
        list $status [expr {$largest in [lrange $line 2 3]}] [lindex $line 6]
    } -result [list 0 1 $second_at]

    test compare-largest-$kind-first "$kind: the larger change first is printed" -body {
        lassign [compare $base [variant rank [list $anchor $first $large_first $anchor $second $small_second]]] status output
        set line [kind_line $output $kind]
        list $status [expr {$largest in [lrange $line 2 3]}] [lindex $line 6]
    } -result [list 0 1 $first_at]
}

test compare-problems-limited {at most 20 problems are printed, then their count} -body {
    set handle [open $base r]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[regexp {values\(|^\s+"} $line]} {
            set line [string map {0 1} $line]
        }
        lappend lines $line
    }
    close $handle
    set text [join $lines \n]
    lassign [compare $base [makeFile $text many.lib]] status output
    set listed [llength [regexp -all -line -inline {^  (?!and )} $output]]
    regexp {and (\d+) more\ncompare: FAIL, (\d+) problems$} $output - more total
    list $status $listed [expr {$more + 20 == $total && $more > 0}]
} -result {1 20 1}

# STRUCTURE
test compare-missing-table {a table only in the old file fails} -body {
    lassign [compare $base [file join $cases compare_missing_table.lib]] status output
    list $status [regexp -line -inline {^  only.*} $output] [last_line $output]
} -result [list 1 [list "  only in the old file: $q0/fall_transition"] {compare: FAIL, 1 problem}]

test compare-extra-table {a table only in the new file fails} -body {
    lassign [compare [file join $cases compare_missing_table.lib] $base] status output
    list $status [regexp -line -inline {^  only.*} $output]
} -result [list 1 [list "  only in the new file: $q0/fall_transition"]]

test compare-missing-cell {a cell only in the old file fails} -body {
    lassign [compare $base [file join $cases compare_missing_cell.lib]] status output
    list $status [regexp -line -inline {^  only.*} $output] [last_line $output]
} -result {1 {{  only in the old file: cell(pipit_mbdff4_1)}} {compare: FAIL, 1 problem}}

test compare-extra-cell {a cell only in the new file fails} -body {
    lassign [compare [file join $cases compare_missing_cell.lib] $base] status output
    list $status [regexp -line -inline {^  only.*} $output]
} -result {1 {{  only in the new file: cell(pipit_mbdff4_1)}}}

test compare-index {a moved index fails although every value is equal} -body {
    lassign [compare $base [file join $cases compare_index.lib]] status output
    list $status [lindex [kind_line $output delay] 5] [regexp -line -inline {^  index.*} $output]
} -result [list 1 FAIL [list "  index_2 differs: $q0/cell_rise: '0.0005000, 0.1600000' against '0.0005000, 0.1700000'"]]

test compare-attribute {a changed attribute outside the tables fails} -body {
    lassign [compare $base [variant function {{"IQ0"} IQ0 IQ1}]] status output
    list $status [regexp -line -inline {^  differs.*} $output]
} -result {1 {{  differs: cell(pipit_mbdff2_1)/pin(Q0)/function: 'IQ0' against 'IQ1'}}}

test compare-twice {two groups under one key fail} -body {
    set twice [variant twice {{when : "CLK";} CLK !CLK}]
    lassign [compare $twice $twice] status output
    list $status [regexp -all -line -inline {^  twice.*} $output]
} -result {1 {{  twice in the old file: cell(pipit_mbdff2_1)/leakage_power(when !CLK)} {  twice in the new file: cell(pipit_mbdff2_1)/leakage_power(when !CLK)}}}

test compare-unknown-table {a table of no known kind fails in both files alike} -body {
    set skew [variant skew {setup_rising setup_rising skew_rising}]
    lassign [compare $skew $skew] status output
    list $status [regexp -line -inline {^  no tolerance.*} $output]
} -result {1 {{  no tolerance for table: cell(pipit_mbdff2_1)/pin(D0)/timing(CLK,skew_rising)/rise_constraint}}}

# UNITS
test compare-time-unit {the absolute bound is read in the library's time_unit} -body {
    set old [variant ps_old {time_unit 1ns 1ps}]
    set new [variant ps_new {time_unit 1ns 1ps {cell_rise (} 0.0500000 0.9400000}]
    set bad [variant ps_bad {time_unit 1ns 1ps {cell_rise (} 0.0500000 1.0600000}]
    lassign [compare $old $new] good_status good_output
    lassign [compare $old $bad] bad_status bad_output
    list $good_status [lindex [kind_line $good_output delay] 2] $bad_status [lindex [kind_line $bad_output delay] 5]
} -result {0 {0.89 ps} 1 FAIL}

test compare-time-unit-differs {libraries in different time units fail} -body {
    lassign [compare $base [variant ps {time_unit 1ns 1ps}]] status output
    list $status [regexp -line -inline {^  differs.*} $output]
} -result {1 {{  differs: time_unit: '1ns' against '1ps'}}}

test compare-time-unit-missing {a library without time_unit fails} -body {
    set none [variant none {{time_unit : "1ns";} {time_unit : "1ns";} {}}]
    lassign [compare $none $none] status output
    list $status [last_line $output]
} -result {1 {compare: FAIL, library has no time_unit}}

# UNREADABLE INPUT
test compare-not-a-number {a value that is not a number fails} -body {
    lassign [compare $base [variant nan {{cell_rise (} 0.0500000 NaN}]] status output
    list $status [regexp -line -inline {^  not a number.*} $output]
} -result [list 1 [list "  not a number: $q0/cell_rise\[1,1\]: 'NaN'"]]

test compare-not-a-number-scalar {a scalar entry that is not a number fails} -body {
    lassign [compare $base [variant scalar {{pin ("D0")} 0.0030000 0.003x}]] status output
    list $status [regexp -line -inline {^  not a number.*} $output]
} -result {1 {{  not a number: cell(pipit_mbdff2_1)/pin(D0)/capacitance: '0.003x'}}}

test compare-unreadable-table {a table that libread refuses fails} -body {
    lassign [compare $base [variant word {{cell_fall (} 0.0700000 abc}]] status output
    list $status [regexp -line -inline {^  cannot read table.*} $output]
} -result [list 1 [list "  cannot read table in the new file: $q0/cell_fall: Liberty: 'abc' is not a number"]]

test compare-garbled {a garbled file fails, old or new} -body {
    set garbled [file join $cases compare_garbled.lib]
    lassign [compare $base $garbled] new_status new_output
    lassign [compare $garbled $base] old_status old_output
    list $new_status [string match "compare: FAIL, cannot read $garbled: Liberty: *" [last_line $new_output]] \
        $old_status [string match "compare: FAIL, cannot read $garbled: *" [last_line $old_output]]
} -result {1 1 1 1}

test compare-missing-file {a missing file fails, old or new} -body {
    set missing [file join [temporaryDirectory] no_such.lib]
    lassign [compare $base $missing] new_status new_output
    lassign [compare $missing $base] old_status old_output
    list $new_status [last_line $new_output] $old_status [last_line $old_output]
} -result [list 1 "compare: FAIL, no file [file join [temporaryDirectory] no_such.lib]" \
    1 "compare: FAIL, no file [file join [temporaryDirectory] no_such.lib]"]

test compare-usage {one file alone is refused} -body {
    compare $base
} -result {1 {usage: tclsh char/compare.tcl OLD_LIB NEW_LIB}}

test compare-make-without-old {make compare-liberty fails at once without OLD} -body {
    set code [catch {exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL -u OLD make --no-print-directory -C $root compare-liberty 2>@1} output]
    list $code [string match "*compare-liberty needs OLD=DIR*" $output]
} -result {1 1}

cleanupTests
