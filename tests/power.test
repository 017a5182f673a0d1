package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char tables.tcl]
source [file join $root char liberty.tcl]
source [file join $root char leak_check.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b)) + 1e-30}
}

proc fj {joules} {
    format %.6g [expr {$joules * 1e15}]
}

# STATES
test cells-states-count {every cell has one state for each reachable set of inputs and Q} -body {
    lmap cell {pipit_mbdff2_1 pipit_mbdff4_1 pipit_dedffrb_1 pipit_dedff_1} {llength [pipit::cells::states $cell]}
} -result {32 512 12 8}

test cells-states-order {a state lists the inputs in the kit's order, then each Q} -body {
    set states [pipit::cells::states pipit_mbdff2_1]
    list [lindex $states 0] [lindex $states 5] [lindex $states 31]
} -result {{CLK 0 D0 0 D1 0 Q0 0 Q1 0} {CLK 0 D0 0 D1 1 Q0 0 Q1 1} {CLK 1 D0 1 D1 1 Q0 1 Q1 1}}

test cells-states-reset {a reset held low leaves out every state with Q at 1} -body {
    set states [pipit::cells::states pipit_dedffrb_1]
    list [llength [lsearch -all -inline $states {* RESET_B 0 Q 1}]] [llength [lsearch -all -inline $states {* RESET_B 0 Q 0}]] \
        [llength [lsearch -all -inline $states {* RESET_B 1 *}]]
} -result {0 4 8}

test cells-when {a state reads as a Liberty 'when'} -body {
    pipit::cells::when [lindex [pipit::cells::states pipit_mbdff2_1] 5]
} -result {!CLK&!D0&D1&!Q0&Q1}

# STORAGE LEVELS
test cells-levels-clock-low {with CLK low the master nets follow D and the slave nets Q} -body {
    pipit::cells::storage_levels pipit_mbdff2_1 {CLK 0 D0 1 D1 0 Q0 0 Q1 1}
} -result {master_b0 1 master_n_b0 0 slave_b0 0 slave_n_b0 1 master_b1 0 master_n_b1 1 slave_b1 1 slave_n_b1 0}

test cells-levels-clock-high {with CLK high every net follows Q} -body {
    pipit::cells::storage_levels pipit_mbdff2_1 {CLK 1 D0 1 D1 0 Q0 0 Q1 1}
} -result {master_b0 0 master_n_b0 1 slave_b0 0 slave_n_b0 1 master_b1 1 master_n_b1 0 slave_b1 1 slave_n_b1 0}

test cells-levels-dual-edge {with CLK high the dual-edge cell's b latch follows D} -body {
    pipit::cells::storage_levels pipit_dedff_1 {CLK 1 D 1 Q 0}
} -result {a 0 an 1 b 1 bn 0 m 1}

test cells-levels-reset-asserted {storage levels with RESET_B low fail} -body {
    pipit::cells::storage_levels pipit_dedffrb_1 {CLK 0 D 0 RESET_B 0 Q 0}
} -returnCodes error -result {cell 'pipit_dedffrb_1': storage levels with RESET_B asserted are not described}

test cells-levels-missing-pin {a state without a Q fails} -body {
    pipit::cells::storage_levels pipit_mbdff2_1 {CLK 0 D0 1 D1 0 Q0 0}
} -returnCodes error -result {cell 'pipit_mbdff2_1': the state has no level 0 or 1 for Q1}

test cells-levels-level-two {a level of 2 fails} -body {
    pipit::cells::storage_levels pipit_mbdff2_1 {CLK 0 D0 2 D1 0 Q0 0 Q1 1}
} -returnCodes error -result {cell 'pipit_mbdff2_1': the state has no level 0 or 1 for D0}

# LEAKAGE JUDGE
# Echoed values of a leakage run with every net at its rail, the supply
# current 'current' and each input source's current from 'inputs'.
proc leak_values {cell vdd states {current 1e-9} {inputs {}}} {
    set values [dict create]
    set index 0
    foreach state $states {
        set label [pipit::leakage::label $index]
        dict set values ${label}_i $current
        foreach pin [pipit::cells::inputs $cell] {
            set amps [expr {[dict exists $inputs $pin] ? [dict get $inputs $pin] : 0.0}]
            dict set values ${label}_i_[string tolower $pin] $amps
        }
        foreach {net level} [pipit::cells::storage_levels $cell $state] {
            dict set values ${label}_$net [expr {$level * $vdd}]
        }
        foreach pin [pipit::cells::outputs $cell] {
            dict set values ${label}_[string tolower $pin] [expr {[dict get $state $pin] * $vdd}]
        }
        incr index
    }
    return $values
}

set judged {{CLK 1 D0 0 D1 1 Q0 1 Q1 0} {CLK 0 D0 1 D1 0 Q0 0 Q1 1}}

test leakage-names {the names of a state are the supply, each input, each storage net and each Q} -body {
    set names [pipit::leakage::names pipit_mbdff2_1 [lrange [pipit::cells::states pipit_mbdff2_1] 0 0]]
    list $names [llength [pipit::leakage::names pipit_mbdff2_1 [pipit::cells::states pipit_mbdff2_1]]]
} -result {{s000_i s000_i_clk s000_i_d0 s000_i_d1 s000_master_b0 s000_master_n_b0 s000_slave_b0 s000_slave_n_b0 s000_master_b1 s000_master_n_b1 s000_slave_b1 s000_slave_n_b1 s000_q0 s000_q1} 448}

test leakage-names-judged {the judge reads exactly the names that the deck echoes} -body {
    set states [pipit::cells::states pipit_mbdff2_1]
    expr {[lsort [dict keys [leak_values pipit_mbdff2_1 1.8 $states]]] eq [lsort [pipit::leakage::names pipit_mbdff2_1 $states]]}
} -result 1

test leakage-judge-power {the power adds VDD times the current of every input at 1} -body {
    set values [leak_values pipit_mbdff2_1 1.8 $judged 1e-9 {CLK 2e-12 D0 7e-12 D1 3e-12}]
    lmap power [pipit::leakage::judge pipit_mbdff2_1 1.8 $judged $values] {format %.5g $power}
} -result {1.809e-09 1.8126e-09}

