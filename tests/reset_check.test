package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root dual_edge reset_check.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc ps {value} {
    format %.4g [expr {$value * 1e12}]
}

# Bench figures as the reset and hold parts print them.
proc bench_text {{changes {}}} {
    set figures [dict create \
        reset_tt_delay_clk_high_r10ps_ps 290 \
        reset_tt_fall_transition_clk_high_r10ps_ps 80 \
        reset_tt_min_pulse_clk_low_r10ps_ps 200 \
        reset_tt_recovery_rise_c10ps_r10ps_ps -170 \
        reset_tt_removal_fall_c10ps_r10ps_ps 175 \
        hold_dedff_tt_rise_standing_dfall_c1500ps_d10ps_ps 14 \
        hold_dedff_tt_fall_switching_dfall_c1500ps_d10ps_ps 770]
    set figures [dict merge $figures $changes]
    set lines {}
    dict for {name value} $figures {
        lappend lines "$name = $value"
    }
    join $lines \n
}

# Deck measures of a cell that works just past every limit and fails short of it.
proc deck_values {{changes {}}} {
    dict merge [dict create delay 290e-12 transition 80e-12 \
        q_b1_end 1e-8 q_b2_end 1.8 q_b1_peak 1e-8 reference 390e-12 \
        q_c1_late 1.0 q_c2_late 0.0 q_c1_end 1.8 \
        q_d1_peak 0.001 q_d2_peak 1.8 q_e1_low 1.79 q_e2_low 0.0 \
        reference_f 930e-12 q_f1_late 1.6 q_f2_late 0.0 q_f1_low 1.79 q_f2_low 0.0] $changes
}

proc judged {{values {}} {text ""}} {
    if {$text eq ""} {
        set text [bench_text]
    }
    pipit::reset_check::judge [pipit::reset_check::limits $text] [deck_values $values] 1.8
}

# MARGINS
test reset-check-past-share {past a 100 ps limit by 5%} -body {
    ps [pipit::reset_check::past 100e-12]
} -result 105

test reset-check-past-least {past a 20 ps limit by the least margin of 5 ps} -body {
    ps [pipit::reset_check::past 20e-12]
} -result 25

test reset-check-short-share {30% short of a 100 ps limit} -body {
    ps [pipit::reset_check::short 100e-12]
} -result 70

test reset-check-short-least {short of a 14 ps limit by the least 10 ps} -body {
    ps [pipit::reset_check::short 14e-12]
} -result 4

test reset-check-negative-limit {a negative limit moves later past it and earlier short of it} -body {
    list [ps [pipit::reset_check::past -170e-12]] [ps [pipit::reset_check::short -170e-12]]
} -result {-161.5 -221}

# BENCH FIGURES
test reset-check-limits {every figure is read in seconds} -body {
    lmap {key value} [pipit::reset_check::limits [bench_text]] {list $key [ps $value]}
} -result {{delay 290} {transition 80} {pulse 200} {recovery -170} {removal 175} {hold 14} {switching 770}}

test reset-check-limits-missing {a missing bench figure fails} -body {
    pipit::reset_check::limits [join [lrange [split [bench_text] \n] 1 end] \n]
} -returnCodes error -result {missing figure reset_tt_delay_clk_high_r10ps_ps}

test reset-check-limits-garbled {a garbled bench line fails} -body {
    pipit::reset_check::limits "[bench_text]\nhold_dedff_tt_worst_ps = lots"
} -returnCodes error -match glob -result {garbled figure line: *}

test reset-check-limits-twice {a figure printed twice fails} -body {
    pipit::reset_check::limits "[bench_text]\nreset_tt_min_pulse_clk_low_r10ps_ps = 210"
} -returnCodes error -result {figure printed twice: reset_tt_min_pulse_clk_low_r10ps_ps}

test reset-check-pulse-not-positive {a minimum pulse of 0 ps fails} -body {
    pipit::reset_check::limits [bench_text {reset_tt_min_pulse_clk_low_r10ps_ps 0}]
} -returnCodes error -result {a minimum pulse must be positive, not 0.0}

test reset-check-hold-within-reach {a hold whose trials stay inside 2.5 ns fits the deck} -body {
    ps [dict get [pipit::reset_check::limits [bench_text {hold_dedff_tt_rise_standing_dfall_c1500ps_d10ps_ps 2380}]] hold]
} -result 2380

test reset-check-hold-past-reach {a hold whose trial past it lands beyond 2.5 ns does not fit} -body {
    pipit::reset_check::limits [bench_text {hold_dedff_tt_rise_standing_dfall_c1500ps_d10ps_ps 2390}]
} -returnCodes error -match glob -result {hold of 2390 ps does not fit the check deck*}

test reset-check-hold-short-past-reach {a negative hold whose trial short of it lands beyond 2.5 ns does not fit} -body {
    pipit::reset_check::limits [bench_text {hold_dedff_tt_rise_standing_dfall_c1500ps_d10ps_ps -1930}]
} -returnCodes error -match glob -result {hold of -1930 ps does not fit the check deck*}

