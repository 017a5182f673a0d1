package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char tables.tcl]
source [file join $root char liberty.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b)) + 1e-18}
}

# CELL DESCRIPTION
test cells-ports-untapped {a cell with body pins lists them in the kit's order} -body {
    pipit::cells::ports pipit_mbdff2_1
} -result {CLK D0 D1 VGND VNB VPB VPWR Q0 Q1}

test cells-ports-tapped {a cell with a tap column has no body pins} -body {
    pipit::cells::ports pipit_mbdff4_1
} -result {CLK D0 D1 D2 D3 VGND VPWR Q0 Q1 Q2 Q3}

test cells-ports-reset {a reset pin follows D as in the kit} -body {
    list [pipit::cells::ports pipit_dedffrb_1] [pipit::cells::ports sky130_fd_sc_hd__dfrtp_1]
} -result {{CLK D RESET_B VGND VNB VPB VPWR Q} {CLK D RESET_B VGND VNB VPB VPWR Q}}

test cells-unknown {a cell without a description fails} -body {
    pipit::cells::cell nokit_dff_1
} -returnCodes error -result {no description of cell 'nokit_dff_1'}

test cells-bit-storage {each bit carries its own suffix} -body {
    pipit::cells::bit_storage pipit_mbdff4_1 3
} -result {master_b3 1 master_n_b3 0 slave_b3 1 slave_n_b3 0}

test cells-bit-storage-just-past {a bit one past the last fails} -body {
    pipit::cells::bit_storage pipit_mbdff4_1 4
} -returnCodes error -result {cell 'pipit_mbdff4_1' has no bit '4'}

test cells-storage-single {a cell of one bit keeps its nets' names} -body {
    pipit::cells::storage pipit_dedff_1
} -result {a 1 an 0 b 1 bn 0 m 0}

# WAVES AND SEARCHES
proc setup_search {{near -1.5e-9} {far 3.5e-9} {grid {0 0}}} {
    pipit::char::search setup_rise_x 0 {0 1} 1 4.99e-9 {5e-9 0} 5e-9 $near $far \
        [dict create d0 [list 0 1.8 {offset 5e-9 -1} 1.667e-11]] [dict create d0 [list 1.8 1.8 5e-9 1.667e-11]] $grid setup_x
}

test char-search-made {a search keeps its bracket and sources} -body {
    set search [setup_search]
    list [dict get $search near] [dict get $search far] [dict keys [dict get $search sources]] [dict get $search key]
} -result {-1.5e-9 3.5e-9 d0 setup_x}

test char-search-reversed {a bracket that falls from its near end fails} -body {
    setup_search 1e-9 -1e-9
} -returnCodes error -match glob -result {*the bracket must rise*}

test char-search-past-lead {a far end whose D ramp starts before the lead fails} -body {
    setup_search -1.5e-9 4.9e-9
} -returnCodes error -match glob -result {*starts before the lead}

test char-search-two-searched {two searched sources fail} -body {
    pipit::char::search x 0 {0} 1 4.99e-9 {5e-9 0} 5e-9 -1e-9 1e-9 \
        [dict create d0 [list 0 1.8 {offset 5e-9 -1} 1e-11] clk_b [list 0 1.8 {offset 5e-9 1} 1e-11]] {}
} -returnCodes error -match glob -result {*exactly one source must be searched, not 2}

test char-search-no-bits {a search that judges no bit fails} -body {
    pipit::char::search x 0 {} 1 4.99e-9 {5e-9 0} 5e-9 -1e-9 1e-9 \
        [dict create d0 [list 0 1.8 {offset 5e-9 -1} 1e-11]] {}
} -returnCodes error -match glob -result {*no bit is judged}

test char-search-bad-grid {a grid point that is not two integers fails} -body {
    setup_search -1.5e-9 3.5e-9 {0 x}
} -returnCodes error -match glob -result {*grid is {i j}*}

# PROBE
# The steps a search takes against a cell that passes from 'boundary' up.
proc probe_walk {search boundary} {
    set verdicts {}
    set offsets {}
    while 1 {
        lassign [pipit::char::probe $search $verdicts] state first second
        if {$state ne "probe"} {
            return [list $state $first $second $offsets]
        }
        lappend offsets $first
        lappend verdicts [expr {$first >= $boundary}]
    }
}

proc centred {search centre} {
    dict set search centre $centre
    return $search
}

test char-probe-resolution {a whole bracket halves eleven times to 1/2048 of its span} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [probe_walk $search 3.7e-10] state low high offsets
    list $state [llength $offsets] [format %.4g [expr {($high - $low) * 1e12}]] \
        [expr {$high >= 3.7e-10 && $high - 3.7e-10 < 1.71e-12}]
} -result {done 13 1.709 1}

test char-probe-first-ends {a whole bracket tries its near end, then its far end} -body {
    lrange [lindex [probe_walk [setup_search -1.5e-9 2e-9] 3.7e-10] 3] 0 1
} -result {-1.5e-9 2e-9}

test char-probe-near-passes {a boundary just below the near end has no limit} -body {
    lrange [probe_walk [setup_search -1.5e-9 2e-9] -1.5001e-9] 0 1
} -result {unbounded {passes at the near end}}