test leakage-judge-listing-just-past {21 problems list the first 20 and say so} -body {
    set states [lrange [pipit::cells::states pipit_mbdff2_1] 0 20]
    catch {pipit::leakage::judge pipit_mbdff2_1 1.8 $states [leak_values pipit_mbdff2_1 1.8 $states 3e-9]} message
    set lines [split $message \n]
    list [lindex $lines 0] [llength $lines]
} -result {{leakage of pipit_mbdff2_1: 21 problems, the first 20 listed} 21}

test leakage-judge-listing-at-limit {20 problems list every one} -body {
    set states [lrange [pipit::cells::states pipit_mbdff2_1] 0 19]
    catch {pipit::leakage::judge pipit_mbdff2_1 1.8 $states [leak_values pipit_mbdff2_1 1.8 $states 3e-9]} message
    set lines [split $message \n]
    list [lindex $lines 0] [llength $lines]
} -result {{leakage of pipit_mbdff2_1: 20 problems} 21}

test leakage-judge-q-flipped {a Q at the other rail fails} -body {
    set values [leak_values pipit_mbdff2_1 1.8 $judged]
    dict set values s000_q0 0.0
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged $values
} -returnCodes error -result "leakage of pipit_mbdff2_1: 1 problems\nCLK&!D0&D1&Q0&!Q1: q0 is at 0 V, not within 10% of 1.8 V"

test leakage-judge-slave-flipped {a slave net at the other rail fails} -body {
    set values [leak_values pipit_mbdff2_1 1.8 $judged]
    dict set values s001_slave_b1 0.0
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged $values
} -returnCodes error -match glob -result {*!CLK&D0&!D1&!Q0&Q1: slave_b1 is at 0 V*}

test leakage-judge-low-net-just-past {a net at 0 just past 10% of VDD fails} -body {
    set values [leak_values pipit_mbdff2_1 1.8 $judged]
    dict set values s000_master_n_b0 0.181
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged $values
} -returnCodes error -match glob -result {*master_n_b0 is at 0.181 V, not within 10% of 0 V}

test leakage-judge-high-net-just-past {a net at VDD just past 10% of VDD below it fails} -body {
    set values [leak_values pipit_mbdff2_1 1.8 $judged]
    dict set values s000_slave_b0 1.619
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged $values
} -returnCodes error -match glob -result {*slave_b0 is at 1.619 V, not within 10% of 1.8 V}

test leakage-judge-nets-just-inside {nets just inside 10% of VDD pass} -body {
    set values [leak_values pipit_mbdff2_1 1.8 $judged]
    dict set values s000_master_n_b0 0.179
    dict set values s000_slave_b0 1.621
    llength [pipit::leakage::judge pipit_mbdff2_1 1.8 $judged $values]
} -result 2

test leakage-judge-current-just-past {a current just past 1 nA a bit fails} -body {
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [leak_values pipit_mbdff2_1 1.8 $judged 2.001e-9]
} -returnCodes error -match glob -result {*the cell draws 2.001e-09 A, over 2e-09 A for 2 bits*}

test leakage-judge-current-just-under {a current just under 1 nA a bit passes} -body {
    lmap power [pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [leak_values pipit_mbdff2_1 1.8 $judged 1.999e-9]] {format %.5g $power}
} -result {3.5982e-09 3.5982e-09}

test leakage-judge-current-zero {a supply current of zero fails} -body {
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [leak_values pipit_mbdff2_1 1.8 $judged 0.0]
} -returnCodes error -match glob -result {*the supply current is 0 A, not above zero*}

test leakage-judge-current-negative {a negative supply current fails} -body {
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [leak_values pipit_mbdff2_1 1.8 $judged -1e-12]
} -returnCodes error -match glob -result {*the supply current is -1e-12 A, not above zero*}

test leakage-judge-missing-level {a missing level fails} -body {
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [dict remove [leak_values pipit_mbdff2_1 1.8 $judged] s001_master_b0]
} -returnCodes error -result {leakage: no level s001_master_b0}

test leakage-judge-missing-current {a missing supply current fails} -body {
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [dict remove [leak_values pipit_mbdff2_1 1.8 $judged] s000_i]
} -returnCodes error -result {leakage: no current s000_i}

test leakage-judge-missing-input {a missing input-source current fails} -body {
    pipit::leakage::judge pipit_mbdff2_1 1.8 $judged [dict remove [leak_values pipit_mbdff2_1 1.8 $judged] s001_i_d1]
} -returnCodes error -result {leakage: no current s001_i_d1}

# LEAKAGE GROUPS
test leakage-figures {the figures hold the count of states and each power} -body {
    pipit::leakage::figures {a b} {1e-12 2e-12}
} -result {states 2 power {1e-12 2e-12}}

# A leakage family's figures written, read back and merged as the Liberty
# writer takes them, with state k at (k + 1) pW.
proc leakage_merged {cell} {
    set states [pipit::cells::states $cell]
    set powers [lmap index [pipit::cells::range [llength $states]] {expr {($index + 1) * 1e-12}}]
    set text [join [pipit::liberty::figure_lines [pipit::leakage::figures $states $powers]] \n]
    set merged [dict create]
    dict for {name value} [pipit::spice::read_figures $text] {
        dict set merged leakage_$name $value
    }
    return $merged
}

test leakage-groups {every state keeps its power and 'when', and the mean is over the states} -body {
    lassign [pipit::leakage::groups pipit_mbdff2_1 [leakage_merged pipit_mbdff2_1]] groups mean
    list [llength $groups] [lindex $groups 0] [format %.4g [lindex $groups end]] [format %.4g $mean]
} -result {64 !CLK&!D0&!D1&!Q0&!Q1 3.2e-11 1.65e-11}

