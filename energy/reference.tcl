source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]

namespace eval pipit::reference {
    # the lesson's inverter and its printed figures
    variable load 20e-15
    variable vdd 1.8
    variable lesson {e_cycle_fJ 71.4 i_low_fA 246 i_high_pA 423}
}

# REFERENCE INVERTER
# Dynamic, Short-Circuit and Leakage Power, sections Switching Energy and
# Leakage: standard-Vt pull-up, tt at ngspice's default 27 C.
proc pipit::reference::deck {} {
    variable load
    variable vdd
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    return [join [list \
        "* reference inverter" \
        ".lib $library tt" \
        ".options gmin=1e-18" \
        "Vdd vdd 0 $vdd" \
        "Vin in 0 PULSE(0 $vdd 1n 50p 50p 4.95n 10n)" \
        "XMN out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15" \
        "XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15" \
        "CL out 0 $load" \
        ".control" \
        "tran 1p 30n" \
        "meas tran q_cycle integ i(Vdd) from=11n to=21n" \
        "echo \"@ q_cycle = \$&q_cycle\"" \
        "dc Vin 0 $vdd 0.01" \
        "meas dc i_low find i(Vdd) at=0" \
        "meas dc i_high find i(Vdd) at=$vdd" \
        "echo \"@ i_low = \$&i_low\"" \
        "echo \"@ i_high = \$&i_high\"" \
        ".endc" \
        ".end"] \n]
}

proc pipit::reference::run {folder} {
    variable load
    variable vdd
    variable lesson
    set output [::pipit::spice::run $folder [deck]]
    set values [::pipit::spice::parse $output {q_cycle i_low i_high}]
    set energy [expr {-[dict get $values q_cycle] * $vdd}]
    set lines [list \
        [::pipit::spice::figure reference_e_cycle_fJ [expr {$energy * 1e15}]] \
        [::pipit::spice::figure reference_e_cycle_fJ_lesson [dict get $lesson e_cycle_fJ]] \
        [::pipit::spice::figure reference_i_low_fA [expr {-[dict get $values i_low] * 1e15}]] \
        [::pipit::spice::figure reference_i_low_fA_lesson [dict get $lesson i_low_fA]] \
        [::pipit::spice::figure reference_i_high_pA [expr {-[dict get $values i_high] * 1e12}]] \
        [::pipit::spice::figure reference_i_high_pA_lesson [dict get $lesson i_high_pA]] \
        [::pipit::spice::figure reference_e_load_subtracted_fJ [expr {($energy - $load * $vdd * $vdd) * 1e15}]]]
    return $lines
}