test char-probe-far-fails {a boundary just past the far end has no limit} -body {
    lrange [probe_walk [setup_search -1.5e-9 2e-9] 2.0001e-9] 0 1
} -result {unbounded {fails at the far end}}

test char-probe-centred {a limit within the first step of its prediction takes six steps} -body {
    set search [centred [setup_search -1.5e-9 2e-9] 3.6e-10]
    lassign [probe_walk $search 3.7e-10] state low high offsets
    list $state [llength $offsets] [expr {$high >= 3.7e-10 && $high - 3.7e-10 < 1.71e-12}]
} -result {done 6 1}

test char-probe-centred-below {a limit below its prediction is found the same way} -body {
    set search [centred [setup_search -1.5e-9 2e-9] 3.8e-10]
    lassign [probe_walk $search 3.7e-10] state low high offsets
    list $state [llength $offsets] [expr {$high >= 3.7e-10 && $high - 3.7e-10 < 1.71e-12}] [expr {[lindex $offsets 1] < 3.8e-10}]
} -result {done 6 1 1}

test char-probe-first-step-just-past {a limit just past the first step widens once} -body {
    set step [expr {16 * 3.5e-9 / 2048}]
    set search [centred [setup_search -1.5e-9 2e-9] 0]
    lassign [probe_walk $search [expr {$step * 1.001}]] state low high offsets
    list $state [llength $offsets] [format %.4g [expr {[lindex $offsets 2] / $step}]]
} -result {done 8 3}

test char-probe-widening {a limit 390 ps from its prediction is still found to the resolution} -body {
    set search [centred [setup_search -1.5e-9 2e-9] 0]
    lassign [probe_walk $search 3.9e-10] state low high offsets
    list $state [llength $offsets] [expr {$high >= 3.9e-10 && $high - 3.9e-10 < 1.71e-12}]
} -result {done 12 1}

test char-probe-clamped {a widening stops at the bracket's end and finds a limit just inside it} -body {
    set search [centred [setup_search -1.5e-9 2e-9] 0]
    lassign [probe_walk $search 1.999e-9] state low high offsets
    list $state [expr {2e-9 in $offsets}] [expr {$high >= 1.999e-9}]
} -result {done 1 1}

test char-probe-clamped-past {a limit past the clamped end has none} -body {
    lrange [probe_walk [centred [setup_search -1.5e-9 2e-9] 0] 2.0001e-9] 0 1
} -result {unbounded {fails at the far end}}

test char-probe-widenings-counted {a search stops after its fixed count of widenings} -body {
    set saved $pipit::char::widenings
    set pipit::char::widenings 2
    set result [lrange [probe_walk [centred [setup_search -1.5e-9 2e-9] 0] 1.5e-9] 0 1]
    set pipit::char::widenings $saved
    set result
} -match glob -result {unbounded {no change of verdict within 2 steps of 0 ns}}

test char-probe-too-many {a verdict after the search is done fails} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [probe_walk $search 3.7e-10] state low high offsets
    pipit::char::probe $search [concat [lmap offset $offsets {expr {$offset >= 3.7e-10}}] 1]
} -returnCodes error -match glob -result {*1 verdicts after the search was done}

# PREDICTION
test char-predict-first {the first point has no prediction} -body {
    pipit::char::predict {} k {0 0}
} -result {}

test char-predict-row {a point of the first row starts from the one before it} -body {
    pipit::char::predict [dict create k [dict create 0,0 1e-10 0,1 3e-10]] k {0 2}
} -result 3e-10

test char-predict-column {a point of the first column starts from the one above it} -body {
    pipit::char::predict [dict create k [dict create 0,0 1e-10 1,0 2e-10]] k {2 0}
} -result 2e-10

test char-predict-inside {an inner point adds the change of the row before} -body {
    format %.4g [pipit::char::predict [dict create k [dict create 0,0 1e-10 0,1 3e-10 1,0 2e-10]] k {1 1}]
} -result 4e-10

test char-predict-missing {a neighbour without a limit fails} -body {
    pipit::char::predict [dict create k [dict create 0,0 1e-10]] k {1 1}
} -returnCodes error -match glob -result {k: no limit at point 1 0*}

# RUN AND REPLAY
# A cell whose bits pass from 'boundary' on, each with CLK to Q 'cq' in
# the reference and 'late' times that past the boundary, standing in for
# ngspice in run_points.
proc fake_simulate {boundary cq late vdd step waves end searches offsets references} {
    set values [dict create]
    foreach search $searches offset $offsets {
        set label [pipit::char::label $step $search]
        set reference [expr {$offset eq ""}]
        dict set values ${label}_end $end
        if {!$reference} {
            dict set values ${label}_offset $offset
        }
        set time [pipit::char::step_time $search $offset]
        set pass [expr {$reference || $offset >= $boundary}]
        foreach bit [dict get $search bits] {
            set t50 [expr {$time + $cq * ($reference ? 1 : $late)}]
            if {$pass} {
                set reach [expr {$t50 + 5e-11}]
                set band 1.79
            } else {
                set reach [expr {$end + 1e-10}]
                set band 0.0
            }
            set p ${label}_$bit
            dict set values ${p}_state 0.0
            dict set values ${p}_t50 $t50
            dict set values ${p}_reach $reach
            dict set values ${p}_band $band
            dict set values ${p}_mreach [expr {$reach - ($end - 2e-12)}]
            dict set values ${p}_mband [expr {0.9 * $vdd - $band}]
            set bit_pass $pass
            if {$reference} {
                dict set values ${p}_cq $cq
            } else {
                set mdelay [expr {$t50 - $time - 1.1 * $cq}]
                dict set values ${p}_mdelay $mdelay
                set bit_pass [expr {$pass && $mdelay <= 0}]
            }
            dict set values ${p}_pass $bit_pass
        }
    }
    return $values
}

