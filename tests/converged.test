package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char liberty.tcl]
source [file join $root char converged.tcl]

set char_script [file join $root char char.tcl]
set sample [file join $root tests cases converged.lib]

proc sample_library {} {
    pipit::libread::parse [pipit::spice::slurp $::sample]
}

# Figures of one point of pipit_mbdff2_1 as a part prints them.
proc point_figures {clock data values} {
    set figures [dict create clock_slews_0 $clock data_slews_0 $data transients 14 wall_s 1.0]
    dict for {name value} $values {
        dict set figures $name $value
    }
    return $figures
}

proc verdicts {rows} {
    lmap row $rows {lindex $row end}
}

# Exit status and output of char.tcl.
proc char_run {args} {
    set code [catch {exec [info nameofexecutable] $::char_script {*}$args 2>@1} output options]
    if {!$code} {
        return [list 0 $output]
    }
    set status [dict get $options -errorcode]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}] $output]
}

# BOUND
test converged-share-past {just past 5% of the entry fails, in either direction} -body {
    set entry -161.8652e-12
    list [lindex [pipit::converged::judge $entry [expr {$entry + 8.09e-12}]] 0] \
        [lindex [pipit::converged::judge $entry [expr {$entry + 8.10e-12}]] 0] \
        [lindex [pipit::converged::judge $entry [expr {$entry - 8.09e-12}]] 0] \
        [lindex [pipit::converged::judge $entry [expr {$entry - 8.10e-12}]] 0]
} -result {pass FAIL pass FAIL}

test converged-floor-past {just past 2 ps fails where 5% is narrower} -body {
    set entry -13.2e-12
    list [lindex [pipit::converged::judge $entry -11.21e-12] 0] \
        [lindex [pipit::converged::judge $entry -11.19e-12] 0] \
        [lindex [pipit::converged::judge $entry -15.19e-12] 0] \
        [lindex [pipit::converged::judge $entry -15.21e-12] 0]
} -result {pass FAIL pass FAIL}

test converged-bound-wider {the bound is the wider of 5% and 2 ps, whichever is larger} -body {
    list [format %.2f [expr {[pipit::converged::bound 100e-12] * 1e12}]] \
        [format %.2f [expr {[pipit::converged::bound 20e-12] * 1e12}]] \
        [format %.2f [expr {[pipit::converged::bound -100e-12] * 1e12}]]
} -result {5.00 2.00 5.00}

test converged-judge-garbled {a figure that is not a number fails} -body {
    pipit::converged::judge -1e-10 1.2e-10x
} -returnCodes error -result {'1.2e-10x' is not a number}

# AGAINST THE LIBERTY
test converged-entry-read {the entry of bit 1 at the slow clock edge is read from its own table} -body {
    set cell [pipit::libread::child [sample_library] cell pipit_mbdff2_1]
    list [format %.4f [expr {[pipit::converged::entry $cell pipit_mbdff2_1 hold rise 1 1.5e-9 0.01e-9] * 1e12}]] \
        [format %.4f [expr {[pipit::converged::entry $cell pipit_mbdff2_1 setup fall 0 0.01e-9 1.5e-9] * 1e12}]]
} -result {-153.3203 743.8965}

test converged-compare-rows {each bit is judged against its own entry} -body {
    set figures [point_figures 1.5e-9 0.01e-9 {
        hold_rise_c1p5_d0p01_b0 -1.447754e-10 hold_rise_c1p5_d0p01_b0_reference_b0 4.16e-10
        hold_rise_c1p5_d0p01_b1 -1.447754e-10 hold_rise_c1p5_d0p01_b1_reference_b1 4.15e-10}]
    set rows [pipit::converged::compare [sample_library] pipit_mbdff2_1 $figures]
    list [lmap row $rows {lindex $row 0}] [verdicts $rows]
} -result {{hold_rise_c1p5_d0p01_b0 hold_rise_c1p5_d0p01_b1} {FAIL FAIL}}

test converged-compare-pass {figures within the bound pass} -body {
    set figures [point_figures 1.5e-9 1.5e-9 {
        hold_fall_c1p5_d1p5_b0 -5.2e-10 hold_fall_c1p5_d1p5_b1 -5.5e-10}]
    verdicts [pipit::converged::compare [sample_library] pipit_mbdff2_1 $figures]
} -result {pass pass}

test converged-report-count {the report counts the failed entries} -body {
    lassign [pipit::converged::report pipit_mbdff2_1 {
        {setup_rise_c0p01_d0p01_b0 3.7e-10 3.8e-10 1e-11 1.85e-11 pass}
        {setup_rise_c0p01_d0p01_b1 3.7e-10 4.0e-10 3e-11 1.85e-11 FAIL}}] lines failed
    list [llength $lines] $failed [string match "*FAIL" [lindex $lines 1]]
} -result {2 1 1}

