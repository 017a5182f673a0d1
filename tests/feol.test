package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root layout feol_check.tcl]
source $script

set cases [file join $root tests cases]
set kit_deck [file join $::env(PDK_ROOT) sky130A libs.tech klayout drc sky130A.lydrc]
set scratch [file join [pipit::feol::temp_dir] pipit_feol_test_[pid]]
file mkdir $scratch

proc case_text {} {
    pipit::feol::read_file [file join $::cases feol_two_items.lyrdb]
}

# The report of the case file with its text edited.
proc edited {from to} {
    set text [case_text]
    if {[string first $from $text] < 0} {
        error "the case file has no '$from'"
    }
    string map [list $from $to] $text
}

# One nfet drawn by Magic with its diffusion LEFT um left of the gate.
proc gate_gds {name left} {
    set gds [file join $::scratch $name.gds]
    exec env PIPIT_FEOL_LEFT=$left PIPIT_FEOL_GDS=$gds \
        magic -dnull -noconsole -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc] \
        [file join $::cases feol_gate.tcl] < /dev/null > [file join $::scratch $name.magic.txt] 2>@1
    return $gds
}

proc run_script {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    list $code $output
}

# THE SWITCH

test feol-switched-on {the one FEOL line is set to true, its spacing and comment kept} -body {
    pipit::feol::switched_on "BEOL = true\nFEOL    = false # front-end-of-line checks\nOFFGRID = true"
} -result "BEOL = true\nFEOL    = true # front-end-of-line checks\nOFFGRID = true"

test feol-switched-kit-deck {the kit's deck has one switch, and it ends up true} -body {
    set text [pipit::feol::switched_on [pipit::feol::read_file $kit_deck]]
    list [regexp -all -line {^FEOL\s*=\s*true\M} $text] [regexp -all -line {^FEOL\s*=\s*false\M} $text]
} -result {1 0}

test feol-switched-none {a deck without the switch is refused} -body {
    pipit::feol::switched_on "FEOL = true\nBEOL = true"
} -returnCodes error -result {the deck has 0 lines 'FEOL = false', not one}

test feol-switched-two {a deck with two switches is refused} -body {
    pipit::feol::switched_on "FEOL = false\nFEOL = false"
} -returnCodes error -result {the deck has 2 lines 'FEOL = false', not one}

test feol-switched-longer-word {a longer word after the equals sign is not the switch} -body {
    pipit::feol::switched_on "FEOL = falsely"
} -returnCodes error -result {the deck has 0 lines 'FEOL = false', not one}

# READING A REPORT

test feol-read-case {top cell, declared categories and items of the case file} -body {
    set report [pipit::feol::read_report [case_text]]
    list [dict get $report top] [dict get $report declared] [lmap item [dict get $report items] {lindex $item 0}]
} -result {cell_a {poly.4 poly.7 poly.8} {poly.7 poly.4 poly.7}}

test feol-read-empty-items {a report with an empty items section has no item} -body {
    set text [case_text]
    regsub {<items>.*</items>} $text "<items>\n </items>" text
    dict get [pipit::feol::read_report $text] items
} -result {}

test feol-read-self-closed-items {a report with <items/> has no item} -body {
    set text [case_text]
    regsub {<items>.*</items>} $text "<items/>" text
    dict get [pipit::feol::read_report $text] items
} -result {}

test feol-read-garbled {text that is not a report is refused} -body {
    pipit::feol::read_report "klayout: cannot open input"
} -returnCodes error -result {not a KLayout report database}

test feol-read-empty {an empty file is refused} -body {
    pipit::feol::read_report ""
} -returnCodes error -result {not a KLayout report database}

test feol-read-cut-off-file {a report cut off inside its items is refused} -body {
    set text [case_text]
    pipit::feol::read_report [string range $text 0 [expr {[string last "</item>" $text] - 1}]]
} -returnCodes error -result {not a KLayout report database}