test leakage-groups-one-short {figures with one state too few fail} -body {
    pipit::leakage::groups pipit_mbdff2_1 [dict replace [leakage_merged pipit_mbdff2_1] leakage_states 31]
} -returnCodes error -result {pipit_mbdff2_1: the leakage figures do not hold the 32 states of the description}

test leakage-groups-one-over {figures with one state too many fail} -body {
    pipit::leakage::groups pipit_mbdff2_1 [dict replace [leakage_merged pipit_mbdff2_1] leakage_states 33]
} -returnCodes error -result {pipit_mbdff2_1: the leakage figures do not hold the 32 states of the description}

test leakage-groups-no-count {figures without a count of states fail} -body {
    pipit::leakage::groups pipit_mbdff2_1 [dict remove [leakage_merged pipit_mbdff2_1] leakage_states]
} -returnCodes error -result {pipit_mbdff2_1: the leakage figures do not hold the 32 states of the description}

test leakage-groups-missing-power {a missing power fails} -body {
    pipit::leakage::groups pipit_mbdff2_1 [dict remove [leakage_merged pipit_mbdff2_1] leakage_power_31]
} -returnCodes error -result {missing figure leakage_power_31}

# LEAKAGE PER BIT
test leakage-per-bit-worst-last {the worse state is taken when it comes last} -body {
    lassign [pipit::leakage::per_bit {CLK 3e-9 !CLK 5e-9} 2] mean worst when
    list [format %.4g $mean] [format %.4g $worst] $when
} -result {2e-09 2.5e-09 !CLK}

test leakage-per-bit-worst-first {the worse state is taken when it comes first} -body {
    lassign [pipit::leakage::per_bit {!CLK 5e-9 CLK 3e-9} 2] mean worst when
    list [format %.4g $mean] [format %.4g $worst] $when
} -result {2e-09 2.5e-09 !CLK}

test leakage-per-bit-equal {of two equal worst states the first is kept} -body {
    lindex [pipit::leakage::per_bit {CLK 5e-9 !CLK 5e-9} 2] 2
} -result CLK

test leakage-per-bit-odd {a state without its power fails} -body {
    pipit::leakage::per_bit {CLK 3e-9 !CLK} 2
} -returnCodes error -result {leakage per bit: no states, or a state without its power}

test leakage-per-bit-empty {no states fail} -body {
    pipit::leakage::per_bit {} 2
} -returnCodes error -result {leakage per bit: no states, or a state without its power}

test leakage-per-bit-garbled {a power that is not a number fails} -body {
    pipit::leakage::per_bit {CLK 3e-9 !CLK high} 2
} -returnCodes error -result {leakage per bit: !CLK has power 'high', not a positive number}

test leakage-per-bit-zero {a power of zero fails} -body {
    pipit::leakage::per_bit {CLK 3e-9 !CLK 0.0} 2
} -returnCodes error -result {leakage per bit: !CLK has power '0.0', not a positive number}

test leakage-per-bit-negative {a negative power fails} -body {
    pipit::leakage::per_bit {CLK -1e-12 !CLK 3e-9} 2
} -returnCodes error -result {leakage per bit: CLK has power '-1e-12', not a positive number}

test leakage-per-bit-no-bits {a count of zero bits fails} -body {
    pipit::leakage::per_bit {CLK 3e-9} 0
} -returnCodes error -result {leakage per bit: '0' is not a count of bits}

# LEAKAGE DECK
proc deck_lines {pattern deck} {
    lsearch -all -inline -regexp [split $deck \n] $pattern
}

test leakage-deck-gmin {the leakage deck sets gmin once} -body {
    set deck [pipit::leakage::deck pipit_mbdff2_1 1.8 "* header" {/cells/a.spice} [pipit::cells::states pipit_mbdff2_1]]
    deck_lines {^\.options gmin=} $deck
} -result {{.options gmin=1e-18}}

test leakage-deck-supplies {each copy of a deck of four has its own supply source} -body {
    set pipit::leakage::copies 4
    set deck [pipit::leakage::deck pipit_mbdff2_1 1.8 "* header" {/cells/a.spice} [pipit::cells::states pipit_mbdff2_1]]
    list [deck_lines {^vs[0-9]+ } $deck] [llength [deck_lines {^x[0-9]+ } $deck]] [llength [deck_lines {^dc vrel } $deck]]
} -cleanup {
    set pipit::leakage::copies 1
} -result {{{vs0 s0 0 1.8} {vs1 s1 0 1.8} {vs2 s2 0 1.8} {vs3 s3 0 1.8}} 4 8}

test leakage-deck-clamps {every storage net of every copy has a clamp to its own target} -body {
    set pipit::leakage::copies 4
    set deck [pipit::leakage::deck pipit_mbdff2_1 1.8 "* header" {/cells/a.spice} [pipit::cells::states pipit_mbdff2_1]]
    set nets [dict keys [pipit::cells::storage pipit_mbdff2_1]]
    set missing {}
    foreach copy {0 1 2 3} {
        foreach net $nets {
            set clamp "bk${copy}_$net x$copy.$net 0 I=(1-v(rel))*0.001*(v(x$copy.$net)-v(t${copy}_$net))"
            if {[lsearch -exact [split $deck \n] $clamp] < 0} {
                lappend missing $copy.$net
            }
        }
    }
    list [llength $nets] [llength [deck_lines {^bk} $deck]] $missing
} -cleanup {
    set pipit::leakage::copies 1
} -result {8 32 {}}

test leakage-deck-few-states {a deck of fewer states than copies has one copy a state} -body {
    set pipit::leakage::copies 4
    set deck [pipit::leakage::deck pipit_mbdff2_1 1.8 "* header" {/cells/a.spice} [lrange [pipit::cells::states pipit_mbdff2_1] 0 1]]
    list [llength [deck_lines {^vs[0-9]+ } $deck]] [llength [deck_lines {^dc vrel } $deck]]
} -cleanup {
    set pipit::leakage::copies 1
} -result {2 1}