test reset-check-params {the deck gets each limit just past and short of the bench} -body {
    pipit::reset_check::params [pipit::reset_check::limits [bench_text]] 1.8
} -result {.param vdd=1.8 pulse_pass=2.1e-10 pulse_fail=1.4e-10 recovery_pass=-1.615e-10 recovery_fail=-2.21e-10 removal_pass=1.8375e-10 removal_fail=1.225e-10 hold_pass=1.9e-11 hold_fail=4e-12 switching_pass=8.085e-10 switching_fail=5.39e-10}

# VERDICT
test reset-check-agrees {a cell that works past every limit and fails short of it passes} -body {
    judged
} -result {}

test reset-check-delay-within {a delay 4.9% off the bench passes} -body {
    judged {delay 304.2e-12}
} -result {}

test reset-check-delay-past {a delay 5.1% off the bench fails} -body {
    judged {delay 304.8e-12}
} -result {{delay: the deck reads 304.8 ps, the bench 290 ps}}

test reset-check-delay-low {a delay 5.1% under the bench fails too} -body {
    judged {delay 275.2e-12}
} -result {{delay: the deck reads 275.2 ps, the bench 290 ps}}

test reset-check-transition-least {a 20 ps transition 1.9 ps off passes and 2.1 ps off fails} -body {
    set text [bench_text {reset_tt_fall_transition_clk_high_r10ps_ps 20}]
    list [judged {transition 21.9e-12} $text] [judged {transition 22.1e-12} $text]
} -result {{} {{transition: the deck reads 22.1 ps, the bench 20 ps}}}

test reset-check-transition-doubled {a bench transition twice the deck's fails} -body {
    judged {transition 40e-12}
} -result {{transition: the deck reads 40 ps, the bench 80 ps}}

test reset-check-pulse-not-cleared {a pulse just past the limit that leaves Q just over 10% of VDD fails} -body {
    judged {q_b1_end 0.181}
} -result {{pulse: a RESET_B pulse of 210 ps did not clear Q}}

test reset-check-pulse-cleared-then-lost {Q rising again after the cleared pulse fails} -body {
    judged {q_b1_peak 0.2}
} -result {{pulse: a RESET_B pulse of 210 ps did not clear Q}}

test reset-check-pulse-short-clears {a pulse 30% short that still clears shows a bench limit too high} -body {
    judged {q_b2_end 0.179}
} -result {{pulse: a RESET_B pulse of 140 ps still cleared Q}}

test reset-check-recovery-late {a capture past 1.1 times the reference fails the trial past recovery} -body {
    judged {q_c1_late 0.89}
} -result {{recovery: RESET_B rising -161.5 ps before the edge did not capture in time}}

test reset-check-recovery-lost {a capture that does not hold fails the trial past recovery} -body {
    judged {q_c1_end 1.61}
} -result {{recovery: RESET_B rising -161.5 ps before the edge did not capture in time}}

test reset-check-recovery-short-captures {a capture in time 30% short of recovery fails} -body {
    judged {q_c2_late 0.9}
} -result {{recovery: RESET_B rising -221 ps before the edge still captured in time}}

test reset-check-removal-moves {Q moving just over 10% of VDD past removal fails} -body {
    judged {q_d1_peak 0.181}
} -result {{removal: RESET_B rising 183.8 ps after the edge let Q move}}

test reset-check-removal-short-holds {Q held 30% short of removal fails} -body {
    judged {q_d2_peak 0.179}
} -result {{removal: RESET_B rising 122.5 ps after the edge still held Q}}

test reset-check-hold-moves {Q dipping to 90% of VDD past the hold fails} -body {
    judged {q_e1_low 1.62}
} -result {{hold: D falling 19 ps after the edge moved Q}}

test reset-check-hold-short-steady {Q steady short of the hold fails} -body {
    judged {q_e2_low 1.621}
} -result {{hold: D falling 4 ps after the edge left Q in place}}

test reset-check-switching-late {a capture past 1.1 times the reference fails the trial past the switching hold} -body {
    judged {q_f1_late 0.89}
} -result {{switching hold: D falling 808.5 ps after the edge lost or slowed the capture}}

test reset-check-switching-lost {Q dipping just under 90% of VDD after the capture fails the trial past the switching hold} -body {
    judged {q_f1_low 1.619}
} -result {{switching hold: D falling 808.5 ps after the edge lost or slowed the capture}}

test reset-check-switching-short-late {a capture that is late 30% short of the switching hold is the expected failure} -body {
    judged {q_f2_late 0.89 q_f2_low 1.79}
} -result {}

test reset-check-switching-short-dips {a capture that dips 30% short of the switching hold is the expected failure} -body {
    judged {q_f2_late 1.6 q_f2_low 1.619}
} -result {}

test reset-check-switching-short-holds {a capture in time and steady 30% short of the switching hold fails} -body {
    judged {q_f2_late 1.6 q_f2_low 1.621}
} -result {{switching hold: D falling 539 ps after the edge still captured in time}}