proc fake_points {count} {
    set points {}
    set idle [dict create clk_a {0 1.8 5e-9 1.667e-11} clk_b {0 0 1e-6 1e-11} d0 {0 0 1e-6 1e-11} d1 {0 0 1e-6 1e-11}]
    foreach j [pipit::cells::range $count] {
        set search [setup_search -1.5e-9 2e-9 [list 0 $j]]
        dict set search name setup_rise_p$j
        lappend points [dict create point p$j searches [list $search] idle $idle reference c0]
    }
    return $points
}

test char-run-points {later points start from the first and share its reference} -body {
    lassign [pipit::char::run_points [fake_points 3] 1.8 {fake_simulate 3.7e-10 3e-10 1.05 1.8}] results steps
    list $steps [lmap name {setup_rise_p0 setup_rise_p1 setup_rise_p2} {dict get $results $name steps}] \
        [expr {[dict get $results setup_rise_p2 high] - 3.7e-10 < 1.71e-12}] [dict get $results setup_rise_p1 references]
} -result {26 {13 6 6} 1 {0 3e-10 1 3e-10}}

test char-run-unbounded {a point without a boundary leaves its reason and stops the next point} -body {
    pipit::char::run_points [fake_points 2] 1.8 {fake_simulate 3e-9 3e-10 1.05 1.8}
} -returnCodes error -match glob -result {setup_x: no limit at point 0 0 to start point 0 1 from}

# Records of one search, run alone against the fake cell.
proc fake_records {search boundary {late 1.05}} {
    set idle [dict create clk_a {0 1.8 5e-9 1.667e-11}]
    set reference ""
    set records {}
    set verdicts {}
    set step 0
    set values [fake_simulate $boundary 3e-10 $late 1.8 $step $idle 8e-9 [list $search] [list ""] {}]
    set reference [pipit::char::record $values $step $search 1]
    while 1 {
        lassign [pipit::char::probe $search $verdicts] state offset
        if {$state ne "probe"} break
        incr step
        set waves [pipit::char::step_waves $idle [list $search] [list $offset]]
        set end [pipit::char::window_end $waves]
        set values [fake_simulate $boundary 3e-10 $late 1.8 $step $waves $end [list $search] [list $offset] {}]
        set record [pipit::char::record $values $step $search 0]
        lappend verdicts [lindex [pipit::char::judge $search $record 1.8 {0 3e-10 1 3e-10}] 0]
        lappend records $record
    }
    return [list $reference $records]
}

test char-replay-boundary {a replayed search ends within the resolution above its boundary} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    set result [pipit::char::replay $search $reference $records 1.8]
    list [dict get $result why] [expr {[dict get $result high] - 3.7e-10 < 1.71e-12}] [dict get $result references]
} -result {{} 1 {0 3e-10 1 3e-10}}

test char-replay-unbounded {a boundary past the far end replays with its reason and no figure} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 2.1e-9] reference records
    set result [pipit::char::replay $search $reference $records 1.8]
    pipit::tables::search_figures [dict create setup_rise_x $result]
} -returnCodes error -result {setup_rise_x: no boundary in the bracket, fails at the far end}

test char-replay-garbled-verdict {a verdict that disagrees with its margins fails} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    set record [lindex $records 4]
    dict set record bits 1 pass [expr {1 - [dict get $record bits 1 pass]}]
    lset records 4 $record
    pipit::char::replay $search $reference $records 1.8
} -returnCodes error -match glob -result {*bit 1: ngspice judged*}

test char-replay-bad-offset {an offset off the search fails} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    set record [lindex $records 3]
    dict set record offset 1e-9
    lset records 3 $record
    pipit::char::replay $search $reference $records 1.8
} -returnCodes error -match glob -result {*offset 1e-09, but the search gives*}

test char-replay-short-window {a window that closes inside the tail of the search's own transitions fails} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    set record [lindex $records 0]
    dict set record end [expr {[dict get $record end] - 1e-10}]
    lset records 0 $record
    pipit::char::replay $search $reference $records 1.8
} -returnCodes error -match glob -result {*before the tail of its own transitions*}

test char-replay-old-state {a Q that was not at its old value when the window opened fails} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    dict set reference bits 0 state 1.8
    pipit::char::replay $search $reference $records 1.8
} -returnCodes error -match glob -result {*Q was 1.800 V when the window opened*}

test char-replay-short {a search with a step missing fails} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    pipit::char::replay $search $reference [lrange $records 0 end-1] 1.8
} -returnCodes error -match glob -result {*steps end before the search is done}

test char-replay-slow-bit {a bit slow past 10% fails its step for the whole search} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10 1.11] reference records
    dict get [pipit::char::replay $search $reference $records 1.8] why
} -result {fails at the far end}