test leakage-deck-reset {the leakage deck refuses a cell with reset} -body {
    pipit::leakage::deck pipit_dedffrb_1 1.8 "* header" {/cells/a.spice} [pipit::cells::states pipit_dedffrb_1]
} -returnCodes error -result {pipit_dedffrb_1: leakage decks set the storage of cells without reset or set only}

# POWER SCHEDULE AND PATTERN
test power-schedule {the half period is the ramp, the settling time and 30 ns a pF} -body {
    set schedule [pipit::power::schedule 0.3e-9 1e-15]
    lmap key {ramp half period start} {format %.4g [dict get $schedule $key]}
} -result {5e-10 3.03e-09 6.06e-09 1e-09}

test power-schedule-no-load {a load of zero is allowed} -body {
    format %.4g [dict get [pipit::power::schedule 0.3e-9 0] half]
} -result 3e-09

test power-schedule-load-just-below {a load just below zero fails} -body {
    pipit::power::schedule 0.3e-9 -1e-18
} -returnCodes error -result {power: slew and load are numbers not below zero, not '0.3e-9' '-1e-18'}

test power-schedule-garbled {a slew that is not a number fails} -body {
    pipit::power::schedule fast 1e-15
} -returnCodes error -result {power: slew and load are numbers not below zero, not 'fast' '1e-15'}

test power-schedule-zero-slew {a slew of zero fails} -body {
    pipit::power::schedule 0 1e-15
} -returnCodes error -result {a slew is a positive number, not '0'}

test power-pattern {each bit switches alone, then every bit together} -body {
    pipit::power::pattern pipit_mbdff2_1
} -result {{0 0 1 0 0 0 1 0} {0 0 0 0 1 0 1 0}}

test power-grid {the grid takes the first, middle and last slews and loads} -body {
    list [pipit::power::grid {1 2 3 4 5 6 7} {11 12 13 14 15 16 17}] [pipit::power::grid {1 2 3 4 5 6 7} {11 12 13 14 15 16}]
} -result {{{1 4 7} {11 14 17}} {{1 4 7} {11 13 16}}}