test converged-off-index {a slew that is not an index point fails} -body {
    pipit::converged::compare [sample_library] pipit_mbdff2_1 [point_figures 1.0e-9 0.01e-9 {hold_rise_c1_d0p01_b0 -1.5e-10}]
} -returnCodes error -match glob -result {*no index point at 1 ns*}

test converged-unknown-figure {a figure of a bit the cell lacks fails} -body {
    pipit::converged::compare [sample_library] pipit_mbdff2_1 [point_figures 1.5e-9 0.01e-9 {
        hold_rise_c1p5_d0p01_b0 -1.5e-10 hold_rise_c1p5_d0p01_b2 -1.5e-10}]
} -returnCodes error -result {pipit_mbdff2_1: figure 'hold_rise_c1p5_d0p01_b2' is not a constraint of the cell}

test converged-no-constraint {figures without a constraint fail} -body {
    pipit::converged::compare [sample_library] pipit_mbdff2_1 [point_figures 1.5e-9 0.01e-9 {}]
} -returnCodes error -result {pipit_mbdff2_1: no constraint in the figures}

test converged-no-slews {figures without their slews fail} -body {
    pipit::converged::compare [sample_library] pipit_mbdff2_1 [dict create hold_rise_c1p5_d0p01_b0 -1.5e-10]
} -returnCodes error -result {no figure clock_slews_0}

test converged-missing-arc {a Liberty without the hold arc fails} -body {
    set text [string map {hold_rising recovery_rising} [pipit::spice::slurp $::sample]]
    pipit::converged::compare [pipit::libread::parse $text] pipit_mbdff2_1 [point_figures 1.5e-9 0.01e-9 {
        hold_rise_c1p5_d0p01_b0 -1.5e-10}]
} -returnCodes error -match glob -result {*0 hold_rising arcs from CLK, not one}

test converged-missing-cell {a Liberty without the cell fails} -body {
    pipit::converged::compare [sample_library] pipit_mbdff4_1 [point_figures 1.5e-9 0.01e-9 {
        hold_rise_c1p5_d0p01_b0 -1.5e-10}]
} -returnCodes error -match glob -result {*0 groups cell(pipit_mbdff4_1)*}

# COMMAND
test converged-command-fails {the command exits 1 where an entry is past its bound} -setup {
    set path [makeFile "hold_rise_c1p5_d0p01_b0 = -1.447754e-10\nhold_rise_c1p5_d0p01_b1 = -1.53e-10\nclock_slews_0 = 1.5e-09\ndata_slews_0 = 1e-11\n" fails.txt]
} -body {
    lassign [char_run converged $sample pipit_mbdff2_1 $path] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    removeFile fails.txt
} -result {1 {pipit_mbdff2_1 against converged.lib: 1 of 2 entries within 5% or 2 ps of the finer run}}

test converged-command-passes {the command exits 0 where every entry holds} -setup {
    set path [makeFile "hold_rise_c1p5_d0p01_b0 = -1.60e-10\nclock_slews_0 = 1.5e-09\ndata_slews_0 = 1e-11\n" passes.txt]
} -body {
    lassign [char_run converged $sample pipit_mbdff2_1 $path] status output
    list $status [lindex [split $output \n] end]
} -cleanup {
    removeFile passes.txt
} -result {0 {pipit_mbdff2_1 against converged.lib: 1 of 1 entries within 5% or 2 ps of the finer run}}

test converged-command-garbled {a garbled figure line fails} -setup {
    set path [makeFile "hold_rise_c1p5_d0p01_b0 = about -160 ps\n" garbled.txt]
} -body {
    lassign [char_run converged $sample pipit_mbdff2_1 $path] status output
    list [expr {$status != 0}] [string match "*garbled figure line*" $output]
} -cleanup {
    removeFile garbled.txt
} -result {1 1}

test converged-command-missing {a missing figure file fails} -body {
    lassign [char_run converged $sample pipit_mbdff2_1 [file join [temporaryDirectory] none.txt]] status output
    list [expr {$status != 0}] [string match "*no figures at*" $output]
} -result {1 1}

test converged-point-kind {a point of an unknown kind fails before any run} -body {
    lassign [char_run point pipit_mbdff2_1 tt_025C_1v80 recovery rise 1.5 0.01 5 [temporaryDirectory]] status output
    list [expr {$status != 0}] [string match "*no constraint copy for recovery rise*" $output]
} -result {1 1}

test converged-point-step {a point with a step that is not a number fails before any run} -body {
    lassign [char_run point pipit_mbdff2_1 tt_025C_1v80 hold rise 1.5 0.01 fine [temporaryDirectory]] status output
    list [expr {$status != 0}] [string match "*not 'fine'*" $output]
} -result {1 1}

cleanupTests