test char-replay-reference-fails {a reference run that fails stops the search} -body {
    set search [setup_search -1.5e-9 2e-9]
    lassign [fake_records $search 3.7e-10] reference records
    dict set reference bits 0 mreach 1e-10
    dict set reference bits 0 reach [expr {[dict get $reference end] - 2e-12 + 1e-10}]
    dict set reference bits 0 pass 0
    pipit::char::replay $search $reference $records 1.8
} -returnCodes error -match glob -result {*reference run failed}

# SESSION READER
test char-step-missing {a missing echo fails the step} -body {
    pipit::spice::parse "@ k001_setup_rise_x_end = 1e-8\n" [pipit::char::step_names 1 [setup_search] 0]
} -returnCodes error -match glob -result {*missing figure: k001_setup_rise_x_offset*}

test char-step-garbled {a garbled echo fails the step} -body {
    pipit::spice::parse "@ k001_setup_rise_x_0_pass = yes\n" [pipit::char::step_names 1 [setup_search] 0]
} -returnCodes error -match glob -result {*garbled line*}

test char-step-commands {a step moves the searched D by its offset and closes its window a tail after} -body {
    set search [setup_search -1.5e-9 2e-9]
    set waves [pipit::char::step_waves [dict create clk_a {0 1.8 5e-9 1.667e-11}] [list $search] {4e-10}]
    set end [pipit::char::window_end $waves]
    set lines [pipit::char::step_commands 3 0 1.8 6e-11 $waves $end [list $search] {4e-10} {setup_rise_x {0 3e-10 1 3e-10}}]
    list [format %.6g [expr {$end * 1e9}]] [lsearch -inline -glob $lines "alter @vd0_0*"] [lsearch -inline -glob $lines "tran *"] \
        [lsearch -inline -glob $lines "let s0_0_mdelay*"]
} -result {7.00833 {alter @vd0_0[pulse] = [ 0 1.8 4.591665e-09 1.667e-11 1.667e-11 1e-06 2e-06 ]} {tran 1e-11 7.308335e-09 0 6e-11} {let s0_0_mdelay = s0_0_t50 - 5e-09 - 3.3e-10}}

test char-session-live {a real session runs two steps and ends} -body {
    set folder [file join [tcltest::temporaryDirectory] session]
    file delete -force $folder
    set session [pipit::spice::open_session $folder "* rc\nv1 a 0 PULSE(0 1 1n 0.1n 0.1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.end"]
    set first [pipit::spice::command session {"tran 1p 10n" "meas tran t when v(b)=0.5 rise=1" "echo \"@ t = $&t\""}]
    set second [pipit::spice::command session {"alter @v1[pulse] = [ 0 1 2n 0.1n 0.1n 5n 10n ]" "tran 1p 10n" "meas tran t when v(b)=0.5 rise=1" "echo \"@ t = $&t\"" "destroy all"}]
    pipit::spice::close_session $session
    list [format %.3g [dict get [pipit::spice::parse $first t] t]] [format %.3g [dict get [pipit::spice::parse $second t] t]] \
        [pipit::spice::analyses [pipit::spice::slurp [file join $folder ngspice.txt]]]
} -result {1.74e-09 2.74e-09 2}

test char-session-error {an error on ngspice's stderr fails the step} -body {
    set folder [file join [tcltest::temporaryDirectory] session_error]
    file delete -force $folder
    set session [pipit::spice::open_session $folder "* rc\nv1 a 0 1\nr1 a 0 1k\n.end"]
    set code [catch {pipit::spice::command session {"alter @vnosuch\[pulse\] = \[ 0 1 1n 1n 1n 1 2 \]"}} message]
    catch {pipit::spice::close_session $session}
    list $code [string match "ngspice:*" $message]
} -result {1 1}

# DELAY
proc delay_values {{high 1.8} {end 0.0} {rise 0}} {
    lassign [pipit::tables::delay_times 0.01e-9 0.5e-15] first data second stop
    set values [dict create]
    foreach bit {0 1} {
        set p d0_0_$bit
        dict set values ${p}_rise [expr {$first + 2e-10 + $rise}]
        dict set values ${p}_r20 [expr {$first + 1.8e-10}]
        dict set values ${p}_r80 [expr {$first + 2.2e-10}]
        dict set values ${p}_fall [expr {$second + 2.5e-10}]
        dict set values ${p}_f80 [expr {$second + 2.4e-10}]
        dict set values ${p}_f20 [expr {$second + 2.6e-10}]
        dict set values ${p}_high $high
        dict set values ${p}_end $end
    }
    return $values
}

test char-delay-figures {delays run from the clock's 50% point and transitions are positive} -body {
    set figures [pipit::tables::delay_figures pipit_mbdff2_1 1.8 {0.01e-9} {0.5e-15} [delay_values]]
    list [format %.4g [dict get $figures Q1_cell_rise_0_0]] [format %.4g [dict get $figures Q1_cell_fall_0_0]] \
        [format %.4g [dict get $figures Q0_rise_transition_0_0]] [format %.4g [dict get $figures Q0_fall_transition_0_0]]
} -result {2e-10 2.5e-10 4e-11 2e-11}

test char-delay-no-capture {a Q that never reached the rail fails} -body {
    pipit::tables::delay_figures pipit_mbdff2_1 1.8 {0.01e-9} {0.5e-15} [delay_values 1.5]
} -returnCodes error -match glob -result {delay: bit 0 at point 0 0 did not capture*}