test power-grid-two {an index of two values fails, as it would repeat one} -body {
    pipit::power::grid {1 2} {11 12 13}
} -returnCodes error -result {power grid: the kit's slews hold 2 values, not 3 or more}

test power-grid-not-rising {an index that does not rise fails} -body {
    pipit::power::grid {1 2 3} {11 13 13}
} -returnCodes error -result {power grid: the kit's loads do not rise: 11 13 13}

test power-grid-garbled {a load that is no number fails} -body {
    pipit::power::grid {1 2 3} {11 x 13}
} -returnCodes error -result {power grid: the kit's loads do not rise: 11 x 13}

test power-grid-empty {an empty index fails} -body {
    pipit::power::grid {} {}
} -returnCodes error -match glob -result *

# POWER CHARGES
# Echoed values of a clocked point with every Q at its pattern's level.
# Cycle c integrates -c fC over its rising half and -c/2 fC over its
# falling half.
proc point_values {cell vdd label} {
    set values [dict create]
    for {set cycle 1} {$cycle < [pipit::power::cycles $cell]} {incr cycle} {
        dict set values ${label}_c${cycle}_rise [expr {-$cycle * 1e-15}]
        dict set values ${label}_c${cycle}_fall [expr {-$cycle * 0.5e-15}]
        foreach output [pipit::cells::outputs $cell] levels [pipit::power::pattern $cell] {
            dict set values ${label}_c${cycle}_[string tolower $output] [expr {[lindex $levels $cycle] * $vdd}]
        }
    }
    return $values
}

test power-point-charges {each half's charge is what the supply delivers} -body {
    set charges [pipit::power::point_charges pipit_mbdff2_1 1.8 p0_0 [point_values pipit_mbdff2_1 1.8 p0_0]]
    list [dict keys $charges] [format %.4g [dict get $charges 3 rise]] [format %.4g [dict get $charges 7 fall]]
} -result {{1 2 3 4 5 6 7} 3e-15 3.5e-15}

test power-point-q-wrong {a Q that did not rise with every bit fails} -body {
    set values [point_values pipit_mbdff2_1 1.8 p0_0]
    dict set values p0_0_c6_q1 0.0
    pipit::power::point_charges pipit_mbdff2_1 1.8 p0_0 $values
} -returnCodes error -result {power p0_0: Q1 is at 0 V after cycle 6, not within 10% of 1.8 V}

test power-point-q-just-past {a Q just past 10% of VDD from its level fails} -body {
    set values [point_values pipit_mbdff2_1 1.8 p0_0]
    dict set values p0_0_c3_q0 0.181
    pipit::power::point_charges pipit_mbdff2_1 1.8 p0_0 $values
} -returnCodes error -result {power p0_0: Q0 is at 0.181 V after cycle 3, not within 10% of 0 V}

test power-point-q-just-inside {a Q just inside 10% of VDD from its level passes} -body {
    set values [point_values pipit_mbdff2_1 1.8 p0_0]
    dict set values p0_0_c3_q0 0.179
    dict set values p0_0_c2_q0 1.621
    dict size [pipit::power::point_charges pipit_mbdff2_1 1.8 p0_0 $values]
} -result 7

test power-point-missing {a missing charge fails} -body {
    pipit::power::point_charges pipit_mbdff2_1 1.8 p0_0 [dict remove [point_values pipit_mbdff2_1 1.8 p0_0] p0_0_c4_fall]
} -returnCodes error -result {missing figure p0_0_c4_fall}

test power-data-events {each D rises and falls with CLK low, then with CLK high} -body {
    lassign [pipit::power::data_events pipit_mbdff2_1 0.03e-9] events clock stop
    set first [lindex $events 0]
    set high [lindex $events 4]
    list [llength $events] [lrange $first 0 2] [format %.4g [lindex $first 3]] [format %.4g [lindex $first 4]] \
        [format %.4g $clock] [lrange $high 0 2] [format %.4g [lindex $high 3]] [format %.4g $stop]
} -result {8 {0 0 rise} 1e-09 2.55e-09 7.2e-09 {1 0 rise} 8.75e-09 1.495e-08}

test power-data-events-abut {each event's window opens where the one before closed} -body {
    lassign [pipit::power::data_events pipit_mbdff2_1 0.03e-9] events clock stop
    set gaps {}
    foreach before [lrange $events 0 end-1] after [lrange $events 1 end] {
        lappend gaps [format %.4g [expr {[lindex $after 3] - [lindex $before 4]}]]
    }
    set gaps
} -result {0 0 0 1.55e-09 0 0 0}

proc data_values {label events {high 0.0}} {
    set values [dict create ${label}_q0_high $high ${label}_q1_high $high]
    set k 0
    foreach event $events {
        lassign $event level bit sense
        dict set values ${label}_l${level}_b${bit}_$sense [expr {-[incr k] * 1e-15}]
    }
    return $values
}

test power-data-charges {each D event keeps its charge and window} -body {
    lassign [pipit::power::data_events pipit_mbdff2_1 0.03e-9] events
    set charges [pipit::power::data_charges pipit_mbdff2_1 1.8 d0 $events [data_values d0 $events]]
    lmap charge [lrange $charges 0 1] {lassign $charge level bit sense value window; list $level $bit $sense [format %.4g $value] [format %.4g $window]}
} -result {{0 0 rise 1e-15 1.55e-09} {0 0 fall 2e-15 1.55e-09}}

test power-data-q-just-past {a Q just past 10% of VDD while only D moves fails} -body {
    lassign [pipit::power::data_events pipit_mbdff2_1 0.03e-9] events
    pipit::power::data_charges pipit_mbdff2_1 1.8 d0 $events [data_values d0 $events 0.181]
} -returnCodes error -result {power d0: Q0 reached 0.181 V while only D moved}

test power-data-q-just-inside {a Q just inside 10% of VDD while only D moves passes} -body {
    lassign [pipit::power::data_events pipit_mbdff2_1 0.03e-9] events
    llength [pipit::power::data_charges pipit_mbdff2_1 1.8 d0 $events [data_values d0 $events 0.179]]
} -result 8

test power-data-missing {a missing D charge fails} -body {
    lassign [pipit::power::data_events pipit_mbdff2_1 0.03e-9] events
    pipit::power::data_charges pipit_mbdff2_1 1.8 d0 $events [dict remove [data_values d0 $events] d0_l1_b1_fall]
} -returnCodes error -result {missing figure d0_l1_b1_fall}

# ENERGIES
# Merged figures of pipit_mbdff2_1 at one slew (0.5 ns) and one load
# (5 fF), with a half period of 5 ns and charges in fC. With 1 uW of
# leakage each half loses 5 fJ and each 2 ns D window 2 fJ.
proc energy_figures {} {
    set figures [dict create power_index_1_0 0.5e-9 power_index_2_0 5e-15 power_half_0_0 5e-9]
    foreach {cycle rise fall} {1 10 5  2 30 10  3 12 8  4 32 10  5 14 8  6 50 15  7 20 10} {
        dict set figures power_charge_0_0_c${cycle}_rise [expr {$rise * 1e-15}]
        dict set figures power_charge_0_0_c${cycle}_fall [expr {$fall * 1e-15}]
    }
    foreach {bit level sense charge} {0 0 rise 2  0 0 fall 1  0 1 rise 3  0 1 fall 1.5
                                      1 0 rise 2.5  1 0 fall 1  1 1 rise 4  1 1 fall 2} {
        dict set figures power_data_0_b${bit}_l${level}_${sense}_charge [expr {$charge * 1e-15}]
        dict set figures power_data_0_b${bit}_l${level}_${sense}_window 2e-9
    }
    return $figures
}

test power-energies-clock {the CLK entry is the quiet cycle's halves less leakage over each half} -body {
    set energy [pipit::power::energies pipit_mbdff2_1 1.8 [energy_figures] 1e-6]
    list [dict get $energy slews] [dict get $energy loads] [fj [lindex [dict get $energy clock rise] 0]] [fj [lindex [dict get $energy clock fall] 0]]
} -result {0.5e-9 5e-15 13 4}

test power-energies-outputs {a Q entry is its cycle less the quiet cycle, less C VDD squared where Q rises} -body {
    set energy [pipit::power::energies pipit_mbdff2_1 1.8 [energy_figures] 1e-6]
    lmap {bit part} {0 rise 0 fall 1 rise 1 fall} {fj [lindex [dict get $energy outputs $bit $part] 0 0]}
} -result {28.8 9 32.4 12.6}

test power-energies-all {the cycles of every bit keep the quiet cycle and take n C VDD squared on the rise} -body {
    set energy [pipit::power::energies pipit_mbdff2_1 1.8 [energy_figures] 1e-6]
    list [fj [lindex [dict get $energy all rise] 0 0]] [fj [lindex [dict get $energy all fall] 0 0]]
} -result {74.6 44}

test power-energies-data {a D entry is its charge times VDD less leakage over its window} -body {
    set energy [pipit::power::energies pipit_mbdff2_1 1.8 [energy_figures] 1e-6]
    lmap {bit level part} {0 0 rise 0 1 rise 1 0 fall 1 1 fall} {fj [lindex [dict get $energy data $bit $level $part] 0]}
} -result {1.6 3.4 -0.2 1.6}

test power-energies-leakage-cancels {leakage leaves the Q entries unchanged} -body {
    set with [pipit::power::energies pipit_mbdff2_1 1.8 [energy_figures] 1e-6]
    set without [pipit::power::energies pipit_mbdff2_1 1.8 [energy_figures] 0.0]
    set entries {}
    foreach energy [list $with $without] {
        lappend entries [lmap {bit part} {0 rise 0 fall 1 rise 1 fall} {fj [lindex [dict get $energy outputs $bit $part] 0 0]}]
    }
    list {*}$entries [fj [expr {[lindex [dict get $without clock rise] 0] - [lindex [dict get $with clock rise] 0]}]]
} -result {{28.8 9 32.4 12.6} {28.8 9 32.4 12.6} 5}

test power-energies-missing-charge {a missing charge fails} -body {
    pipit::power::energies pipit_mbdff2_1 1.8 [dict remove [energy_figures] power_charge_0_0_c5_fall] 1e-6
} -returnCodes error -result {missing figure power_charge_0_0_c5_fall}

test power-energies-missing-half {a missing half period fails} -body {
    pipit::power::energies pipit_mbdff2_1 1.8 [dict remove [energy_figures] power_half_0_0] 1e-6
} -returnCodes error -result {missing figure power_half_0_0}

test power-energies-missing-window {a missing D window fails} -body {
    pipit::power::energies pipit_mbdff2_1 1.8 [dict remove [energy_figures] power_data_0_b1_l1_rise_window] 1e-6
} -returnCodes error -result {missing figure power_data_0_b1_l1_rise_window}

test power-energies-missing-index {a missing slew index fails} -body {
    pipit::power::energies pipit_mbdff2_1 1.8 [dict remove [energy_figures] power_index_1_0] 1e-6
} -returnCodes error -result {no figure power_index_1_0}

# SUM CHECK
# tests/cases/power_sum.lib gives, at 0.5 ns and 5 fF (grid point 1 1),
# 28 fJ with every Q rising and 16 fJ with every Q falling.
proc sum_check {cell rise fall {i 1} {j 1}} {
    set library [pipit::libread::parse [case power_sum.lib]]
    set rows {}
    foreach a {0 1} {
        set row {}
        foreach b {0 1} {
            lappend row [expr {$a == $i && $b == $j ? "@" : 1e-15}]
        }
        lappend rows $row
    }
    set energy [dict create slews {0.01e-9 0.5e-9} loads {0.5e-15 5e-15} \
        all [dict create rise [string map [list @ $rise] $rows] fall [string map [list @ $fall] $rows]]]
    set result [pipit::power::sum_check pipit_mbdff2_1 [pipit::libread::child $library cell $cell] $energy $i $j]
    lmap part {rise fall} {
        dict with result $part {
            list [fj $liberty] [fj $simulated] [format %.4f $error] $pass
        }
    }
}

test power-sum-check-agrees {CLK and every Q entry add up to the simulated cycles} -body {
    sum_check pipit_mbdff2_1 28e-15 16e-15
} -result {{28 28 0.0000 1} {16 16 0.0000 1}}

test power-sum-check-grid-point {the sum is read at the slew and load of its grid point} -body {
    lindex [sum_check pipit_mbdff2_1 14e-15 12e-15 1 0] 0
} -result {14 14 0.0000 1}

test power-sum-check-over-just-past {a sum just past 5% over the simulated cycles fails} -body {
    sum_check pipit_mbdff2_1 [expr {28e-15 / 1.051}] [expr {16e-15 / 1.051}]
} -result {{28 26.6413 0.0510 0} {16 15.2236 0.0510 0}}

test power-sum-check-under-just-past {a sum just past 5% under the simulated cycles fails} -body {
    sum_check pipit_mbdff2_1 [expr {28e-15 / 0.949}] [expr {16e-15 / 0.949}]
} -result {{28 29.5047 -0.0510 0} {16 16.8599 -0.0510 0}}

test power-sum-check-just-inside {sums just inside 5% on either side pass} -body {
    sum_check pipit_mbdff2_1 [expr {28e-15 / 1.049}] [expr {16e-15 / 0.951}]
} -result {{28 26.6921 0.0490 1} {16 16.8244 -0.0490 1}}

test power-sum-check-quiet-again {Q entries that hold the quiet cycle again fail} -body {
    sum_check quiet_again 28e-15 16e-15
} -result {{44 28 0.5714 0} {32 16 1.0000 0}}

test power-sum-check-two-clock-groups {a CLK pin with two internal_power groups without 'when' fails} -body {
    sum_check two_clock_groups 28e-15 16e-15
} -returnCodes error -result {Liberty: pin CLK has 2 internal_power groups from '', not one}

test power-sum-check-no-clock-group {a CLK pin without an internal_power group without 'when' fails} -body {
    sum_check no_clock_group 28e-15 16e-15
} -returnCodes error -result {Liberty: pin CLK has 0 internal_power groups from '', not one}

test power-sum-check-simulated-zero {a simulated cycle of zero energy fails} -body {
    sum_check pipit_mbdff2_1 28e-15 0.0
} -returnCodes error -result {pipit_mbdff2_1: the simulated cycle with every Q falling has 0.0 J, not above zero}

# TWO DECKS
proc two_decks {internal pin} {
    set result [pipit::power::two_decks [expr {$internal * 30e-15}] 30e-15 [expr {$pin * 6e-15}] 6e-15]
    lmap kind {internal pin} {
        dict with result $kind {
            list [format %.4f $difference] $pass
        }
    }
}

test power-two-decks-over-just-past {energies just past 3% over the method fail} -body {
    two_decks 1.031 1.031
} -result {{0.0310 0} {0.0310 0}}

test power-two-decks-under-just-past {energies just past 3% under the method fail} -body {
    two_decks 0.969 0.969
} -result {{-0.0310 0} {-0.0310 0}}

test power-two-decks-just-inside {energies just inside 3% on either side pass} -body {
    list [two_decks 1.029 0.971] [two_decks 0.971 1.029]
} -result {{{0.0290 1} {-0.0290 1}} {{-0.0290 1} {0.0290 1}}}

test power-two-decks-zero {an energy of zero fails} -body {
    pipit::power::two_decks 30e-15 30e-15 6e-15 0
} -returnCodes error -result {two decks: pin energy '0' is not a positive number}

test power-two-decks-negative {a negative energy fails} -body {
    pipit::power::two_decks -30e-15 30e-15 6e-15 6e-15
} -returnCodes error -result {two decks: internal energy '-30e-15' is not a positive number}

test power-two-decks-garbled {an energy that is not a number fails} -body {
    pipit::power::two_decks 30e-15 n/a 6e-15 6e-15
} -returnCodes error -result {two decks: internal energy 'n/a' is not a positive number}

# DC RUN COMPARISON
proc compare {figures dc} {
    lassign [pipit::leak_check::compare pipit_mbdff2_1 [dict merge {states 32} $figures] $dc] rows worst past
    list [lmap row $rows {lassign $row index when figure power difference; list $index [format %.4f $difference]}] $worst $past
}

test leak-check-compare-limit {differences just past 2% are listed and those just inside are not} -body {
    compare {power_0 1.021e-12 power_1 0.979e-12 power_2 1.019e-12 power_3 0.981e-12} {0 1e-12 1 1e-12 2 1e-12 3 1e-12}
} -result {{{0 0.0210} {1 -0.0210} {2 0.0190} {3 -0.0190}} 0 {!CLK&!D0&!D1&!Q0&!Q1 !CLK&!D0&!D1&!Q0&Q1}}

test leak-check-compare-largest-last {the largest difference is taken when it comes last} -body {
    lindex [compare {power_4 1.01e-12 power_9 0.95e-12} {4 1e-12 9 1e-12}] 1
} -result 9

test leak-check-compare-largest-first {the largest difference is taken when it comes first} -body {
    lindex [compare {power_4 0.95e-12 power_9 1.01e-12} {4 1e-12 9 1e-12}] 1
} -result 4

test leak-check-compare-row {a row holds the index, 'when', both figures and the difference} -body {
    lassign [pipit::leak_check::compare pipit_mbdff2_1 {power_5 1.1e-12} {5 1e-12}] rows
    lassign [lindex $rows 0] index when figure power difference
    list $index $when $figure $power [format %.4f $difference]
} -result {5 !CLK&!D0&D1&!Q0&Q1 1.1e-12 1e-12 0.1000}

test leak-check-compare-missing {a missing leakage figure fails} -body {
    compare {power_0 1e-12} {0 1e-12 1 1e-12}
} -returnCodes error -result {the leakage figures have no power_1}

test leak-check-compare-garbled {a leakage figure that is not a number fails} -body {
    compare {power_0 low} {0 1e-12}
} -returnCodes error -result {the leakage figure power_0 is not a positive number: 'low'}

test leak-check-compare-zero {a leakage figure of zero fails} -body {
    compare {power_0 0.0} {0 1e-12}
} -returnCodes error -result {the leakage figure power_0 is not a positive number: '0.0'}

test leak-check-compare-negative {a negative leakage figure fails} -body {
    compare {power_0 -1e-12} {0 1e-12}
} -returnCodes error -result {the leakage figure power_0 is not a positive number: '-1e-12'}

test leak-check-compare-empty {no DC figures fail} -body {
    compare {power_0 1e-12} {}
} -returnCodes error -result {no state to compare}

test leak-check-compare-repeated {a state the DC run holds twice fails} -body {
    compare {power_0 1e-12} {0 1e-12 0 1e-12}
} -returnCodes error -result {the DC run holds state 0 twice}

test leak-check-compare-dc-zero {a DC power of zero fails} -body {
    compare {power_0 1e-12} {0 0}
} -returnCodes error -result {the DC run's power of state 0 is not a positive number: '0'}

# DC RUN STATES AND SOURCES
test leak-check-parts {two parts split the states by the parity of their index} -body {
    set states [pipit::cells::states pipit_mbdff4_1]
    set out {}
    foreach part {0 1} {
        set pairs [pipit::leak_check::part_states pipit_mbdff4_1 $part 2]
        set indices [dict keys $pairs]
        set same [expr {[lmap index $indices {lindex $states $index}] eq [dict values $pairs]}]
        lappend out [llength $indices] [lrange $indices 0 2] [lindex $indices end] $same
    }
    set out
} -result {256 {0 2 4} 510 1 256 {1 3 5} 511 1}

test leak-check-parts-one {one part holds every state} -body {
    llength [pipit::leak_check::part_states pipit_mbdff2_1 0 1]
} -result 64

test leak-check-parts-just-past {part 2 of 2 fails} -body {
    pipit::leak_check::part_states pipit_mbdff4_1 2 2
} -returnCodes error -result {part 2 of 2 does not exist}

test leak-check-parts-none {no parts fail} -body {
    pipit::leak_check::part_states pipit_mbdff4_1 0 0
} -returnCodes error -result {part 0 of 0 does not exist}

test leak-check-parts-garbled {a part that is not a number fails} -body {
    pipit::leak_check::part_states pipit_mbdff4_1 first 2
} -returnCodes error -result {part first of 2 does not exist}

test leak-check-sources-clock-high {with CLK high in the state CLK rises once and stays, and D moves after} -body {
    pipit::leak_check::state_sources pipit_mbdff2_1 1.8 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}
} -result {vclk {[ 0 1.8 1.000000e-09 5.000000e-11 5.000000e-11 1.000000e+00 10 ]} vd0 {[ 1.8 0 2.000000e-09 5.000000e-11 5.000000e-11 1.000000e+00 10 ]} vd1 {[ 0 1.8 2.000000e-09 5.000000e-11 5.000000e-11 1.000000e+00 10 ]}}

test leak-check-sources-clock-low {with CLK low in the state CLK rises, falls and settles before D moves} -body {
    set sources [pipit::leak_check::state_sources pipit_mbdff2_1 1.8 {CLK 0 D0 1 D1 0 Q0 0 Q1 1}]
    lassign [lrange [dict get $sources vclk] 1 end-1] from to delay rise fall width
    set low [expr {$delay + $rise + $width + $fall}]
    set move [lindex [dict get $sources vd0] 3]
    list $sources [format %.4g $low] [expr {$low < $move}]
} -result {{vclk {[ 0 1.8 1.000000e-09 5.000000e-11 5.000000e-11 1.000000e-09 10 ]} vd0 {[ 0 1.8 3.000000e-09 5.000000e-11 5.000000e-11 1.000000e+00 10 ]} vd1 {[ 1.8 0 3.000000e-09 5.000000e-11 5.000000e-11 1.000000e+00 10 ]}} 2.1e-09 1}

# DC RUN POWERS
proc dc_values {label {current 1e-9} {q0 1.8}} {
    dict create ${label}_i $current ${label}_vclk 2e-12 ${label}_vd0 7e-12 ${label}_vd1 3e-12 ${label}_q0 $q0 ${label}_q1 0.0
}

test leak-check-powers {the power adds VDD times the current of every input at 1} -body {
    set powers [pipit::leak_check::powers pipit_mbdff2_1 1.8 {7 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}} [dc_values k007]]
    list [lindex $powers 0] [format %.5g [lindex $powers 1]]
} -result {7 1.809e-09}

test leak-check-powers-q-wrong {a Q that ended at the other rail fails} -body {
    pipit::leak_check::powers pipit_mbdff2_1 1.8 {7 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}} [dc_values k007 1e-9 0.0]
} -returnCodes error -result {DC run, CLK&!D0&D1&Q0&!Q1: Q0 ended at 0 V, not within 10% of 1.8 V}

test leak-check-powers-q-just-past {a Q just past 10% of VDD from its rail fails} -body {
    pipit::leak_check::powers pipit_mbdff2_1 1.8 {7 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}} [dc_values k007 1e-9 1.619]
} -returnCodes error -result {DC run, CLK&!D0&D1&Q0&!Q1: Q0 ended at 1.619 V, not within 10% of 1.8 V}

