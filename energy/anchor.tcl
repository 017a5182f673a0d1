source [file join [file dirname [info script]] energy.tcl]

namespace eval pipit::energy {
    variable anchor_capacitance 20e-15
    variable anchor_vdd 1.8
    variable anchor_tolerance 0.01     ;# share of the hand value
    variable anchor_floor 1e-15        ;# J, load-subtracted energy
}

# ANCHOR
# Two cells through the same deck writer and figures as the flip-flops:
# 20 fF switched between the rails reads C·VDD² = 64.8 fJ a cycle, and 0 fJ
# after the load term; 20 fF on CLK reads 20 fF and 64.8 fJ of pin energy.
proc pipit::energy::anchor {folder cells_file} {
    variable anchor_capacitance
    variable anchor_vdd
    set vdd $anchor_vdd
    set text [::pipit::spice::slurp $cells_file]

    set switch_spec [dict create captures 1 bits 1 clock_nets {} state {} \
        load $anchor_capacitance rises 1 steady 0]
    set pin_spec [dict create captures 1 bits 1 clock_nets {} state {} steady 0]
    set clock [clock 10e-9 50e-12 50e-12]
    set duts [list \
        [energy_dut switch pipit_anchor_switch [ports $text pipit_anchor_switch] $vdd $clock 0 $switch_spec] \
        [energy_dut pin pipit_anchor_pin [ports $text pipit_anchor_pin] $vdd $clock 0 $pin_spec]]

    set header "* ideal elements only\n.param vdd=$vdd"
    set deck [deck "energy anchor" $header [list [file normalize $cells_file]] $duts $vdd]
    set output [::pipit::spice::run $folder $deck]
    set values [::pipit::spice::parse $output [names $duts]]

    set switch [energy_figures [lindex $duts 0] $values $vdd [leak_current [lindex $duts 0] $values $vdd]]
    set pin [energy_figures [lindex $duts 1] $values $vdd [leak_current [lindex $duts 1] $values $vdd]]
    return [dict create \
        anchor_fJ [expr {[dict get $switch before_load] * 1e15}] \
        anchor_subtracted_fJ [expr {[dict get $switch internal] * 1e15}] \
        anchor_pin_fF [expr {[dict get $pin pin_capacitance] * 1e15}] \
        anchor_pin_fJ [expr {[dict get $pin pin] * 1e15}]]
}

# Failures of the anchor figures against the hand calculation, one a line.
proc pipit::energy::anchor_failures {figures} {
    variable anchor_capacitance
    variable anchor_vdd
    variable anchor_tolerance
    variable anchor_floor
    set energy [expr {$anchor_capacitance * $anchor_vdd * $anchor_vdd * 1e15}]
    set capacitance [expr {$anchor_capacitance * 1e15}]
    set failures {}
    foreach {name want} [list anchor_fJ $energy anchor_pin_fF $capacitance anchor_pin_fJ $energy] {
        if {![dict exists $figures $name]} {
            lappend failures "$name is missing"
            continue
        }
        set got [dict get $figures $name]
        if {abs($got - $want) > $anchor_tolerance * $want} {
            lappend failures [format "%s = %.4g, not %.4g within %g%%" $name $got $want [expr {$anchor_tolerance * 100}]]
        }
    }
    if {![dict exists $figures anchor_subtracted_fJ]} {
        lappend failures "anchor_subtracted_fJ is missing"
    } elseif {abs([dict get $figures anchor_subtracted_fJ]) > $anchor_floor * 1e15} {
        lappend failures [format "anchor_subtracted_fJ = %.4g, not 0 within %g fJ" \
            [dict get $figures anchor_subtracted_fJ] [expr {$anchor_floor * 1e15}]]
    }
    return $failures
}
