package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char tables.tcl]
source [file join $root char models.tcl]
source [file join $root char model_check.tcl]

set library [file join $root tests cases models lib.spice]

proc case {name} {
    set handle [open [file join $::root tests cases models $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc statements {text} {
    lmap line [split $text \n] {
        if {[string index $line 0] eq "*" || [string trim $line] eq ""} continue
        set line
    }
}

# CUT
test models-cut-first-line {the first line names the generator, the library and the section} -body {
    lindex [split [pipit::models::cut $library tt {dev_a dev_b}] \n] 0
} -result "* written by char/models.tcl from $library, section tt"

test models-cut-kept {the devices, what they use and every option are kept, in the library's order} -body {
    statements [pipit::models::cut $library tt {dev_a dev_b}]
} -result [list \
    {.param corner_factor=1} \
    {.param shift_dev_a = {0.0+corner_factor*0.0}} \
    {.param shift_dev_c = {0.0+corner_factor*0.0}} \
    {.option scale=1.0u} \
    {.param} \
    {+ depth_dev_a = {shift_dev_a*2} ; unused_global in a comment} \
    {+ depth_dev_c = {shift_dev_c*2}} \
    {.param base_depth = 0.1} \
    {.subckt dev_a d g s b} \
    {.param l = 1 w = 1} \
    {Mdev_a d g s b dev_a_model l = {l} w = {w}} \
    {.model dev_a_model.0 nmos} \
    {+ level = 54 vth0 = {depth_dev_a+base_depth}} \
    {.ends dev_a} \
    {.subckt dev_b d g s b} \
    {Mdev_b d g s b dev_b_model} \
    {.ends dev_b} \
    {.model dev_b_model.0 nmos level=54}]

test models-cut-verbatim {a subcircuit is copied as it stands, its comments too} -body {
    set source [case devices.spice]
    set first [string first ".subckt dev_a" $source]
    set block [string range $source $first [expr {[string first ".ends dev_a" $source] + 10}]]
    expr {[string first $block [pipit::models::cut $library tt dev_a]] >= 0}
} -result 1

test models-cut-continuation-comment {a comment between a statement and its continuation stays with it} -body {
    set text [pipit::models::cut $library tt dev_a]
    expr {[string first ".param\n* a comment between a statement and its continuation\n+ depth_dev_a" $text] >= 0}
} -result 1

test models-cut-one-device {a device that is not asked for is left out, with its model} -body {
    set text [pipit::models::cut $library tt dev_a]
    list [string match *dev_b* $text] [string match *unused_global\ =* $text] [string match *dev_c_model* $text]
} -result {0 0 0}

test models-cut-lib-call {a .lib call reads the named section of that file, and an unused parameter is left out} -body {
    statements [pipit::models::cut $library sf dev_a]
} -result [list {.param from_other = 1} {.subckt dev_a d g s b} \
    {Mdev_a d g s b dev_a_model vth0 = {from_other}} {.ends dev_a}]

test models-cut-missing-section {a section the library does not hold fails} -body {
    pipit::models::cut $library nokit dev_a
} -returnCodes error -result "$library has no section 'nokit'"

test models-cut-missing-include {an include of a missing file fails} -body {
    pipit::models::cut $library ss dev_a
} -returnCodes error -match glob -result "$library line 10: include of a missing file */params_ss.spice"

test models-cut-unknown-device {a device that the section does not define fails} -body {
    pipit::models::cut $library tt {dev_a nokit_device}
} -returnCodes error -result {device nokit_device is not a subcircuit of the section}

test models-cut-unknown-statement {a statement the cut cannot class fails} -body {
    pipit::models::cut $library ff dev_a
} -returnCodes error -result "$library line 16: unknown statement '.foo'"

test models-cut-garbled-param {a .param that assigns nothing fails} -body {
    pipit::models::cut $library hh dev_a
} -returnCodes error -result "$library line 30: .param that assigns nothing"

test models-cut-open-subckt {a subcircuit without .ends fails} -body {
    pipit::models::cut $library fs dev_a
} -returnCodes error -match glob -result {*open_subckt.spice: subcircuit dev_a from line 1 has no .ends}

test models-write-process {an unknown process corner fails} -body {
    pipit::models::write xx [file join [temporaryDirectory] xx.spice]
} -returnCodes error -result {unknown process corner 'xx', not one of tt, ss, ff, sf, fs}

# HEADER
test models-header-reduced {the reduced source includes the model file by absolute path} -setup {
    set saved $pipit::spice::model_folder
    set pipit::spice::model_folder [makeDirectory reduced_models]
    makeFile "* models" [file join reduced_models tt.spice]
} -body {
    lindex [split [pipit::spice::header tt 1.8 25] \n] 1
} -cleanup {
    set pipit::spice::model_folder $saved
} -result ".include [file normalize [file join [temporaryDirectory] reduced_models tt.spice]]"

test models-header-reduced-missing {a missing model file fails and names its make target} -setup {
    set saved $pipit::spice::model_folder
    set pipit::spice::model_folder [makeDirectory empty_models]
} -body {
    pipit::spice::header ss 1.6 100
} -cleanup {
    set pipit::spice::model_folder $saved
} -returnCodes error -match glob -result {no model file */empty_models/ss.spice; `make build/models/ss.spice` writes it}

test models-header-full {the full source is the section of the combined library} -setup {
    set saved_root [array get ::env PDK_ROOT]
    set pdk [makeDirectory fake_pdk]
    file mkdir [file join $pdk sky130A libs.tech combined]
    makeFile "* library" [file join fake_pdk sky130A libs.tech combined sky130.lib.spice]
    set ::env(PDK_ROOT) $pdk
    set pipit::spice::models full
} -body {
    lindex [split [pipit::spice::header ss 1.6 100] \n] 1
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved_root
    set pipit::spice::models reduced
} -result ".lib [file join [temporaryDirectory] fake_pdk sky130A libs.tech combined sky130.lib.spice] ss"

test models-header-unknown-source {a model source other than reduced or full fails} -setup {
    set pipit::spice::models nokit
} -body {
    pipit::spice::header tt 1.8 25
} -cleanup {
    set pipit::spice::models reduced
} -returnCodes error -result {unknown model source 'nokit', not reduced or full}

# COMPARISON
proc pair {family name full reduced} {
    set result [pipit::model_check::compare $family [dict create $name $full] [dict create $name $reduced]]
    return [expr {[llength [dict get $result failures]] == 0}]
}

test models-compare-identical {equal figures are bit-identical} -body {
    set figures {Q0_cell_rise_0_0 3e-10 Q0_rise_transition_0_0 5e-11 index_1_0 1.2e-10}
    set result [pipit::model_check::compare delay $figures $figures]
    list [dict get $result identical] [dict get $result figures] [dict get $result failures]
} -result {1 3 {}}

test models-compare-delay-relative {a delay of 300 ps passes 0.99% off and fails 1.01% off} -body {
    list [pair delay Q0_cell_rise_0_0 300e-12 302.97e-12] [pair delay Q0_cell_rise_0_0 300e-12 303.03e-12] \
        [pair delay Q0_cell_fall_0_0 300e-12 297.03e-12] [pair delay Q0_cell_fall_0_0 300e-12 296.97e-12]
} -result {1 0 1 0}

test models-compare-delay-absolute {a delay of 50 ps passes 0.99 ps off and fails 1.01 ps off} -body {
    list [pair delay Q0_cell_rise_0_0 50e-12 50.99e-12] [pair delay Q0_cell_rise_0_0 50e-12 51.01e-12]
} -result {1 0}

test models-compare-slew {a slew has the delay's bounds} -body {
    list [pair delay Q1_fall_transition_0_0 200e-12 201.98e-12] [pair delay Q1_fall_transition_0_0 200e-12 202.02e-12] \
        [pair delay Q1_rise_transition_0_0 20e-12 20.99e-12] [pair delay Q1_rise_transition_0_0 20e-12 21.01e-12]
} -result {1 0 1 0}

test models-compare-constraint {a constraint passes within 5% or 15 ps and fails past both} -body {
    list [pair constraint setup_rise_c10ps_d10ps_b0 1000e-12 1049e-12] [pair constraint setup_rise_c10ps_d10ps_b0 1000e-12 1051e-12] \
        [pair constraint hold_fall_c10ps_d10ps_b1 -20e-12 -5.1e-12] [pair constraint hold_fall_c10ps_d10ps_b1 -20e-12 -4.9e-12]
} -result {1 0 1 0}

test models-compare-constraint-reference {a constraint's reference CLK to Q has the delay's bounds} -body {
    list [pair constraint setup_rise_c10ps_d10ps_b0_reference_b0 300e-12 302.97e-12] \
        [pair constraint setup_rise_c10ps_d10ps_b0_reference_b0 300e-12 303.03e-12]
} -result {1 0}

test models-compare-pulse {a pulse width passes within 5% or 15 ps and fails past both} -body {
    list [pair pulse high_10ps 400e-12 419.9e-12] [pair pulse high_10ps 400e-12 420.1e-12] \
        [pair pulse low_10ps 100e-12 114.9e-12] [pair pulse low_10ps 100e-12 115.1e-12]
} -result {1 0 1 0}

test models-compare-capacitance {a capacitance passes 0.99% off and fails 1.01% off} -body {
    list [pair capacitance CLK_rise_capacitance 2e-15 2.0198e-15] [pair capacitance CLK_rise_capacitance 2e-15 2.0202e-15]
} -result {1 0}

test models-compare-leakage {a leakage passes 0.99% off and fails 1.01% off} -body {
    list [pair leakage power_3 1e-10 0.9901e-10] [pair leakage power_3 1e-10 0.9899e-10]
} -result {1 0}

test models-compare-energy {a charge passes 0.99% off and fails 1.01% off} -body {
    list [pair power charge_0_0_c1_rise 4e-14 4.0396e-14] [pair power charge_0_0_c1_rise 4e-14 4.0404e-14] \
        [pair power data_0_b1_l0_fall_charge 1e-15 1.0099e-15] [pair power data_0_b1_l0_fall_charge 1e-15 1.0101e-15]
} -result {1 0 1 0}

test models-compare-exact {a schedule, a count or an input must be equal} -body {
    list [pair power half_0_0 3e-9 3e-9] [pair power half_0_0 3e-9 3.0000001e-9] [pair leakage states 8 9] \
        [pair delay index_2_0 5e-13 5.0001e-13]
} -result {1 0 0 0}

test models-compare-failure-line {a failure gives both values in the figure's unit and the bound} -body {
    list {*}[dict get [pipit::model_check::compare delay {Q0_cell_fall_0_0 360e-12} {Q0_cell_fall_0_0 444e-12}] failures] \
        {*}[dict get [pipit::model_check::compare leakage {power_0 3e-11} {power_0 2e-11}] failures] \
        {*}[dict get [pipit::model_check::compare leakage {states 32} {states 31}] failures]
} -result {{Q0_cell_fall_0_0: full 360 ps, reduced 444 ps, past 1% or 1 ps (delay)} {power_0: full 30 pW, reduced 20 pW, past 1% (leakage)} {states: full 32, reduced 31, not equal}}

test models-compare-missing-reduced {a figure missing from the reduced side fails} -body {
    set result [pipit::model_check::compare delay {Q0_cell_rise_0_0 3e-10 Q0_cell_fall_0_0 3e-10} {Q0_cell_rise_0_0 3e-10}]
    list [dict get $result identical] [dict get $result failures]
} -result {0 {{Q0_cell_fall_0_0: missing from the reduced side}}}

test models-compare-missing-full {a figure missing from the full side fails} -body {
    set result [pipit::model_check::compare delay {Q0_cell_rise_0_0 3e-10} {Q0_cell_rise_0_0 3e-10 Q0_cell_fall_0_0 3e-10}]
    dict get $result failures
} -result {{Q0_cell_fall_0_0: missing from the full side}}

test models-compare-empty {no figures at all fails} -body {
    dict get [pipit::model_check::compare delay {} {}] failures
} -result {{no figures}}

test models-compare-garbled {a figure that is not a number fails} -body {
    dict get [pipit::model_check::compare capacitance {CLK_rise_capacitance 2e-15} {CLK_rise_capacitance nan?}] failures
} -result {{CLK_rise_capacitance: not a finite number on both sides ('2e-15', 'nan?')}}

test models-compare-not-finite {a figure that is NaN or infinite on either side fails} -body {
    list {*}[dict get [pipit::model_check::compare leakage {power_0 NaN} {power_0 NaN}] failures] \
        {*}[dict get [pipit::model_check::compare leakage {power_0 3e-11} {power_0 Inf}] failures]
} -result {{power_0: not a finite number on both sides ('NaN', 'NaN')} {power_0: not a finite number on both sides ('3e-11', 'Inf')}}

test models-compare-unknown-figure {a figure without a bound fails} -body {
    dict get [pipit::model_check::compare delay {Q0_setup 1e-10} {Q0_setup 1e-10}] failures
} -result {{no bound for figure Q0_setup of family delay}}

test models-compare-largest {the largest difference is found whichever figure comes first} -body {
    set small {Q0_cell_rise_0_0 300e-12 Q1_cell_rise_0_0 100e-12}
    set large {Q0_cell_rise_0_0 300.5e-12 Q1_cell_rise_0_0 100.3e-12}
    set forward [pipit::model_check::compare delay $small $large]
    set backward [pipit::model_check::compare delay {Q1_cell_rise_0_0 100e-12 Q0_cell_rise_0_0 300e-12} \
        {Q1_cell_rise_0_0 100.3e-12 Q0_cell_rise_0_0 300.5e-12}]
    set swapped [pipit::model_check::compare delay {Q0_cell_rise_0_0 300e-12 Q1_cell_rise_0_0 100e-12} \
        {Q0_cell_rise_0_0 300.2e-12 Q1_cell_rise_0_0 100.6e-12}]
    list [lindex [dict get $forward absolute] 0] [lindex [dict get $forward relative] 0] \
        [lindex [dict get $backward absolute] 0] [lindex [dict get $backward relative] 0] \
        [lindex [dict get $swapped absolute] 0] [lindex [dict get $swapped relative] 0] [dict get $forward identical]
} -result {Q0_cell_rise_0_0 Q1_cell_rise_0_0 Q0_cell_rise_0_0 Q1_cell_rise_0_0 Q1_cell_rise_0_0 Q1_cell_rise_0_0 0}

test models-compare-flatten {lists spread into numbered figures as the family files print them} -body {
    pipit::model_check::flatten {index_1 {1e-10} states 8 power {1e-10 2e-10}}
} -result {index_1_0 1e-10 states 8 power_0 1e-10 power_1 2e-10}

test models-compare-load {the supply current of the model load has the leakage's bound} -body {
    list [pair load supply 5e-11 5.0495e-11] [pair load supply 5e-11 5.0505e-11]
} -result {1 0}

# MODEL LOAD
test models-load-deck {the operating point ties every input low and every supply to its rail} -body {
    lrange [split [pipit::model_check::load_deck pipit_mbdff2_1 1.8 "* header" /cells/a.spice] \n] 0 4
} -result {{* model load, pipit_mbdff2_1} {* header} {.include /cells/a.spice} {vs vdd 0 1.8} {x0 0 0 0 0 0 vdd vdd q0 q1 pipit_mbdff2_1}}

cleanupTests