test char-delay-no-return {a Q that did not return after the second edge fails} -body {
    pipit::tables::delay_figures pipit_mbdff2_1 1.8 {0.01e-9} {0.5e-15} [delay_values 1.8 0.3]
} -returnCodes error -match glob -result {*did not capture*}

test char-delay-negative {a crossing before the clock edge fails} -body {
    pipit::tables::delay_figures pipit_mbdff2_1 1.8 {0.01e-9} {0.5e-15} [delay_values 1.8 0.0 -3e-10]
} -returnCodes error -match glob -result {*cell_rise of Q0 at point 0 0 is not positive}

test char-delay-missing {a missing measure fails} -body {
    pipit::tables::delay_figures pipit_mbdff2_1 1.8 {0.01e-9} {0.5e-15} [dict remove [delay_values] d0_0_1_f20]
} -returnCodes error -result {delay: no f20 for bit 1 at point 0 0}

test char-delay-step {the largest step follows the load between 5 and 20 ps} -body {
    list [pipit::tables::delay_step 0.5e-15] [format %.3g [pipit::tables::delay_step 23.6e-15]] [pipit::tables::delay_step 0.162e-12]
} -result {5e-12 8.74e-12 2e-11}

test char-delay-step-just-past-floor {a load just past 13.5 fF gets a step just over 5 ps} -body {
    expr {[pipit::tables::delay_step 13.6e-15] > 5e-12 && [pipit::tables::delay_step 13.4e-15] == 5e-12}
} -result 1

# CAPACITANCE
proc charges {clk_rise d_low d_high {q 0.0}} {
    set values [dict create e0_d0 [expr {-$d_low}] e0_d1 [expr {-$d_low}] e1_d0 $d_low e1_d1 $d_low \
        e2_clk [expr {-$clk_rise}] e3_d0 [expr {-$d_high}] e3_d1 [expr {-$d_high}] e4_d0 $d_high e4_d1 $d_high \
        e5_clk $clk_rise q0_high $q q1_high $q]
    return $values
}

test char-capacitance {charge over swing, in farads} -body {
    set figures [pipit::tables::capacitance_figures pipit_mbdff2_1 1.8 [charges 3.6e-15 5.4e-15 5.4e-15]]
    list [format %.3g [dict get $figures CLK_rise_capacitance]] [format %.3g [dict get $figures D1_fall_capacitance]]
} -result {2e-15 3e-15}

test char-capacitance-larger-low {the larger D charge is taken when CLK is low} -body {
    set figures [pipit::tables::capacitance_figures pipit_mbdff2_1 1.8 [charges 3.6e-15 7.2e-15 5.4e-15]]
    format %.3g [dict get $figures D0_rise_capacitance]
} -result 4e-15

test char-capacitance-larger-high {the larger D charge is taken when CLK is high} -body {
    set figures [pipit::tables::capacitance_figures pipit_mbdff2_1 1.8 [charges 3.6e-15 5.4e-15 7.2e-15]]
    format %.3g [dict get $figures D0_rise_capacitance]
} -result 4e-15

test char-capacitance-wrong-sign {a rising edge whose source takes charge in fails} -body {
    set values [charges 3.6e-15 5.4e-15 5.4e-15]
    dict set values e2_clk 3.6e-15
    pipit::tables::capacitance_figures pipit_mbdff2_1 1.8 $values
} -returnCodes error -match glob -result {*the charge of clk on its rise edge has the wrong sign*}

test char-capacitance-q-moved {a Q that moved while the inputs did fails} -body {
    pipit::tables::capacitance_figures pipit_mbdff2_1 1.8 [charges 3.6e-15 5.4e-15 5.4e-15 0.2]
} -returnCodes error -result {capacitance: Q0 moved while the inputs did}

test char-capacitance-missing {a missing charge fails} -body {
    pipit::tables::capacitance_figures pipit_mbdff2_1 1.8 [dict remove [charges 3.6e-15 5.4e-15 5.4e-15] e3_d1]
} -returnCodes error -result {capacitance: no charge e3_d1}

# DATA TO OUTPUT
proc sums_figures {setups references} {
    set figures [dict create]
    foreach sense {rise fall} {
        foreach bit {0 1 2 3} setup [dict get $setups $sense] reference [dict get $references $sense] {
            dict set figures setup_${sense}_c0p01_d0p01_b$bit $setup
            dict set figures setup_${sense}_c0p01_d0p01_b${bit}_reference_b$bit $reference
        }
    }
    return $figures
}

test char-d-to-q-slowest-last {the slowest bit is taken when it comes last} -body {
    set figures [sums_figures {rise {1.0 1.0 1.0 5.0} fall {1.0 1.0 1.0 1.0}} {rise {1.0 1.0 1.0 1.0} fall {1.0 1.0 1.0 1.0}}]
    pipit::tables::d_to_q pipit_mbdff4_1 $figures 0.01e-9 0.01e-9
} -result {rise 6.0 fall 2.0}

test char-d-to-q-slowest-first {the slowest bit is taken when it comes first} -body {
    set figures [sums_figures {rise {1.0 1.0 1.0 1.0} fall {1.0 1.0 1.0 1.0}} {rise {1.0 1.0 1.0 1.0} fall {4.0 1.0 1.0 1.0}}]
    pipit::tables::d_to_q pipit_mbdff4_1 $figures 0.01e-9 0.01e-9
} -result {rise 2.0 fall 5.0}

