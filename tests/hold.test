package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char search.tcl]
source [file join $root dual_edge hold.tcl]
source [file join $root tests search_fake.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# SLEW GRID
test slew-ramp {a 20 to 80% slew is 0.6 of the linear ramp} -body {
    format %.4g [pipit::capture::ramp 0.5e-9]
} -result 8.333e-10

test slew-bad {a slew that is not a positive number fails} -body {
    pipit::capture::ramp -1
} -returnCodes error -match glob -result {a slew is a positive number*}

test slew-label {a slew is labelled in whole picoseconds} -body {
    lmap slew $pipit::capture::slews {pipit::capture::slew_label $slew}
} -result {10ps 500ps 1500ps}

# The search that tests/cases/search_*.txt were written for: boundary at 1234.5 ps.
proc delay_search {{slot 0}} {
    pipit::search::make rise_switching_dfall_c10ps_d10ps $slot settle 1 3.99e-9 9.99e-9 4e-9 -2e-9 2e-9 \
        [dict create clk {0 1.8 4e-9 1.6667e-11} d {1.8 0 {offset 4e-9 1} 1.6667e-11}] {} 1
}

proc standing_search {{slot 2}} {
    pipit::search::make rise_standing_drise_c10ps_d10ps $slot steady 0 3.99e-9 9.99e-9 4e-9 -2e-9 2e-9 \
        [dict create clk {0 1.8 4e-9 1.6667e-11} d {0 1.8 {offset 4e-9 1} 1.6667e-11}] {}
}

proc read_case {name} {
    lindex [pipit::search::read [case $name] [list [list [delay_search]]] 1.8] 0
}

proc found {name boundaries {batches ""}} {
    if {$batches eq ""} {
        set batches [list [list [delay_search] [standing_search]]]
    }
    dict get [lindex [pipit::search::read [fake_output $batches $boundaries 1.8] $batches 1.8] 0] $name
}

# one result as pipit::search::read gives it
proc result {high {near_pass 0} {far_pass 1}} {
    dict create found [expr {!$near_pass && $far_pass}] near_pass $near_pass far_pass $far_pass \
        low [expr {$high - 1.2e-12}] high $high
}

# SEARCH
test hold-search-case-written {the stored run is the fake output of the delay search with its boundary at 1234.5 ps} -body {
    expr {[fake_output [list [list [delay_search]]] {1234.5e-12} 1.8] eq [string trimright [case search_good.txt] \n]}
} -result 1

test hold-search-finds-boundary {the stored run finds the boundary, passing at its hold and failing 2 ps below} -body {
    set result [dict get [read_case search_good.txt] rise_switching_dfall_c10ps_d10ps]
    set high [dict get $result high]
    set low [dict get $result low]
    list [dict get $result found] [expr {$high >= 1234.5e-12 && $high - 1234.5e-12 <= 2e-12}] \
        [expr {$low < 1234.5e-12}] [expr {$high - $low <= 2e-12}]
} -result {1 1 1 1}

test hold-search-negative {a hold before the edge is found as a negative offset} -body {
    set result [found rise_standing_drise_c10ps_d10ps {1e-9 -417.3e-12}]
    expr {[dict get $result high] >= -417.3e-12 && [dict get $result high] < -415.3e-12}
} -result 1

test hold-search-steps {the count of steps is fixed: reference, both ends, eleven bisections} -body {
    pipit::search::steps
} -result 14

test hold-search-resolution {the bisections of the hold bracket reach 2 ps} -body {
    lassign [pipit::search::bisect $pipit::hold::near $pipit::hold::far [lrepeat $pipit::search::bisections 1]] low high
    expr {$high - $low <= $pipit::search::resolution}
} -result 1

test hold-search-resolution-short {one bisection fewer does not} -body {
    lassign [pipit::search::bisect $pipit::hold::near $pipit::hold::far [lrepeat [expr {$pipit::search::bisections - 1}] 1]] low high
    expr {$high - $low <= $pipit::search::resolution}
} -result 0

test hold-search-just-within {a cell that passes exactly at a tested offset has its hold there} -body {
    set result [found rise_switching_dfall_c10ps_d10ps {0 0}]
    list [dict get $result found] [dict get $result high]
} -result {1 0.0}

test hold-search-near-passes {a search that passes at the near end has no hold} -body {
    set result [dict get [read_case search_near_passes.txt] rise_switching_dfall_c10ps_d10ps]
    list [dict get $result found] [dict get $result near_pass] [dict get $result far_pass]
} -result {0 1 1}

test hold-search-far-fails {a search that fails at the far end has no hold} -body {
    set result [found rise_standing_drise_c10ps_d10ps {0 2.1e-9}]
    list [dict get $result found] [dict get $result near_pass] [dict get $result far_pass]
} -result {0 0 0}

# READER
test hold-read-missing {an output without one step's margin fails} -body {
    read_case search_missing.txt
} -returnCodes error -match glob -result {*missing figure: b00_k07_s0_mband*}

test hold-read-garbled {a garbled value fails} -body {
    read_case search_garbled.txt
} -returnCodes error -match glob -result {*garbled line: @ b00_k05_s0_t50 = 4.3E-0.9*}

test hold-read-failed-step {a step whose measure failed fails, though ngspice went on} -body {
    read_case search_failed_step.txt
} -returnCodes error -match glob -result {ngspice: Error: measure*}

test hold-read-truncated {an output that stops after step 8 fails} -body {
    read_case search_truncated.txt
} -returnCodes error -match glob -result {*missing figure: b00_k09_s0_offset*}

test hold-read-empty {no output at all fails} -body {
    pipit::search::read "" [list [list [delay_search]]] 1.8
} -returnCodes error -result {no ngspice output}

test hold-read-transients {an output with a transient short fails} -body {
    set text [case search_good.txt]
    set at [string first "No. of Data Rows" $text]
    pipit::search::read [string replace $text $at [expr {$at + 15}] "No. of rows"] [list [list [delay_search]]] 1.8
} -returnCodes error -result {ngspice ran 13 transients, not 14}

test hold-read-disagree {a verdict that its margins contradict fails} -body {
    pipit::search::read [string map {"@ b00_k04_s0_pass = 0" "@ b00_k04_s0_pass = 1"} [case search_good.txt]] \
        [list [list [delay_search]]] 1.8
} -returnCodes error -match glob -result {*step 4: ngspice judged 1, the margins give 0}

test hold-read-margin {a margin that its values contradict fails} -body {
    pipit::search::read [string map {"@ b00_k04_s0_mdelay = 5.70000E-10" "@ b00_k04_s0_mdelay = -5.70000E-10"} [case search_good.txt]] \
        [list [list [delay_search]]] 1.8
} -returnCodes error -match glob -result {*step 4: mdelay echoed as -5.7e-10, but its values give 5.7e-10}

test hold-read-offset {an offset off the bracket fails} -body {
    pipit::search::read [string map {"@ b00_k06_s0_offset = 1.25000E-09" "@ b00_k06_s0_offset = 1.25100E-09"} [case search_good.txt]] \
        [list [list [delay_search]]] 1.8
} -returnCodes error -match glob -result {*step 6: offset 1.251e-09, but the bracket gives 1.25e-09}

test hold-read-state {Q away from its stored value when the window opens fails} -body {
    pipit::search::read [string map {"@ b00_k03_s0_state = 0" "@ b00_k03_s0_state = 0.9"} [case search_good.txt]] \
        [list [list [delay_search]]] 1.8
} -returnCodes error -match glob -result {*step 3: Q was 0.900 V when the window opened, not 0 V}

test hold-read-reference {a reference that fails its own criteria fails the run} -body {
    pipit::search::read [string map {
        "@ b00_k00_s0_band = 1.80000E+00" "@ b00_k00_s0_band = 1.50000E+00"
        "@ b00_k00_s0_mband = -1.80000E-01" "@ b00_k00_s0_mband = 1.20000E-01"
        "@ b00_k00_s0_pass = 1" "@ b00_k00_s0_pass = 0"} [case search_good.txt]] [list [list [delay_search]]] 1.8
} -returnCodes error -match glob -result {*step 0: the reference run failed}

# LIMITS
proc settle_margins {step {k 3} {search ""}} {
    if {$search eq ""} {
        set search [delay_search]
    }
    set base [dict create state 0 t50 4.3e-9 reach 4.4e-9 band 1.8]
    pipit::search::margins $search $k [dict merge $base $step] 1.8 300e-12
}

proc passes {margins} {
    expr {max(0, [tcl::mathfunc::max {*}[dict values $margins]]) == 0}
}

test hold-limit-band-past {Q back by just over 10% of the swing after it switched fails} -body {
    passes [settle_margins {band 1.6199}]
} -result 0

test hold-limit-band-within {Q back by just under 10% of the swing passes} -body {
    passes [settle_margins {band 1.6201}]
} -result 1

test hold-limit-delay-past {CLK to Q 0.1 ps over 1.1 times the reference fails} -body {
    passes [settle_margins [list t50 [expr {4e-9 + 330.1e-12}]]]
} -result 0

test hold-limit-delay-within {CLK to Q 0.1 ps under 1.1 times the reference passes} -body {
    passes [settle_margins [list t50 [expr {4e-9 + 329.9e-12}]]]
} -result 1

test hold-limit-reach-past {Q that reaches the band only as the window closes fails} -body {
    passes [settle_margins [list reach [expr {9.99e-9 - 1.9e-12}]]]
} -result 0

test hold-limit-reference-no-delay {the reference step is not judged on CLK to Q} -body {
    dict keys [settle_margins [list t50 5e-9] 0]
} -result {mreach mband}

test hold-limit-steady-past {a standing Q that moves just over 10% of the swing fails} -body {
    passes [pipit::search::margins [standing_search] 3 {state 0 high 0.1801 low 0} 1.8 0]
} -result 0

test hold-limit-steady-within {a standing Q that moves just under 10% of the swing passes} -body {
    passes [pipit::search::margins [standing_search] 3 {state 0 high 0.1799 low -0.1799} 1.8 0]
} -result 1

test hold-limit-steady-below {a standing Q that undershoots by over 10% of the swing fails} -body {
    passes [pipit::search::margins [standing_search] 3 {state 0 high 0 low -0.1801} 1.8 0]
} -result 0

# FIT
# The window closes at 9.99 ns and a transition must end the settling time before it.
proc far_search {far ramp} {
    pipit::search::make fit 0 steady 0 3.99e-9 9.99e-9 4e-9 0.5e-9 $far \
        [dict create clk {0 1.8 4e-9 1.6667e-11} d [list 0 1.8 {offset 4e-9 1} $ramp]] {}
}

proc last_ramp {} {
    expr {2 * (9.99e-9 - $pipit::search::settle - 6.5e-9)}
}

test hold-fit-past {a D ramp that ends 1 ps into the settling time does not fit} -body {
    far_search 2.5e-9 [expr {[last_ramp] + 2e-12}]
} -returnCodes error -match glob -result {fit: the d transition at 6.5 ns*does not fit the half period*}

test hold-fit-within {a D ramp that ends 1 ps before the settling time fits} -body {
    dict get [far_search 2.5e-9 [expr {[last_ramp] - 2e-12}]] far
} -result 2.5e-9

test hold-fit-early {a near end whose ramp starts before the operating point settles does not fit} -body {
    pipit::search::make early 0 steady 0 3.99e-9 9.99e-9 4e-9 -3.9e-9 2e-9 \
        [dict create clk {0 1.8 4e-9 1.6667e-11} d {0 1.8 {offset 4e-9 1} 1.6667e-11}] {}
} -returnCodes error -match glob -result {early: the d transition at 0.1 ns*does not fit*}

test hold-fit-grid {the 1.5 ns grid point fits, 2 ns clock and D slews do not} -body {
    list [llength [pipit::hold::batches 1.8 rise 1.5e-9]] \
        [catch {pipit::hold::batches 1.8 rise 2e-9} message] $message
} -result {1 1 {rise_switching_dfall_c2000ps_d2000ps: the d transition at 1.5 ns (ramp 3.333 ns) does not fit the half period (window closes at 7.333 ns)}}

# GRID
test hold-grid-garbled {a slew that is not a number fails} -body {
    pipit::hold::batches 1.8 rise {0.01e-9 0.5n}
} -returnCodes error -result {a slew is a positive number, not '0.5n'}

test hold-grid-negative {a negative slew fails} -body {
    pipit::hold::batches 1.8 rise -0.5e-9
} -returnCodes error -result {a slew is a positive number, not '-0.5e-9'}

test hold-grid-edge {an edge that is neither rise nor fall fails} -body {
    pipit::hold::batches 1.8 high
} -returnCodes error -result {a clock edge is rise or fall, not 'high'}

test hold-grid-full {both edges over the 3 x 3 grid give 18 batches of four races} -body {
    set batches [pipit::hold::batches 1.8]
    list [llength $batches] [lsort -unique [lmap batch $batches {llength $batch}]] \
        [lmap search [lindex $batches 0] {dict get $search name}]
} -result {18 4 {rise_switching_dfall_c10ps_d10ps rise_switching_drise_c10ps_d10ps rise_standing_drise_c10ps_d10ps rise_standing_dfall_c10ps_d10ps}}

test hold-grid-races {switching starts D at the new value, standing at the stored one} -body {
    set batch [lindex [pipit::hold::batches 1.8 fall] 0]
    lmap search $batch {list [dict get $search kind] [dict get $search value] [lrange [dict get $search sources d] 0 1] [lrange [dict get $search sources clk] 0 1]}
} -result {{settle 1 {1.8 0} {1.8 0}} {settle 0 {0 1.8} {1.8 0}} {steady 0 {0 1.8} {1.8 0}} {steady 1 {1.8 0} {1.8 0}}}

# DECK
test hold-deck-transients {the control block runs one transient a step of every batch} -body {
    set batches [pipit::hold::batches 1.8 rise 0.5e-9]
    set deck [pipit::search::deck title "* header" {} {0 1 0 1} cell {CLK D VGND VNB VPB VPWR Q} 1.8 $pipit::hold::nets 0 $batches]
    regexp -all -line {^tran } $deck
} -result 14

test hold-deck-reset-tied {a RESET_B that the hold bench does not drive is tied to VDD} -body {
    set deck [pipit::search::deck title "* header" {} {0 1 0 1} cell {CLK D RESET_B VGND VNB VPB VPWR Q} 1.8 $pipit::hold::nets 0 \
        [pipit::hold::batches 1.8 rise 0.5e-9]]
    regexp -inline -line {^xs0 .*$} $deck
} -result {{xs0 s0_clk s0_d vdd 0 0 vdd vdd s0_q cell}}

test hold-deck-nodeset {every latch node starts at the slot's stored Q} -body {
    lindex [pipit::search::slot_lines 1 cell {CLK D VGND VNB VPB VPWR Q} 1.8 $pipit::hold::nets 1 0] end
} -result {.nodeset v(xs1.a)=1.8 v(xs1.an)=0.0 v(xs1.b)=1.8 v(xs1.bn)=0.0 v(xs1.m)=0.0}

test hold-deck-unknown-port {a port the bench does not drive fails} -body {
    pipit::search::slot_lines 0 cell {CLK D SET_B VGND VNB VPB VPWR Q} 1.8 {} "" 0
} -returnCodes error -result {cell has a port 'SET_B' that the search bench does not drive}

test hold-deck-offset {a bisection step moves D to the middle of the echoed bracket} -body {
    set lines [pipit::search::step_setup [delay_search] 4 0]
    list [lindex $lines 0] [lindex $lines 2]
} -result {{let s0_o = ( $s0_low + $s0_high ) / 2} {let s0_td = 3.9916665e-09 + 1 * s0_o}}

# FIGURES
test hold-figures-worst-rise-first {the worst hold over both edges is the larger, rise listed first} -body {
    lassign [pipit::hold::figures h [dict create \
        rise_standing_drise_c10ps_d10ps [result 100e-12] fall_standing_drise_c10ps_d10ps [result 250e-12]]] figures
    lmap name {h_rise_standing_worst_ps h_fall_standing_worst_ps h_standing_worst_ps h_worst_ps} {
        format %.1f [dict get $figures $name]
    }
} -result {100.0 250.0 250.0 250.0}

test hold-figures-worst-fall-first {the worst hold over both edges is the larger, fall listed first} -body {
    lassign [pipit::hold::figures h [dict create \
        fall_standing_drise_c10ps_d10ps [result 100e-12] rise_standing_drise_c10ps_d10ps [result 250e-12]]] figures
    lmap name {h_standing_worst_ps h_worst_ps} {format %.1f [dict get $figures $name]}
} -result {250.0 250.0}

test hold-figures-races-apart {each race keeps its own worst} -body {
    lassign [pipit::hold::figures h [dict create \
        rise_switching_dfall_c10ps_d10ps [result -40e-12] rise_standing_drise_c10ps_d10ps [result -60e-12]]] figures
    lmap name {h_switching_worst_ps h_standing_worst_ps h_worst_ps} {format %.1f [dict get $figures $name]}
} -result {-40.0 -60.0 -40.0}

test hold-figures-no-hold {a point with no hold is a miss and has no figure} -body {
    lassign [pipit::hold::figures h [dict create \
        rise_switching_dfall_c10ps_d10ps [result 2.5e-9 0 0] rise_switching_drise_c10ps_d10ps [result 0 1 1]]] figures misses
    list [dict keys $figures] $misses
} -result {{} {{h_rise_switching_dfall_c10ps_d10ps: no hold in the bracket, fails at the far end} {h_rise_switching_drise_c10ps_d10ps: no hold in the bracket, passes at the near end}}}

cleanupTests