test leak-check-powers-current-zero {a supply current of zero fails} -body {
    pipit::leak_check::powers pipit_mbdff2_1 1.8 {7 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}} [dc_values k007 0.0]
} -returnCodes error -result {DC run, CLK&!D0&D1&Q0&!Q1: the supply current is 0 A, not above zero}

test leak-check-powers-current-negative {a negative supply current fails} -body {
    pipit::leak_check::powers pipit_mbdff2_1 1.8 {7 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}} [dc_values k007 -1e-15]
} -returnCodes error -result {DC run, CLK&!D0&D1&Q0&!Q1: the supply current is -1e-15 A, not above zero}

test leak-check-powers-missing {a missing input-source current fails} -body {
    pipit::leak_check::powers pipit_mbdff2_1 1.8 {7 {CLK 1 D0 0 D1 1 Q0 1 Q1 0}} [dict remove [dc_values k007] k007_vd1]
} -returnCodes error -result {missing figure k007_vd1}

# DC RUN DECK
test leak-check-deck-free {the DC deck sets no node, no initial condition and no clamp} -body {
    set deck [pipit::leak_check::deck pipit_mbdff2_1 1.8 "* header" {/cells/a.spice} [pipit::leak_check::part_states pipit_mbdff2_1 0 1]]
    list [llength [deck_lines {(?i)^\.nodeset} $deck]] [llength [deck_lines {(?i)^\.ic} $deck]] \
        [llength [deck_lines {(?i)^b} $deck]] [llength [deck_lines {v\(rel\)} $deck]] \
        [deck_lines {^\.options } $deck] [llength [deck_lines {^tran } $deck]]
} -result {0 0 0 0 {{.options gmin=1e-18 abstol=1e-16 reltol=1e-4 vntol=1e-9 method=gear}} 32}