test char-d-to-q-missing {a missing bit fails} -body {
    set figures [sums_figures {rise {1 1 1 1} fall {1 1 1 1}} {rise {1 1 1 1} fall {1 1 1 1}}]
    pipit::tables::d_to_q pipit_mbdff4_1 [dict remove $figures setup_fall_c0p01_d0p01_b3] 0.01e-9 0.01e-9
} -returnCodes error -result {d_to_q: no figure setup_fall_c0p01_d0p01_b3}

test char-d-to-q-ratio-rise-worse {the worse sense is judged when it is D rising} -body {
    pipit::tables::d_to_q_ratio {rise 6.0 fall 3.0} {rise 3.0 fall 3.0}
} -result 2.0

test char-d-to-q-ratio-fall-worse {the worse sense is judged when it is D falling} -body {
    pipit::tables::d_to_q_ratio {rise 3.0 fall 6.0} {rise 3.0 fall 3.0}
} -result 2.0

test char-d-to-q-ratio-senses-not-swapped {each sense is divided by the same sense} -body {
    pipit::tables::d_to_q_ratio {rise 4.0 fall 2.0} {rise 4.0 fall 1.0}
} -result 2.0

test char-d-to-q-ratio-zero {a zero reference fails} -body {
    pipit::tables::d_to_q_ratio {rise 4.0 fall 2.0} {rise 0 fall 1.0}
} -returnCodes error -match glob -result {d_to_q: no positive rise sum*}

# LIBERTY
test liberty-read-figures-garbled {a garbled figure line fails} -body {
    set path [makeFile "a = 1\nb = two\n" garbled.txt]
    pipit::liberty::read_figures $path
} -cleanup {
    removeFile garbled.txt
} -returnCodes error -match glob -result {*garbled figure line: b = two}

test liberty-read-figures-twice {a figure given twice fails} -body {
    set path [makeFile "a = 1\na = 2\n" twice.txt]
    pipit::liberty::read_figures $path
} -cleanup {
    removeFile twice.txt
} -returnCodes error -match glob -result {*figure printed twice: a}

test liberty-read-figures-missing {a missing family file fails} -body {
    pipit::liberty::read_figures /nonexistent/delay.txt
} -returnCodes error -result {no figures at /nonexistent/delay.txt}

test liberty-area {the area is the LEF size} -body {
    set path [makeFile "MACRO x\n  SIZE 18.860 BY 2.720 ;\nEND x\n" size.lef]
    format %.4f [pipit::liberty::area $path]
} -cleanup {
    removeFile size.lef
} -result 51.2992

test liberty-area-no-size {a LEF without SIZE fails} -body {
    set path [makeFile "MACRO x\nEND x\n" nosize.lef]
    pipit::liberty::area $path
} -cleanup {
    removeFile nosize.lef
} -returnCodes error -match glob -result {*has no SIZE}

test liberty-dual-edge-refused {the writer refuses a cell it cannot model} -body {
    pipit::liberty::cell pipit_dedff_1 tt_025C_1v80 {} lef/pipit_dedff_1.lef
} -returnCodes error -result {pipit_dedff_1: the writer models rising-edge cells without reset or set only}

# A full set of figures for one 2-bit cell, every value 1 ns or 1 pF.
proc fake_cell_figures {} {
    set figures [dict create]
    foreach {name value} {pulse_slews {1e-11 5e-10 1.5e-9} constraint_clock_slews {1e-11 5e-10 1.5e-9} constraint_data_slews {1e-11 5e-10 1.5e-9}} {
        foreach item $value i {0 1 2} {
            dict set figures ${name}_$i $item
        }
    }
    foreach i {0 1} {
        dict set figures delay_index_1_$i [lindex {1e-11 1.5e-9} $i]
        dict set figures delay_index_2_$i [lindex {0.5e-15 0.162e-12} $i]
    }
    foreach slew {0p01 0p5 1p5} {
        dict set figures pulse_high_$slew 1e-10
        dict set figures pulse_low_$slew 2e-10
        foreach data {0p01 0p5 1p5} {
            foreach kind {setup hold} {
                foreach sense {rise fall} {
                    foreach bit {0 1} {
                        dict set figures constraint_${kind}_${sense}_c${slew}_d${data}_b$bit [expr {$kind eq "setup" ? 3e-10 : -1e-10}]
                    }
                }
            }
        }
    }
    foreach pin {CLK D0 D1} {
        dict set figures capacitance_${pin}_rise_capacitance 2e-15
        dict set figures capacitance_${pin}_fall_capacitance 2.2e-15
    }
    foreach output {Q0 Q1} {
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            foreach i {0 1} {
                foreach j {0 1} {
                    dict set figures delay_${output}_${kind}_${i}_$j 3e-10
                }
            }
        }
    }
    # leakage: 30 pW in each of the 32 states; power: a grid of one point,
    # 10 fC in each half of the quiet cycle and 50 fC in the others
    dict set figures leakage_states 32
    for {set k 0} {$k < 32} {incr k} {
        dict set figures leakage_power_$k 3e-11
    }
    dict set figures power_index_1_0 1e-11
    dict set figures power_index_2_0 5e-16
    dict set figures power_half_0_0 3e-9
    for {set cycle 1} {$cycle < 8} {incr cycle} {
        foreach half {rise fall} {
            dict set figures power_charge_0_0_c${cycle}_$half [expr {$cycle == 1 ? 1e-14 : 5e-14}]
        }
    }
    foreach bit {0 1} {
        foreach level {0 1} {
            foreach sense {rise fall} {
                dict set figures power_data_0_b${bit}_l${level}_${sense}_charge 1e-14
                dict set figures power_data_0_b${bit}_l${level}_${sense}_window 1.5e-9
            }
        }
    }
    return $figures
}