test reset-check-switching-past-reach {a switching hold whose trial past it lands beyond 2.5 ns does not fit} -body {
    pipit::reset_check::limits [bench_text {hold_dedff_tt_fall_switching_dfall_c1500ps_d10ps_ps 2400}]
} -returnCodes error -match glob -result {switching of 2400 ps does not fit the check deck*}

# ONE POINT
# The reset search's figures alone, as the pulse batch at 0.01 ns prints them.
proc reset_to_q_text {transition} {
    join [list "reset_tt_delay_clk_high_r10ps_ps = 290.8" \
        "reset_tt_fall_transition_clk_high_r10ps_ps = $transition" \
        "reset_tt_min_pulse_clk_low_r10ps_ps = 196.3"] \n
}

test reset-check-points-all {no point listed is every point, with every figure and measure} -body {
    lassign [pipit::reset_check::chosen {}] points keys measures
    list $points $keys [llength $measures]
} -result {{reset_to_q pulse recovery removal hold switching} {delay transition pulse recovery removal hold switching} 18}

test reset-check-points-unknown {an unknown point fails} -body {
    pipit::reset_check::chosen {reset_to_q nokit}
} -returnCodes error -result {unknown point 'nokit', not one of: reset_to_q, pulse, recovery, removal, hold, switching}

test reset-check-limits-one-point {RESET_B to Q needs no hold figure} -body {
    lmap {key value} [pipit::reset_check::limits [reset_to_q_text 77.14] {delay transition}] {list $key [ps $value]}
} -result {{delay 290.8} {transition 77.14}}

test reset-check-limits-one-point-missing {RESET_B to Q without its transition fails} -body {
    pipit::reset_check::limits "reset_tt_delay_clk_high_r10ps_ps = 290.8" {delay transition}
} -returnCodes error -result {missing figure reset_tt_fall_transition_clk_high_r10ps_ps}

test reset-check-one-point-coarse {a transition read on the 60 ps grid fails RESET_B to Q alone} -body {
    set limits [pipit::reset_check::limits [reset_to_q_text 85.03] {delay transition}]
    pipit::reset_check::judge $limits {delay 290.8e-12 transition 77.14e-12} 1.8
} -result {{transition: the deck reads 77.14 ps, the bench 85.03 ps}}

test reset-check-one-point-within {a transition 4.9% off passes RESET_B to Q alone} -body {
    set limits [pipit::reset_check::limits [reset_to_q_text 80] {delay transition}]
    pipit::reset_check::judge $limits {delay 290.8e-12 transition 83.92e-12} 1.8
} -result {}

test reset-check-params-one-point {RESET_B to Q takes no searched limit} -body {
    pipit::reset_check::params [pipit::reset_check::limits [reset_to_q_text 77.14] {delay transition}] 1.8
} -result {.param vdd=1.8}

test reset-check-deck-one-point {the deck for RESET_B to Q holds its own instance alone and keeps .endc} -body {
    set deck [pipit::spice::blocks [pipit::spice::slurp $pipit::reset_check::deck] reset_to_q [pipit::reset_check::known]]
    list [regexp -all -line {^X\S+} $deck] [regexp -line {^meas tran delay } $deck] [regexp -line {^\.endc$} $deck]
} -result {1 1 1}

test reset-check-deck-every-point {the deck for every point is the whole deck} -body {
    set text [pipit::spice::slurp $pipit::reset_check::deck]
    expr {[pipit::spice::blocks $text [pipit::reset_check::known] [pipit::reset_check::known]] eq $text}
} -result 1

test reset-check-deck-measures {each point's block echoes exactly its own measures} -body {
    set text [pipit::spice::slurp $pipit::reset_check::deck]
    lmap point [pipit::reset_check::known] {
        set deck [pipit::spice::blocks $text $point [pipit::reset_check::known]]
        set echoed [lmap {whole name} [regexp -all -inline -line {^echo "@ (\w+)} $deck] {set name}]
        expr {[lsort $echoed] eq [lsort [lindex [pipit::reset_check::chosen $point] 2]]}
    }
} -result {1 1 1 1 1 1}

# DECK OUTPUT
test reset-check-output-good {every measure of the deck is read} -body {
    dict size [pipit::spice::parse [case reset_check_good.txt] [lindex [pipit::reset_check::chosen {}] 2]]
} -result 18

test reset-check-output-missing {an output without the hold measures fails} -body {
    pipit::spice::parse [case reset_check_missing.txt] [lindex [pipit::reset_check::chosen {}] 2]
} -returnCodes error -result "missing figure: q_e1_low\nmissing figure: q_e2_low"

test reset-check-output-garbled {a failed measure, echoed empty, fails} -body {
    pipit::spice::parse [case reset_check_failed.txt] [lindex [pipit::reset_check::chosen {}] 2]
} -returnCodes error -match glob -result {*garbled line: @ reference = *}

test reset-check-output-empty {no output fails} -body {
    pipit::spice::parse "" [lindex [pipit::reset_check::chosen {}] 2]
} -returnCodes error -result {no ngspice output}

cleanupTests