test leak-check-deck-reset {the DC deck refuses a cell with reset} -body {
    pipit::leak_check::deck pipit_dedffrb_1 1.8 "* header" {/cells/a.spice} [pipit::leak_check::part_states pipit_dedffrb_1 0 1]
} -returnCodes error -result {pipit_dedffrb_1: the DC run clocks in cells without reset or set only}

# AGAINST THE KIT
# tests/cases/power_kit.lib: a 2-bit cell whose worst state (40 pW) comes
# last in one cell and first in the other, and a 1-bit cell. At 0.01 ns
# and 0.001 pF the 2-bit cell's clock is 40 fJ (20 a bit) and its Q 50 fJ
# a transition; the 1-bit cell's clock 40 fJ and its Q 15 fJ.
proc kit_case {ours} {
    set library [pipit::libread::parse [case power_kit.lib]]
    set rows [pipit::power::kit_rows [pipit::libread::child $library cell $ours] \
        [pipit::libread::child $library cell one_bit] 2 0.01 0.001]
    return [lmap row $rows {list [lindex $row 0] [format %.4g [lindex $row 1]] [format %.4g [lindex $row 2]]}]
}

test power-kit-rows-worst-last {the worst state is found when it comes last} -body {
    kit_case worst_last
} -result {{leakage_mean_per_bit 1.5e-11 8e-12} {leakage_worst_per_bit 2e-11 1e-11} {clock_energy_per_bit 2e-14 4e-14} {q_energy_per_transition 5e-14 1.5e-14}}