test feol-read-cut-off-item {an item that is never closed is refused} -body {
    pipit::feol::read_report [edited "</values>\n  </item>\n  <item>\n   <tags/>\n   <category>'poly.4'</category>" "</values>\n  <item>\n   <tags/>\n   <category>'poly.4'</category>"]
} -returnCodes error -result {the report's items section is cut off (3 items opened, 2 closed)}

test feol-read-no-top {a report without its top cell is refused} -body {
    pipit::feol::read_report [edited "<top-cell>cell_a</top-cell>" ""]
} -returnCodes error -result {the report names no top cell}

test feol-read-no-categories {a report without its categories is refused} -body {
    set text [case_text]
    regsub {<categories>.*</categories>} $text "" text
    pipit::feol::read_report $text
} -returnCodes error -result {the report has no categories section}

test feol-read-no-items {a report without its items section is refused} -body {
    set text [case_text]
    regsub {<items>.*</items>} $text "" text
    pipit::feol::read_report $text
} -returnCodes error -result {the report has no items section}

test feol-read-undeclared {an item in a category the report does not declare is refused} -body {
    pipit::feol::read_report [edited "<category>'poly.4'</category>" "<category>'poly.9'</category>"]
} -returnCodes error -result {an item of the report is in category 'poly.9', which the report does not declare}

test feol-read-no-category {an item without a category is refused} -body {
    pipit::feol::read_report [edited "<category>'poly.4'</category>" ""]
} -returnCodes error -result {an item of the report has no category}

test feol-read-no-value {an item without a value is refused} -body {
    pipit::feol::read_report [edited "<value>edge-pair: (5.68,1.83;5.68,1.94)|(5.665,1.865;5.665,1.94)</value>" ""]
} -returnCodes error -result {an item of the report in category 'poly.4' has no value}

# JUDGING

test feol-judge-case {each category's count and first place, in the order met, then the verdict} -body {
    pipit::feol::judge [pipit::feol::read_report [case_text]] cell_a
} -result [list 0 [list \
    "cell_a poly.7: 2, first at polygon: (0.995,1.83;0.995,2.05;1.07,2.05;1.07,1.83)" \
    "cell_a poly.4: 1, first at edge-pair: (5.68,1.83;5.68,1.94)|(5.665,1.865;5.665,1.94)" \
    "FAIL cell_a: 3 items in the kit's deck with front-end rules"]]

test feol-judge-first-both-orders {the first place is the first item met, with the two items in either order} -body {
    set report [pipit::feol::read_report [case_text]]
    set items [dict get $report items]
    set one [lindex $items 0]
    set other [list poly.7 {polygon: (3.01,1.83;3.01,2.05;3.085,2.05;3.085,1.83)}]
    list [lindex [pipit::feol::judge [dict replace $report items [list $one $other]] cell_a] 1 0] \
        [lindex [pipit::feol::judge [dict replace $report items [list $other $one]] cell_a] 1 0]
} -result [list \
    "cell_a poly.7: 2, first at polygon: (0.995,1.83;0.995,2.05;1.07,2.05;1.07,1.83)" \
    "cell_a poly.7: 2, first at polygon: (3.01,1.83;3.01,2.05;3.085,2.05;3.085,1.83)"]

test feol-judge-clean {a report without items passes} -body {
    set report [dict replace [pipit::feol::read_report [case_text]] items {}]
    pipit::feol::judge $report cell_a
} -result [list 1 [list "PASS cell_a: no item in 3 categories of the kit's deck with front-end rules"]]

test feol-judge-other-cell {a report of another cell is refused} -body {
    pipit::feol::judge [pipit::feol::read_report [case_text]] cell_b
} -returnCodes error -result {the report is of cell 'cell_a', not 'cell_b'}

test feol-judge-no-front-end {a report that declares no poly.7 is refused, even without items} -body {
    set report [dict replace [pipit::feol::read_report [case_text]] items {} declared {poly.4 poly.8}]
    pipit::feol::judge $report cell_a
} -returnCodes error -result {the report declares no category poly.7, so the front-end rules did not run}

# THE DECK ON A DRAWN GATE

test feol-check-at-limit {diffusion 0.25 um beyond the gate passes} -body {
    pipit::feol::check $kit_deck [file join $scratch reports] [gate_gds gate_at_limit 0.25]
} -result [list 1 [list "PASS gate_at_limit: no item in 381 categories of the kit's deck with front-end rules"]]

test feol-check-just-past {diffusion 0.245 um beyond the gate fails on poly.7} -body {
    pipit::feol::check $kit_deck [file join $scratch reports] [gate_gds gate_just_past 0.245]
} -result [list 0 [list \
    "gate_just_past poly.7: 1, first at polygon: (-0.245,0;-0.245,0.42;0,0.42;0,0)" \
    "FAIL gate_just_past: 1 items in the kit's deck with front-end rules"]]

test feol-check-missing-gds {a GDS that is not there fails} -body {
    pipit::feol::check $kit_deck [file join $scratch reports] [file join $scratch no_such.gds]
} -returnCodes error -result "no file [file join $scratch no_such.gds]"

test feol-check-missing-deck {a deck that is not there fails} -body {
    pipit::feol::check [file join $scratch no_such.lydrc] [file join $scratch reports] [file join $scratch gate_at_limit.gds]
} -returnCodes error -result "no file [file join $scratch no_such.lydrc]"

test feol-check-garbled-gds {a GDS that is not a layout fails} -body {
    set gds [file join $scratch garbled.gds]
    set handle [open $gds w]
    puts $handle "not a layout"
    close $handle
    pipit::feol::check $kit_deck [file join $scratch reports] $gds
} -returnCodes error -match glob -result "klayout stopped on [file join $scratch garbled.gds]: *"

test feol-check-leaves-no-copy {the switched copy of the deck is removed after the run} -body {
    glob -nocomplain -directory [pipit::feol::temp_dir] pipit_feol_*.lydrc
} -result {}

# THE COMMAND

test feol-command-pass {the command exits 0 on a clean cell} -body {
    lindex [run_script $kit_deck [file join $scratch reports] [file join $scratch gate_at_limit.gds]] 0
} -result 0

test feol-command-fail {the command exits 1 and says so on a cell with an item} -body {
    set result [run_script $kit_deck [file join $scratch reports] [file join $scratch gate_just_past.gds]]
    list [lindex $result 0] [lrange [split [lindex $result 1] \n] end-1 end]
} -result {1 {{front-end check failed} {child process exited abnormally}}}

test feol-command-no-klayout {the command fails where klayout is not on the path} -body {
    set empty [file join $scratch empty_bin]
    file mkdir $empty
    set code [catch {exec env PATH=$empty [info nameofexecutable] $script $kit_deck [file join $scratch reports] [file join $scratch gate_at_limit.gds] 2>@1} output]
    list $code $output
} -result {1 {front-end check failed: klayout is not installed
child process exited abnormally}}

test feol-command-usage {the command refuses a wrong count of arguments} -body {
    run_script $kit_deck
} -result {1 {usage: tclsh layout/feol_check.tcl DECK REPORT_DIR CELL.gds
child process exited abnormally}}

file delete -force $scratch
cleanupTests