test liberty-library-reads-back {a written library reads back with every pin and arc} -body {
    set lef [makeFile "MACRO pipit_mbdff2_1\n  SIZE 18.860 BY 2.720 ;\nEND pipit_mbdff2_1\n" cell.lef]
    set text [pipit::liberty::library pipit__tt_025C_1v80 tt_025C_1v80 \
        [dict create pipit_mbdff2_1 [dict create figures [fake_cell_figures] lef $lef]] "a test"]
    set library [pipit::libread::parse $text]
    set cell [pipit::libread::child $library cell pipit_mbdff2_1]
    set d1 [pipit::libread::pin $cell D1]
    set setup [pipit::libread::table [pipit::libread::child [pipit::libread::timing $d1 CLK setup_rising] rise_constraint]]
    set q0 [pipit::libread::pin $cell Q0]
    set fall [pipit::libread::table [pipit::libread::child [pipit::libread::timing $q0 CLK rising_edge] cell_fall]]
    list [lmap pin [pipit::libread::pins $cell] {lindex [dict get $pin name] 0}] \
        [pipit::libread::lookup $setup 0.01 0.5] [dict get $fall index_2] [pipit::libread::attribute $d1 capacitance]
} -cleanup {
    removeFile cell.lef
} -result {{CLK D0 D1 Q0 Q1} 0.3 {0.0005000 0.1620000} 0.0021000}

test liberty-library-missing-figure {a missing figure fails the writer} -body {
    set lef [makeFile "MACRO pipit_mbdff2_1\n  SIZE 18.860 BY 2.720 ;\nEND pipit_mbdff2_1\n" cell.lef]
    pipit::liberty::library pipit__tt_025C_1v80 tt_025C_1v80 \
        [dict create pipit_mbdff2_1 [dict create figures [dict remove [fake_cell_figures] pulse_low_0p5] lef $lef]] "a test"
} -cleanup {
    removeFile cell.lef
} -returnCodes error -result {missing figure pulse_low_0p5}

# AGAINST THE KIT
proc compare_library {slow_output} {
    set figures [fake_cell_figures]
    foreach kind {cell_rise cell_fall} {
        foreach i {0 1} {
            foreach j {0 1} {
                dict set figures delay_${slow_output}_${kind}_${i}_$j 5e-10
            }
        }
    }
    set lef [makeFile "MACRO pipit_mbdff2_1\n  SIZE 18.860 BY 2.720 ;\nEND pipit_mbdff2_1\n" cell.lef]
    set text [pipit::liberty::library pipit__tt_025C_1v80 tt_025C_1v80 \
        [dict create pipit_mbdff2_1 [dict create figures $figures lef $lef]] "a test"]
    removeFile cell.lef
    return [pipit::libread::child [pipit::libread::parse $text] cell pipit_mbdff2_1]
}

proc compare_values {slow_output} {
    set kit [pipit::libread::kit_cell tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]
    set rows [pipit::tables::compare_rows [compare_library $slow_output] $kit {Q0 Q1} {D0 D1} 0.0230506 0.0034345 0.01]
    set out {}
    foreach row $rows {
        lassign $row name ours theirs
        lappend out $name [format %.4f $ours]
    }
    return $out
}

test char-compare-slow-last {the slower bit is taken when it is the last} -body {
    dict get [compare_values Q1] cell_rise
} -result 0.5000

test char-compare-slow-first {the slower bit is taken when it is the first} -body {
    dict get [compare_values Q0] cell_fall
} -result 0.5000

test char-compare-sum {setup plus CLK to Q pairs D rising with Q rising} -body {
    set values [compare_values Q0]
    list [dict get $values setup_rise] [dict get $values sum_rise] [dict get $values hold_fall]
} -result {0.3000 0.8000 -0.1000}

test char-compare-kit {the kit's side is read from the kit's dfxtp_1} -body {
    set kit [pipit::libread::kit_cell tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]
    set rows [pipit::tables::compare_rows [compare_library Q0] $kit {Q0 Q1} {D0 D1} 0.0230506 0.0034345 0.01]
    format %.4f [lindex [lsearch -index 0 -inline $rows setup_rise] 2]
} -result 0.0508

test char-compare-missing-pin {a pin missing from our Liberty fails} -body {
    set kit [pipit::libread::kit_cell tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]
    pipit::tables::compare_rows [compare_library Q0] $kit {Q0 Q2} {D0 D1} 0.0230506 0.0034345 0.01
} -returnCodes error -result {Liberty: cell pipit_mbdff2_1 has no pin Q2}

