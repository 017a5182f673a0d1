package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study choice.tcl]

proc schematic {name bit} {
    makeFile "* $name: 2 D flip-flops on one clock, bit $bit; written by `make schematics` from study/bits/$bit.spice\n.subckt $name\n.ends\n" $name.spice
}

proc report_text {bit {figures {}}} {
    pipit::choice::report $bit [dict merge [dict create mbdff4_gate_met 1 mbdff4_chosen_$bit 1 mbdff4_estimate_ratio_50ps 0.3453] $figures]
}

# Both schematics and a report naming BIT; the problems of the check.
proc check {bit {drawn single_phase}} {
    set report [makeFile [report_text $bit] choice.txt]
    set paths [list [schematic cell_a $drawn] [schematic cell_b single_phase]]
    pipit::choice::check $report $paths
}

proc cleanup_files {} {
    foreach name {choice.txt cell_a.spice cell_b.spice} {
        removeFile $name
    }
}

# SCHEMATIC TITLE
test choice-schematic-title {the bit of a committed schematic is read from its title} -body {
    set path [makeFile "* pipit_mbdff4_1: 4 D flip-flops on one clock, bit keeper; written by `make schematics` from study/bits/keeper.spice\n.subckt x\n" schematic.spice]
    pipit::choice::schematic_bit $path
} -cleanup {
    removeFile schematic.spice
} -result keeper

test choice-schematic-no-title {a schematic without its title line fails} -body {
    set path [makeFile "* pipit_mbdff4_1\n.subckt x\n" schematic.spice]
    pipit::choice::schematic_bit $path
} -cleanup {
    removeFile schematic.spice
} -returnCodes error -match glob -result {*has no title line naming its bit}

test choice-schematic-missing {a missing schematic fails} -body {
    pipit::choice::schematic_bit [file join [makeDirectory nothing] cell.spice]
} -cleanup {
    removeDirectory nothing
} -returnCodes error -match glob -result {no schematic at*}

# REPORT
test choice-report-reads-back {a written report reads back with its bit and figures} -body {
    set path [makeFile [report_text single_phase] choice.txt]
    lassign [pipit::choice::read_report $path] bit figures
    list $bit [dict get $figures mbdff4_estimate_ratio_50ps] [dict size $figures]
} -cleanup {
    removeFile choice.txt
} -result {single_phase 0.3453 3}

test choice-report-first-line {the report begins by saying that make study writes it} -body {
    string match "# Written by `make study`*" [lindex [split [report_text single_phase] \n] 0]
} -result 1

test choice-report-bad-name {a bit name with other characters is refused} -body {
    pipit::choice::report "single phase" {}
} -returnCodes error -match glob -result {a bit is named*}

test choice-report-missing {a missing report fails} -body {
    pipit::choice::read_report [file join [makeDirectory nothing] choice.txt]
} -cleanup {
    removeDirectory nothing
} -returnCodes error -match glob -result {no study report at*}

test choice-report-no-first-line {a report without its first line fails} -body {
    set path [makeFile [join [lrange [split [report_text single_phase] \n] 1 end] \n] choice.txt]
    pipit::choice::read_report $path
} -cleanup {
    removeFile choice.txt
} -returnCodes error -match glob -result {*does not begin with the line that make study writes}

test choice-report-garbled-figure {a garbled figure line fails} -body {
    set path [makeFile "[report_text single_phase]\nkeeper_clk_to_q_ratio = high\n" choice.txt]
    pipit::choice::read_report $path
} -cleanup {
    removeFile choice.txt
} -returnCodes error -match glob -result {*garbled figure line*}

test choice-report-garbled-bit {a chosen line that is not one bit fails} -body {
    set path [makeFile [string map {"chosen = single_phase" "chosen = single_phase keeper"} [report_text single_phase]] choice.txt]
    pipit::choice::read_report $path
} -cleanup {
    removeFile choice.txt
} -returnCodes error -match glob -result {*garbled line: chosen = single_phase keeper}

test choice-report-no-bit {a report naming no bit fails} -body {
    set path [makeFile [string map {"chosen = single_phase\n" ""} [report_text single_phase]] choice.txt]
    pipit::choice::read_report $path
} -cleanup {
    removeFile choice.txt
} -returnCodes error -match glob -result {*names 0 chosen bits, not one}

test choice-report-two-bits {a report naming two bits fails} -body {
    set path [makeFile "[report_text single_phase]\nchosen = keeper\n" choice.txt]
    pipit::choice::read_report $path
} -cleanup {
    removeFile choice.txt
} -returnCodes error -match glob -result {*names 2 chosen bits, not one}

test choice-report-figures-disagree {a bit that its own figures did not choose fails} -body {
    set path [makeFile [string map {"chosen = single_phase" "chosen = keeper"} [report_text single_phase]] choice.txt]
    pipit::choice::read_report $path
} -cleanup {
    removeFile choice.txt
} -returnCodes error -match glob -result {*chooses keeper but its figures lack mbdff4_chosen_keeper = 1}

# CHECK
test choice-check-agrees {schematics made from the reported bit pass} -body {
    check single_phase
} -cleanup {
    cleanup_files
} -result {single_phase {}}

test choice-check-other-bit {a report naming another bit fails every schematic} -body {
    llength [lindex [check keeper] 1]
} -cleanup {
    cleanup_files
} -result 2

test choice-check-one-schematic-off {one schematic made from another bit fails} -body {
    lindex [check single_phase keeper] 1
} -cleanup {
    cleanup_files
} -match glob -result {{*cell_a.spice is made from bit keeper, but *choice.txt names single_phase; run make schematics}}

test choice-check-untitled-schematic {a schematic without its title fails the check} -body {
    set report [makeFile [report_text single_phase] choice.txt]
    pipit::choice::check $report [list [makeFile "* cell_a\n.subckt cell_a\n.ends\n" cell_a.spice]]
} -cleanup {
    removeFile choice.txt
    removeFile cell_a.spice
} -returnCodes error -match glob -result {*has no title line naming its bit}

test choice-check-exit {the check part exits non-zero on a report naming another bit} -body {
    set report [makeFile [report_text keeper] choice.txt]
    set code [catch {exec tclsh [file join $::root study study.tcl] choice $report [schematic cell_a single_phase]} message]
    list $code [string match "*is made from bit single_phase*names keeper*" $message]
} -cleanup {
    removeFile choice.txt
    removeFile cell_a.spice
} -result {1 1}

test choice-check-no-schematic-named {the check part refuses a run with no schematic} -body {
    set code [catch {exec tclsh [file join $::root study study.tcl] choice [file join $::root study choice.txt]} message]
    list $code [string match "usage:*" $message]
} -result {1 1}

test choice-committed {the committed report and schematics agree} -body {
    lindex [pipit::choice::check [file join $::root study choice.txt] \
        [list [file join $::root cells pipit_mbdff2_1.spice] [file join $::root cells pipit_mbdff4_1.spice]]] 1
} -result {}

cleanupTests