test power-kit-rows-worst-first {the worst state is found when it comes first} -body {
    kit_case worst_first
} -result {{leakage_mean_per_bit 1.5e-11 8e-12} {leakage_worst_per_bit 2e-11 1e-11} {clock_energy_per_bit 2e-14 4e-14} {q_energy_per_transition 5e-14 1.5e-14}}

test power-kit-rows-no-leakage {a cell without leakage groups fails} -body {
    set library [pipit::libread::parse [case power_sum.lib]]
    pipit::power::kit_rows [pipit::libread::child $library cell pipit_mbdff2_1] [pipit::libread::child $library cell pipit_mbdff2_1] 2 0.01 0.001
} -returnCodes error -result {leakage per bit: no states, or a state without its power}

# NGSPICE OUTPUT
# stderr goes to a file of its own, so a warning cannot split a figure line.
test spice-run-stderr-apart {stdout and stderr land in two files} -body {
    set folder [makeDirectory spice_run]
    set deck [join [list "* stderr apart" "v1 a 0 1" "r1 a 0 1k" ".control" "op" \
        "let small = 9.832161e-09" "echo \"@ small = \$&small\"" ".endc" ".end"] \n]
    set output [pipit::spice::run $folder $deck]
    list [dict get [pipit::spice::parse $output small] small] [file exists [file join $folder ngspice.err]]
} -cleanup {
    removeDirectory spice_run
} -result {9.83216e-9 1}

cleanupTests