test char-kit-rows-missing {a second simulation without a family's figure fails} -body {
    set kit [pipit::libread::kit_cell tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]
    pipit::tables::kit_rows $kit [dict create delay_Q_cell_rise_0_0 3e-10] 0.0230506e-9 0.0034345e-12 0.01e-9
} -returnCodes error -result {missing figure delay_Q_cell_fall_0_0}

# Yosys must see every D and Q of the committed Liberty, because it drops
# the members of a bundle without a message.
test liberty-yosys-ports {Yosys reads every pin of both multi-bit cells from the committed tt Liberty} -body {
    set out [file join [makeDirectory yosys_ports] cells.v]
    exec yosys -q -p "read_liberty -lib [file join $::root lib pipit__tt_025C_1v80.lib]; write_verilog -blackboxes $out"
    set text [pipit::spice::slurp $out]
    set found {}
    foreach cell {pipit_mbdff2_1 pipit_mbdff4_1} {
        regexp "module $cell\\((\[^)\]*)\\)" $text -> ports
        lappend found [lsort [regexp -all -inline {[A-Z][A-Z0-9]*} $ports]]
    }
    set found
} -cleanup {
    removeDirectory yosys_ports
} -result {{CLK D0 D1 Q0 Q1} {CLK D0 D1 D2 D3 Q0 Q1 Q2 Q3}}

# LIBERTY READER
test libread-unclosed {an unclosed group fails} -body {
    pipit::libread::parse "library (x) \{ cell (\"c\") \{ area : 1; \}"
} -returnCodes error -result {Liberty: group 'library' is not closed}

test libread-garbled {an unreadable statement fails} -body {
    pipit::libread::parse "library (x) \{ area = 1; \}"
} -returnCodes error -match glob -result {Liberty: cannot read at character*}

test libread-lookup {a lookup interpolates between index points} -body {
    pipit::libread::lookup [dict create index_1 {0 1} index_2 {0 2} rows {{0 2} {1 3}}] 0.5 1
} -result 1.5

test libread-lookup-outside {a lookup outside the index fails} -body {
    pipit::libread::lookup [dict create index_1 {0 1} index_2 {} rows {{0 2}}] 1.5
} -returnCodes error -result {Liberty: 1.5 lies outside the index 0 to 1}

test libread-row-short {a table row of the wrong length fails} -body {
    set group [pipit::libread::child [pipit::libread::parse "library (x) \{ t (\"tpl\") \{ index_1(\"1, 2\"); values(\"1\"); \} \}"] t]
    pipit::libread::table $group
} -returnCodes error -match glob -result {*a row of 1 values, not 2}

test libread-kit-cell {the kit's dfxtp_1 is read from its Liberty} -body {
    set cell [pipit::libread::kit_cell tt_025C_1v80 sky130_fd_sc_hd__dfxtp_1]
    pipit::libread::attribute $cell area
} -result 20.019200000

test libread-kit-cell-unknown {a cell the kit does not hold fails} -body {
    pipit::libread::kit_cell tt_025C_1v80 nokit_dff_1
} -returnCodes error -result {Liberty: no cell nokit_dff_1}

cleanupTests

# REPEATABILITY
proc runs_of {args} {
    lmap values $args {
        lassign $values a b
        dict create setup_rise_c0p01_d0p01_b0 $a hold_fall_c0p5_d1p5_b1 $b setup_rise_c0p01_d0p01_b0_reference_b0 3e-10 transients 80
    }
}

test char-spread-larger-last {the larger spread is named when it comes last} -body {
    pipit::tables::spread [runs_of {1e-10 2e-10} {1.02e-10 2.05e-10} {1e-10 2e-10}]
} -match glob -result {2 2 4.99999*e-12 hold_fall_c0p5_d1p5_b1}

test char-spread-larger-first {the larger spread is named when it comes first} -body {
    lassign [pipit::tables::spread [runs_of {1e-10 2e-10} {1.05e-10 2.02e-10}]] count moved largest name
    list $count $moved [format %.3g $largest] $name
} -result {2 2 5e-12 setup_rise_c0p01_d0p01_b0}

test char-spread-still {constraints that never moved count as unmoved} -body {
    pipit::tables::spread [runs_of {1e-10 2e-10} {1e-10 2e-10}]
} -result {2 0 0.0 {}}

test char-spread-one-run {a single run has no spread} -body {
    pipit::tables::spread [runs_of {1e-10 2e-10}]
} -returnCodes error -result {spread: two runs at least, not 1}

test char-spread-missing {a run without one of the constraints fails} -body {
    set runs [runs_of {1e-10 2e-10} {1e-10 2e-10}]
    lset runs 1 [dict remove [lindex $runs 1] hold_fall_c0p5_d1p5_b1]
    pipit::tables::spread $runs
} -returnCodes error -result {spread: a run has no hold_fall_c0p5_d1p5_b1}

test char-spread-extra {a run with a constraint the first lacks fails} -body {
    set runs [runs_of {1e-10 2e-10} {1e-10 2e-10}]
    lset runs 1 [dict merge [lindex $runs 1] {setup_fall_c1p5_d0p5_b0 4e-10}]
    pipit::tables::spread $runs
} -returnCodes error -result {spread: the runs hold 2 and 3 constraints}

test char-spread-none {runs without constraints fail} -body {
    pipit::tables::spread [list {transients 3} {transients 3}]
} -returnCodes error -result {spread: the first run holds no constraint}
