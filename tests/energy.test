package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root energy clock_energy.tcl]
source [file join $root energy anchor.tcl]
source [file join $root energy crosscheck.tcl]

proc case {name} {
    set handle [open [file join $::root tests cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value want {share 1e-9}} {
    expr {abs($value - $want) <= $share * abs($want)}
}

# Energy device on a cell with no internal clock nets, for hand calculations.
proc bare_dut {clock {spec {}}} {
    set spec [dict merge {captures 1 bits 1 clock_nets {} state {}} $spec]
    pipit::energy::energy_dut cell bare {CLK D VGND VNB VPB VPWR Q} 1.8 $clock 0 $spec
}

# CLOCK
test energy-clock-edges-just-at-period {a rise plus fall time equal to the period is refused} -body {
    pipit::energy::clock 5e-9 2e-9 3e-9
} -returnCodes error -match glob -result {rise plus fall time*is not below the period*}

test energy-clock-edges-past-period {a rise plus fall time over the period is refused} -body {
    pipit::energy::clock 5e-9 3e-9 3e-9
} -returnCodes error -match glob -result {rise plus fall time*}

test energy-clock-edges-just-below-period {a rise plus fall time 1 ps under the period is taken} -body {
    near [dict get [pipit::energy::clock 5e-9 2e-9 2.999e-9] high] 0.5e-12 1e-6
} -result 1

test energy-clock-half-period {the clock is high for half the period between its midpoints} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set rise [pipit::energy::capture_time $clock 2 0]
    set fall [pipit::energy::capture_time $clock 2 1]
    near [expr {$fall - $rise}] 5e-9
} -result 1

test energy-clock-garbled {a clock time that is not a number is refused} -body {
    pipit::energy::clock 10n 50p 50p
} -returnCodes error -match glob -result {clock times must be positive numbers*}

test energy-clock-zero-edge {a zero edge time is refused} -body {
    pipit::energy::clock 10e-9 0 50e-12
} -returnCodes error -match glob -result {clock times must be positive numbers*}

test energy-pulse {the source ramps 0 to 100% over the edge times} -body {
    pipit::energy::pulse [pipit::energy::clock 10e-9 1e-9 1e-9] 1.8
} -result {PULSE(0 1.8 1e-09 1e-09 1e-09 4e-09 1e-08)}

# WINDOW
test energy-window-whole {three whole cycles are counted as three} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    lassign [pipit::energy::window $clock 1 3] from to
    pipit::energy::cycles_in $clock $from $to
} -result 3

test energy-window-just-past {a window just past three whole cycles is refused} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    lassign [pipit::energy::window $clock 1 3] from to
    pipit::energy::cycles_in $clock $from [expr {$to + 1e-12}]
} -returnCodes error -match glob -result {*not a whole number}

test energy-window-just-short {a window just short of three whole cycles is refused} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    lassign [pipit::energy::window $clock 1 3] from to
    pipit::energy::cycles_in $clock $from [expr {$to - 1e-12}]
} -returnCodes error -match glob -result {*not a whole number}

test energy-window-half-cycle {half a cycle is refused} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    pipit::energy::cycles_in $clock 0 5e-9
} -returnCodes error -match glob -result {*0.5 cycles, not a whole number}

test energy-window-fraction {a window of 2.5 cycles cannot be asked for} -body {
    pipit::energy::window [pipit::energy::clock 10e-9 50e-12 50e-12] 1 2.5
} -returnCodes error -result {a window is a whole number of cycles, not '2.5'}

test energy-window-starts-in-low-phase {the window starts in the middle of a low phase} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    lassign [pipit::energy::window $clock 1 3] from to
    list [near $from [expr {11e-9 - 4.95e-9 / 2}]] [near $to [expr {$from + 30e-9}]]
} -result {1 1}

test energy-edge-label {edge times print in ps or ns} -body {
    lmap edge {50e-12 1e-9 2e-9 1.5e-9} {pipit::energy::edge_label $edge}
} -result {50ps 1ns 2ns 1500ps}

test energy-edge-label-fraction {an edge that is not a whole ps is refused} -body {
    pipit::energy::edge_label 2.5e-12
} -returnCodes error -match glob -result {*not a whole number of picoseconds}

# PORTS
test energy-ports {ports come from the subcircuit line} -body {
    pipit::energy::ports [case anchor_cells.spice] pipit_anchor_switch
} -result {CLK VGND VPWR X}

test energy-ports-missing {a cell that is not in the netlist fails} -body {
    pipit::energy::ports [case anchor_cells.spice] pipit_dedff_9
} -returnCodes error -result {no .subckt pipit_dedff_9 in the netlist}

test energy-instance-no-clock {a cell without CLK is refused} -body {
    pipit::energy::instance cell bare {D VGND VPWR Q} 1.8 5e-15
} -returnCodes error -result {bare has no CLK pin}

test energy-instance-wells {VPB shares the VPWR source and VNB is ground} -body {
    lindex [dict get [pipit::energy::instance cell bare {CLK D VGND VNB VPB VPWR Q} 1.8 5e-15] lines] end
} -result {xcell cell_clk cell_d 0 0 cell_vdd cell_vdd cell_q bare}

test energy-unknown-cell {a cell with no entry fails} -body {
    pipit::energy::cell sky130_fd_sc_hd__dfxbp_1
} -returnCodes error -result {no clock energy entry for cell 'sky130_fd_sc_hd__dfxbp_1'}

# READER
test energy-parse-good {echoed figures are read, and ngspice's own meas lines are ignored} -body {
    set values [pipit::spice::parse [case ngspice_good.txt] {cell_qsup cell_qpin cell_ileak_low}]
    list [dict get $values cell_qsup] [dict get $values cell_qpin] [dict get $values cell_ileak_low]
} -result {-7.01944e-14 -3.67e-15 1.23e-11}

test energy-parse-failed-measure {a failed measure, echoed empty, fails the run} -body {
    pipit::spice::parse [case ngspice_failed_measure.txt] {cell_qsup cell_qpin}
} -returnCodes error -match glob -result {ngspice: Error: measure*garbled line: @ cell_qpin = *missing figure: cell_qpin}

test energy-parse-truncated {a truncated output fails} -body {
    pipit::spice::parse [case ngspice_truncated.txt] {cell_qsup cell_qpin}
} -returnCodes error -match glob -result {garbled line: @ cell_qp*missing figure: cell_qpin}

test energy-parse-aborted {an aborted transient fails even with every figure printed} -body {
    pipit::spice::parse [case ngspice_aborted.txt] {cell_qsup cell_qpin}
} -returnCodes error -match glob -result {ngspice: doAnalyses: TRAN:  Timestep too small*}

test energy-parse-twice {a figure printed twice fails} -body {
    pipit::spice::parse [case ngspice_twice.txt] {cell_qsup cell_qpin}
} -returnCodes error -result {figure printed twice: cell_qsup}

test energy-parse-empty {no output fails} -body {
    pipit::spice::parse "" {cell_qsup}
} -returnCodes error -result {no ngspice output}

test energy-parse-missing {a figure that is not printed fails} -body {
    pipit::spice::parse [case ngspice_good.txt] {cell_qsup cell_qpin cell_ileak_high}
} -returnCodes error -result {missing figure: cell_ileak_high}

test energy-run-no-ngspice {a run without ngspice on the path fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set folder [makeDirectory no_ngspice]
} -body {
    pipit::spice::run $folder "* empty\n.end"
} -cleanup {
    set ::env(PATH) $saved
    removeDirectory no_ngspice
} -returnCodes error -match glob -result {ngspice failed in *}

test energy-figure-name {a figure name with a space is refused} -body {
    pipit::spice::figure "dedff ratio" 0.5
} -returnCodes error -result {bad figure name 'dedff ratio'}

test energy-figure-value {a figure that is not a number is refused} -body {
    pipit::spice::figure dedff_ratio_50ps ""
} -returnCodes error -result {figure dedff_ratio_50ps is not a number: ''}

# FIGURES READ BACK
test figures-read {printed figures read back by name} -body {
    pipit::spice::read_figures "a_ratio_50ps = 0.4\n\nb_clk_fF = 2.041\n"
} -result {a_ratio_50ps 0.4 b_clk_fF 2.041}

test figures-read-garbled {a garbled figure line fails} -body {
    pipit::spice::read_figures "a_ratio_50ps = 0.4\na_ratio_1ns = about 0.4\n"
} -returnCodes error -match glob -result {garbled figure line*}

test figures-read-twice {a figure printed twice fails} -body {
    pipit::spice::read_figures "a_ratio_50ps = 0.4\na_ratio_50ps = 0.5\n"
} -returnCodes error -result {figure printed twice: a_ratio_50ps}

test figures-need-missing {a missing figure fails} -body {
    pipit::spice::need {a_ratio_50ps 0.4} a_ratio_1ns
} -returnCodes error -result {missing figure a_ratio_1ns}

# CORNERS
test energy-corner-tt {the typical corner's name is read} -body {
    pipit::spice::corner tt_025C_1v80
} -result {name tt_025C_1v80 process tt vdd 1.80 temp 25}

test energy-corner-cold {a corner below 0 C is read} -body {
    dict get [pipit::spice::corner ss_n40C_1v60] temp
} -result -40

test energy-corner-garbled {a corner name of another form is refused} -body {
    pipit::spice::corner nokit_tt
} -returnCodes error -match glob -result {corner name 'nokit_tt' is not of the form*}

test energy-header-process {an unknown process corner is refused} -body {
    pipit::spice::header xx 1.8 25
} -returnCodes error -result {unknown process corner 'xx'}

# FIGURES
test energy-figures-round-numbers {supply, leakage, pin and per-bit energy from round numbers} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set dut [bare_dut $clock {captures 2}]
    # 180 fJ from the supply over 3 cycles, 1 nA of leakage, 2 fF on CLK
    set values [dict create cell_qsup [expr {-180e-15 / 1.8}] cell_qpin [expr {-2e-15 * 1.8}] \
        cell_q_max 0.01 cell_q_min -0.01]
    set figures [pipit::energy::energy_figures $dut $values 1.8 1e-9]
    set leak_per_cycle [expr {1e-9 * 1.8 * 10e-9}]
    list \
        [near [dict get $figures internal] [expr {60e-15 - $leak_per_cycle}]] \
        [near [dict get $figures pin_capacitance] 2e-15] \
        [near [dict get $figures pin] 6.48e-15] \
        [near [dict get $figures bit_total] [expr {(60e-15 - $leak_per_cycle + 6.48e-15) / 2}]] \
        [dict get $figures steady]
} -result {1 1 1 1 1}

test energy-figures-four-bits {a 4-bit cell's energy is divided by its four bits, not by 1 or 2} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set dut [bare_dut $clock {bits 4}]
    # 4 × 30 fJ a cycle over 3 cycles, 4 × 1 fF on CLK
    set values [dict create cell_qsup [expr {-360e-15 / 1.8}] cell_qpin [expr {-4e-15 * 1.8}] \
        cell_q_max 0 cell_q_min 0]
    set figures [pipit::energy::energy_figures $dut $values 1.8 0]
    list [near [dict get $figures bit_internal] 30e-15] [near [dict get $figures bit_pin] 3.24e-15]
} -result {1 1}

test energy-multi-bit-entries {each multi-bit cell holds every bit's stored nodes once} -body {
    lmap name {pipit_mbdff2_1 pipit_mbdff4_1} {
        set spec [pipit::energy::cell $name]
        list [dict get $spec bits] [dict get $spec captures] [dict size [dict get $spec state]] \
            [dict get $spec state master_b[expr {[dict get $spec bits] - 1}]] [dict get $spec state slave_n_b0]
    }
} -result {{2 1 8 1 0} {4 1 16 1 0}}

test energy-figures-load-term {one rising output edge a cycle takes C·VDD² off} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set dut [bare_dut $clock {load 20e-15 rises 1 steady 0}]
    set values [dict create cell_qsup [expr {-3 * 20e-15 * 1.8}] cell_qpin 0 cell_q_max 1.8 cell_q_min 0]
    set figures [pipit::energy::energy_figures $dut $values 1.8 0]
    list [near [dict get $figures before_load] 64.8e-15] [expr {abs([dict get $figures internal]) < 1e-20}]
} -result {1 1}

test energy-figures-output-moved {an output that moves just over 10% of VDD is not steady} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set dut [bare_dut $clock]
    set values [dict create cell_qsup -1e-13 cell_qpin -3.6e-15 cell_q_max 0.181 cell_q_min 0]
    dict get [pipit::energy::energy_figures $dut $values 1.8 0] steady
} -result 0

test energy-figures-output-just-steady {an output that moves just under 10% of VDD is steady} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set dut [bare_dut $clock]
    set values [dict create cell_qsup -1e-13 cell_qpin -3.6e-15 cell_q_max 0.179 cell_q_min 0]
    dict get [pipit::energy::energy_figures $dut $values 1.8 0] steady
} -result 1

test energy-figures-missing {a missing measure fails} -body {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    pipit::energy::energy_figures [bare_dut $clock] [dict create cell_qsup -1e-13] 1.8 0
} -returnCodes error -match glob -result {*cell_qpin*}

# LEAKAGE
test energy-leak-mean {leakage is the mean of the clock-low and clock-high points} -body {
    set dut [bare_dut [pipit::energy::clock 10e-9 50e-12 50e-12]]
    set values [dict create cell_ileak_low 10e-12 cell_ileak_high 30e-12 cell_q_op_low 0 cell_q_op_high 0]
    near [pipit::energy::leak_current $dut $values 1.8] 20e-12
} -result 1

test energy-leak-wrong-state {an operating point with Q away from D fails} -body {
    set dut [bare_dut [pipit::energy::clock 10e-9 50e-12 50e-12]]
    set values [dict create cell_ileak_low 10e-12 cell_ileak_high 30e-12 cell_q_op_low 0 cell_q_op_high 1.8]
    pipit::energy::leak_current $dut $values 1.8
} -returnCodes error -match glob -result {cell: the operating point with CLK high left cell_q at 1.800 V, not 0.000 V}

test energy-leak-just-past {an operating point with Q just over 10% of VDD from D fails} -body {
    set dut [bare_dut [pipit::energy::clock 10e-9 50e-12 50e-12]]
    set values [dict create cell_ileak_low 10e-12 cell_ileak_high 30e-12 cell_q_op_low 0.181 cell_q_op_high 0]
    pipit::energy::leak_current $dut $values 1.8
} -returnCodes error -match glob -result {cell: the operating point with CLK low left cell_q at 0.181 V*}

test energy-leak-just-within {an operating point with Q just under 10% of VDD from D passes} -body {
    set dut [bare_dut [pipit::energy::clock 10e-9 50e-12 50e-12]]
    set values [dict create cell_ileak_low 10e-12 cell_ileak_high 30e-12 cell_q_op_low 0.179 cell_q_op_high 0]
    near [pipit::energy::leak_current $dut $values 1.8] 20e-12
} -result 1

test energy-leak-missing {a missing operating point fails} -body {
    set dut [bare_dut [pipit::energy::clock 10e-9 50e-12 50e-12]]
    pipit::energy::leak_current $dut [dict create cell_ileak_low 10e-12 cell_q_op_low 0 cell_q_op_high 0] 1.8
} -returnCodes error -match glob -result {*cell_ileak_high*}

# CLOCK SLEW
proc slew_figures {first second} {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    set dut [bare_dut $clock {clock_nets {clkn clkp}}]
    set values [dict create cell_qsup -1e-13 cell_qpin -3.6e-15 cell_q_max 0 cell_q_min 0 \
        cell_clkn_rise $first cell_clkn_fall 50e-12 cell_clkp_rise 60e-12 cell_clkp_fall $second]
    dict get [pipit::energy::energy_figures $dut $values 1.8 0] clock_slew
}

test energy-slew-worst-first-net {the slowest internal clock edge is picked when it is on the first net} -body {
    slew_figures 200e-12 100e-12
} -result 2e-10

test energy-slew-worst-second-net {the slowest internal clock edge is picked when it is on the second net} -body {
    slew_figures 100e-12 200e-12
} -result 2e-10

proc slews {d0_rise d1_rise} {
    dict create \
        0 [dict create clock_slews [dict create ck [dict create rise $d0_rise fall 30e-12]]] \
        1 [dict create clock_slews [dict create ck [dict create rise $d1_rise fall 20e-12]]]
}

test energy-net-slews-first-data {each net's slew is the worse data value when D=0 is slower} -body {
    pipit::energy::net_slews mbdff4 50ps [slews 45e-12 40e-12]
} -result {mbdff4_clock_slew_ck_rise_50ps_ps 45.0 mbdff4_clock_slew_ck_fall_50ps_ps 30.0}

test energy-net-slews-second-data {each net's slew is the worse data value when D=1 is slower} -body {
    pipit::energy::net_slews mbdff4 50ps [slews 40e-12 45e-12]
} -result {mbdff4_clock_slew_ck_rise_50ps_ps 45.0 mbdff4_clock_slew_ck_fall_50ps_ps 30.0}

test energy-net-slews-missing {a net with no slew at one data value fails} -body {
    set by_data [slews 40e-12 45e-12]
    dict unset by_data 1 clock_slews ck fall
    pipit::energy::net_slews mbdff4 50ps $by_data
} -returnCodes error -match glob -result {*fall*}

# WORSE DATA VALUE
test energy-worse-first {the larger ratio is picked when D=0 is worse} -body {
    pipit::energy::worse {0 0.56 1 0.55}
} -result {0 0.56}

test energy-worse-second {the larger ratio is picked when D=1 is worse} -body {
    pipit::energy::worse {0 0.55 1 0.56}
} -result {1 0.56}

test energy-worse-garbled {a ratio that is not a number fails} -body {
    pipit::energy::worse {0 0.55 1 nan-ish}
} -returnCodes error -result {ratio at D=1 is not a number: 'nan-ish'}

test energy-worse-empty {no ratio fails} -body {
    pipit::energy::worse {}
} -returnCodes error -result {no ratio to pick from}

# CLK TO Q
proc q_dut {captures} {
    set clock [pipit::energy::clock 10e-9 50e-12 50e-12]
    pipit::energy::clk_to_q_dut cell bare {CLK D VGND VNB VPB VPWR Q} 1.8 $clock \
        [dict create captures $captures bits 1 clock_nets {} state {}]
}

proc q_values {dut delays} {
    set values [dict create]
    set pattern [dict get $dut pattern]
    for {set n 0} {$n < [llength $pattern]} {incr n} {
        dict set values cell_q_level$n [expr {[lindex $pattern $n] * 1.8}]
    }
    foreach event [dict get $dut events] delay $delays {
        lassign $event node n sense edge
        dict set values ${node}_cross$n [expr {$edge + $delay}]
    }
    return $values
}

test energy-clk-to-q-worst-rise-first {the slower edge is picked when Q rise is slower} -body {
    set dut [q_dut 1]
    set figures [pipit::energy::clk_to_q_figures $dut [q_values $dut {400e-12 300e-12}] 1.8]
    list [near [dict get $figures rise] 400e-12 1e-6] [near [dict get $figures worst] 400e-12 1e-6]
} -result {1 1}

test energy-clk-to-q-worst-fall-first {the slower edge is picked when Q fall is slower} -body {
    set dut [q_dut 1]
    set figures [pipit::energy::clk_to_q_figures $dut [q_values $dut {300e-12 400e-12}] 1.8]
    list [near [dict get $figures fall] 400e-12 1e-6] [near [dict get $figures worst] 400e-12 1e-6]
} -result {1 1}

test energy-clk-to-q-both-edges {a dual-edge pattern has each Q sense at each clock edge} -body {
    set dut [q_dut 2]
    set figures [pipit::energy::clk_to_q_figures $dut [q_values $dut {310e-12 320e-12 330e-12 340e-12}] 1.8]
    lsort [dict keys [dict get $figures by_edge]]
} -result {fall_fall fall_rise rise_fall rise_rise}

test energy-clk-to-q-dual-worst-orders {the dual-edge worst is the largest in either order} -body {
    set dut [q_dut 2]
    set first [pipit::energy::clk_to_q_figures $dut [q_values $dut {500e-12 320e-12 330e-12 340e-12}] 1.8]
    set second [pipit::energy::clk_to_q_figures $dut [q_values $dut {310e-12 320e-12 330e-12 500e-12}] 1.8]
    list [near [dict get $first worst] 500e-12 1e-6] [near [dict get $second worst] 500e-12 1e-6]
} -result {1 1}

test energy-clk-to-q-lost-capture {a capture that leaves Q at the old value fails} -body {
    set dut [q_dut 1]
    set values [q_values $dut {300e-12 300e-12}]
    dict set values cell_q_level1 0.2
    pipit::energy::clk_to_q_figures $dut $values 1.8
} -returnCodes error -match glob -result {cell: capture 1 left cell_q at 0.200 V, not 1.800 V}

test energy-clk-to-q-early {a Q edge before its clock edge fails} -body {
    set dut [q_dut 1]
    pipit::energy::clk_to_q_figures $dut [q_values $dut {-1e-12 300e-12}] 1.8
} -returnCodes error -match glob -result {cell: cell_q moved before its clock edge*}

test energy-clk-to-q-settled-just-past {a capture that settles just over 10% of VDD away fails} -body {
    set dut [q_dut 1]
    set values [q_values $dut {300e-12 300e-12}]
    dict set values cell_q_level1 1.619
    pipit::energy::clk_to_q_figures $dut $values 1.8
} -returnCodes error -match glob -result {cell: capture 1 left cell_q at 1.619 V*}

test energy-clk-to-q-settled-just-within {a capture that settles just under 10% of VDD away passes} -body {
    set dut [q_dut 1]
    set values [q_values $dut {300e-12 300e-12}]
    dict set values cell_q_level1 1.621
    near [dict get [pipit::energy::clk_to_q_figures $dut $values 1.8] worst] 300e-12 1e-6
} -result 1

test energy-clk-to-q-missing {a missing Q crossing fails} -body {
    set dut [q_dut 1]
    set values [q_values $dut {300e-12 300e-12}]
    dict unset values cell_q_cross2
    pipit::energy::clk_to_q_figures $dut $values 1.8
} -returnCodes error -match glob -result {*cell_q_cross2*}

# CLK TO Q RATIO
proc q_figures {cell_rise cell_fall base_rise base_fall} {
    dict create mbdff4_clk_to_q_rise_50ps_ps $cell_rise mbdff4_clk_to_q_fall_50ps_ps $cell_fall \
        dfxtp1_clk_to_q_rise_50ps_ps $base_rise dfxtp1_clk_to_q_fall_50ps_ps $base_fall
}

test energy-q-ratio-rise-slower {the slower edge of each cell is taken when rise is slower} -body {
    near [pipit::energy::clk_to_q_ratio [q_figures 400 300 330 320] mbdff4 dfxtp1 50ps] [expr {400.0 / 330}]
} -result 1

test energy-q-ratio-fall-slower {the slower edge of each cell is taken when fall is slower} -body {
    near [pipit::energy::clk_to_q_ratio [q_figures 300 400 320 330] mbdff4 dfxtp1 50ps] [expr {400.0 / 330}]
} -result 1

test energy-q-ratio-mixed {the cell's slower rise goes over the baseline's slower fall} -body {
    near [pipit::energy::clk_to_q_ratio [q_figures 250 200 300 320] mbdff4 dfxtp1 50ps] [expr {250.0 / 320}]
} -result 1

test energy-q-ratio-missing {a missing baseline figure fails} -body {
    pipit::energy::clk_to_q_ratio [dict remove [q_figures 300 400 320 330] dfxtp1_clk_to_q_fall_50ps_ps] mbdff4 dfxtp1 50ps
} -returnCodes error -result {no dfxtp1_clk_to_q_fall_50ps_ps for the CLK to Q ratio of mbdff4}

test energy-q-ratio-garbled {a figure that is not a number fails} -body {
    pipit::energy::clk_to_q_ratio [q_figures 300 4oo 320 330] mbdff4 dfxtp1 50ps
} -returnCodes error -result {mbdff4_clk_to_q_fall_50ps_ps is not a positive number: '4oo'}

test energy-q-ratio-zero {a zero baseline fails} -body {
    pipit::energy::clk_to_q_ratio [q_figures 300 400 0 0] mbdff4 dfxtp1 50ps
} -returnCodes error -result {dfxtp1_clk_to_q_rise_50ps_ps is not a positive number: '0'}

# ANCHOR
test energy-anchor-pass {figures within 1% of the hand values pass} -body {
    pipit::energy::anchor_failures {anchor_fJ 64.2 anchor_subtracted_fJ -0.9 anchor_pin_fF 19.81 anchor_pin_fJ 65.4}
} -result {}

test energy-anchor-just-past {figures just past 1% and 1 fJ fail} -body {
    llength [pipit::energy::anchor_failures {anchor_fJ 64.1 anchor_subtracted_fJ 1.01 anchor_pin_fF 20.21 anchor_pin_fJ 65.5}]
} -result 4

test energy-anchor-wrong-edge {a pin charge taken on the falling edge fails} -body {
    pipit::energy::anchor_failures {anchor_fJ 64.8 anchor_subtracted_fJ 0 anchor_pin_fF -20 anchor_pin_fJ -64.8}
} -match glob -result {{anchor_pin_fF = -20, not 20 within 1%} {anchor_pin_fJ = -64.8, not 64.8 within 1%}}

test energy-anchor-missing {a missing anchor figure fails} -body {
    pipit::energy::anchor_failures {anchor_fJ 64.8 anchor_pin_fF 20 anchor_pin_fJ 64.8}
} -result {{anchor_subtracted_fJ is missing}}

# CROSS-CHECK
test energy-crosscheck-within {3% apart passes} -body {
    lindex [pipit::crosscheck::compare {dfxtp1_int_d0 103 100}] 1
} -result {}

test energy-crosscheck-just-past {just past 3% fails, high or low} -body {
    lmap pair {{dfxtp1_int_d0 103.01 100} {dfxtp1_int_d0 96.99 100}} {
        llength [lindex [pipit::crosscheck::compare $pair] 1]
    }
} -result {1 1}

test energy-crosscheck-garbled {a figure that is not a number fails} -body {
    lindex [pipit::crosscheck::compare {dfxtp1_int_d0 {} 100}] 1
} -result {{dfxtp1_int_d0: cannot compare '' with '100'}}

test energy-crosscheck-half-window {a half-cycle figure fails by a wide margin} -body {
    lindex [pipit::crosscheck::compare {dfxtp1_int_d0 19.08 42.16}] 1
} -match glob -result {{dfxtp1_int_d0: 19.08 against 42.16 from the average-current deck, -54.74%}}

proc independent {rise_at_rise rise_at_fall {changes {}}} {
    dict merge [dict create dfxtp1_d0_fJ 42 dfxtp1_d1_fJ 42 dedff_d0_fJ 48 dedff_d1_fJ 48 \
        mbdff4_d0_fJ 40 mbdff4_d1_fJ 40 \
        dfxtp1_rise 3e-10 dfxtp1_fall 3e-10 \
        dedff_rise_at_rise $rise_at_rise dedff_rise_at_fall $rise_at_fall \
        dedff_fall_at_fall 4e-10 dedff_fall_at_rise 3e-10 \
        mbdff4_q0_rise 2e-10 mbdff4_q1_rise 2.05e-10 mbdff4_q2_rise 2.1e-10 mbdff4_q3_rise 2.08e-10 \
        mbdff4_q0_fall 2.2e-10 mbdff4_q1_fall 2.15e-10 mbdff4_q2_fall 2.12e-10 mbdff4_q3_fall 2.18e-10 \
        slew_27_rise 1e-10 slew_27_fall 4e-11 slew_193_rise 8e-11 slew_193_fall 5e-11 \
        slew_clkb_driver_rise 5.5e-11 slew_clkb_driver_fall 1.7e-11 slew_ck_rise 4.3e-11 slew_ck_fall 4.1e-11] $changes
}

proc study_figures {{changes {}}} {
    dict merge [dict create dfxtp1_int_50ps_d0_fJ 42 dfxtp1_int_50ps_d1_fJ 42 \
        dedff_int_50ps_d0_fJ 24 dedff_int_50ps_d1_fJ 24 \
        mbdff4_int_50ps_d0_fJ 10 mbdff4_int_50ps_d1_fJ 10 \
        dfxtp1_clk_to_q_rise_50ps_ps 300 dfxtp1_clk_to_q_fall_50ps_ps 300 \
        dedff_clk_to_q_rise_50ps_ps 360 dedff_clk_to_q_fall_50ps_ps 400 \
        mbdff4_clk_to_q_rise_50ps_ps 210 mbdff4_clk_to_q_fall_50ps_ps 220 \
        dfxtp1_clock_slew_50ps_ps 100 \
        mbdff4_clock_slew_clkb_driver_rise_50ps_ps 55 mbdff4_clock_slew_clkb_driver_fall_50ps_ps 17 \
        mbdff4_clock_slew_ck_rise_50ps_ps 43 mbdff4_clock_slew_ck_fall_50ps_ps 41] $changes
}

proc crosscheck_failures {study independent} {
    lindex [pipit::crosscheck::compare [pipit::crosscheck::pairs $study $independent]] 1
}

test energy-crosscheck-pairs-rise-edge-worst {the dual-edge Q rise is the slower of both clock edges, rising edge slower} -body {
    lindex [lindex [pipit::crosscheck::compare [pipit::crosscheck::pairs [study_figures] [independent 3.6e-10 3.4e-10]]] 1]
} -result {}

test energy-crosscheck-pairs-fall-edge-worst {the dual-edge Q rise is the slower of both clock edges, falling edge slower} -body {
    lindex [lindex [pipit::crosscheck::compare [pipit::crosscheck::pairs [study_figures] [independent 3.4e-10 3.6e-10]]] 1]
} -result {}

test energy-crosscheck-mbdff4-per-cell {a 4-bit figure left per cell, not per bit, fails} -body {
    crosscheck_failures [study_figures {mbdff4_int_50ps_d0_fJ 40 mbdff4_int_50ps_d1_fJ 40}] [independent 3.6e-10 3.4e-10]
} -match glob -result {{mbdff4_int_d0: 160 against 40 *} {mbdff4_int_d1: 160 against 40 *}}

test energy-crosscheck-mbdff4-half-division {a 4-bit figure divided by two bits fails} -body {
    crosscheck_failures [study_figures {mbdff4_int_50ps_d0_fJ 20 mbdff4_int_50ps_d1_fJ 20}] [independent 3.6e-10 3.4e-10]
} -match glob -result {{mbdff4_int_d0: 80 against 40 *} {mbdff4_int_d1: 80 against 40 *}}

test energy-crosscheck-mbdff4-slowest-first-bit {the 4-bit Q rise is the slowest bit's when it is Q0} -body {
    crosscheck_failures [study_figures {mbdff4_clk_to_q_rise_50ps_ps 230}] [independent 3.6e-10 3.4e-10 {mbdff4_q0_rise 2.3e-10}]
} -result {}

test energy-crosscheck-mbdff4-slowest-last-bit {the 4-bit Q rise is the slowest bit's when it is Q3} -body {
    crosscheck_failures [study_figures {mbdff4_clk_to_q_rise_50ps_ps 230}] [independent 3.6e-10 3.4e-10 {mbdff4_q3_rise 2.3e-10}]
} -result {}

test energy-crosscheck-mbdff4-swapped-edges {a 4-bit Q rise and fall swapped fail} -body {
    set failures [crosscheck_failures [study_figures {mbdff4_clk_to_q_rise_50ps_ps 220 mbdff4_clk_to_q_fall_50ps_ps 210}] \
        [independent 3.6e-10 3.4e-10]]
    lmap failure $failures {lindex [split $failure :] 0}
} -result {mbdff4_clk_to_q_rise mbdff4_clk_to_q_fall}

test energy-crosscheck-mbdff4-swapped-nets {the 4-bit clock nets' slews swapped fail} -body {
    set failures [crosscheck_failures [study_figures {mbdff4_clock_slew_clkb_driver_rise_50ps_ps 43 mbdff4_clock_slew_ck_rise_50ps_ps 55}] \
        [independent 3.6e-10 3.4e-10]]
    lmap failure $failures {lindex [split $failure :] 0}
} -result {mbdff4_clock_slew_clkb_driver_rise mbdff4_clock_slew_ck_rise}

test energy-crosscheck-pairs-missing {a figure missing from the independent deck fails} -body {
    pipit::crosscheck::pairs [study_figures] [dict remove [independent 3.6e-10 3.4e-10] slew_193_fall]
} -returnCodes error -match glob -result {*slew_193_fall*}

# ONE CELL OF THE CROSS-CHECK
test energy-crosscheck-pairs-one-cell {dfxtp_1 alone needs no figure of the other cells} -body {
    set study [dict filter [study_figures] key dfxtp1_*]
    set independent [dict filter [independent 3.6e-10 3.4e-10] script {name value} {
        expr {[string match dfxtp1_* $name] || [string match slew_27_* $name] || [string match slew_193_* $name]}
    }]
    lmap {name ours theirs} [pipit::crosscheck::pairs $study $independent dfxtp1] {set name}
} -result {dfxtp1_int_d0 dfxtp1_int_d1 dfxtp1_clk_to_q_rise dfxtp1_clk_to_q_fall dfxtp1_clock_slew}

test energy-crosscheck-one-cell-half-window {dfxtp_1 alone still fails a half-cycle figure} -body {
    set pairs [pipit::crosscheck::pairs [study_figures {dfxtp1_int_50ps_d0_fJ 19.08}] [independent 3.6e-10 3.4e-10 {dfxtp1_d0_fJ 42.16}] dfxtp1]
    lindex [pipit::crosscheck::compare $pairs] 1
} -match glob -result {{dfxtp1_int_d0: 19.08 against 42.16 from the average-current deck, -54.7*%}}

test energy-crosscheck-unknown-cell {an unknown cell fails} -body {
    pipit::crosscheck::tags {dfxtp1 nokit}
} -returnCodes error -result {no cross-check for 'nokit': dfxtp1, dedff, mbdff4}

test energy-crosscheck-deck-one-cell {the deck for dfxtp_1 alone has no pipit cell and keeps its sources and .endc} -body {
    set text [pipit::spice::slurp $pipit::crosscheck::deck]
    set deck [pipit::spice::blocks $text dfxtp1 [dict keys $pipit::crosscheck::names]]
    list [regexp {pipit_} $deck] [regexp -line {^Vclk } $deck] [regexp -line {^Vkd } $deck] \
        [regexp -line {^meas tran ik0 } $deck] [regexp -line {^\.endc$} $deck] [regexp -line {^\.end$} $deck]
} -result {0 1 1 1 1 1}

test energy-crosscheck-deck-every-cell {the deck for every cell is the whole deck} -body {
    set text [pipit::spice::slurp $pipit::crosscheck::deck]
    expr {[pipit::spice::blocks $text [dict keys $pipit::crosscheck::names] [dict keys $pipit::crosscheck::names]] eq $text}
} -result 1

test energy-crosscheck-deck-measures {each cell's blocks echo exactly its own figures} -body {
    set text [pipit::spice::slurp $pipit::crosscheck::deck]
    set known [dict keys $pipit::crosscheck::names]
    lmap tag $known {
        set deck [pipit::spice::blocks $text $tag $known]
        set echoed [lmap {whole name} [regexp -all -inline -line {^echo "@ (\w+)} $deck] {set name}]
        expr {[lsort $echoed] eq [lsort [dict get $pipit::crosscheck::names $tag]]}
    }
} -result {1 1 1}

# DECK BLOCKS
set blocks_text "* title\n.include cells.spice\n\n* first cell \[one\]\nX1 a b one\n\n* second cell \[two\]\nX2 a b two\n* still the second\n\n.control\n.endc"

test spice-blocks-one {a tagged block is kept only when its tag is wanted} -body {
    pipit::spice::blocks $::blocks_text one {one two}
} -result "* title\n.include cells.spice\n\n* first cell \[one\]\nX1 a b one\n\n\n.control\n.endc"

test spice-blocks-none {with no tag wanted only the untagged blocks stay} -body {
    pipit::spice::blocks $::blocks_text {} {one two}
} -result "* title\n.include cells.spice\n\n\n\n.control\n.endc"

test spice-blocks-unknown-wanted {a wanted tag that is not known fails} -body {
    pipit::spice::blocks $::blocks_text {one nokit} {one two}
} -returnCodes error -result {unknown block 'nokit', not one of: one, two}

test spice-blocks-unknown-in-deck {a deck block with a tag that is not known fails} -body {
    pipit::spice::blocks $::blocks_text one {one}
} -returnCodes error -result {the deck has a block for an unknown tag 'two': * second cell [two]}

test spice-blocks-tag-inside {a tag on a later line of a block does not cut it} -body {
    pipit::spice::blocks "* title\n\n* plain\nX1 a b \[one\]\nX2 a b\n" {} {one}
} -result "* title\n\n* plain\nX1 a b \[one\]\nX2 a b\n"

# ENTRY POINT
test energy-study-missing-netlist {the clock study fails without extracted netlists} -setup {
    set folder [makeDirectory empty_project]
} -body {
    set here [pwd]
    cd $folder
    set code [catch {exec tclsh [file join $::root energy run.tcl] clock tt_025C_1v80 run} message]
    cd $here
    list $code [string match "*missing netlist*" $message]
} -cleanup {
    removeDirectory empty_project
} -result {1 1}

test energy-study-bench-outside-signoff {the bench fails outside signoff} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved { unset ::env($name) }
    set code [catch {exec tclsh [file join $::root energy run.tcl] bench} message]
    foreach {name value} $saved { set ::env($name) $value }
    list $code [string match "*is not set*" $message]
} -result {1 1}

test energy-study-bench-missing-cell {the bench fails on a cell missing from signoff's netlist, in a folder with no extracted netlists} -setup {
    set folder [makeDirectory bench_project]
    set netlist [makeFile [join {
        ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q" .ends
        ".subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q" .ends
        ".subckt pipit_dedff_1 CLK D VGND VNB VPB VPWR Q" .ends
        ".subckt pipit_dedffrb_1 CLK D RESET_B VGND VNB VPB VPWR Q" .ends
        ".subckt pipit_mbdff2_1 CLK D0 D1 VGND VNB VPB VPWR Q0 Q1" .ends
    } \n] cells.spice $folder]
    set saved [array get ::env SIGNOFF_*]
    array set ::env [list SIGNOFF_HEADER [file join $folder header.spice] SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR [file join $folder run] SIGNOFF_VDD 1.8]
} -body {
    set here [pwd]
    cd $folder
    set code [catch {exec tclsh [file join $::root energy run.tcl] bench} message]
    cd $here
    list $code $message
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    array set ::env $saved
    removeDirectory bench_project
} -result {1 {no .subckt pipit_mbdff4_1 in the netlist}}

test energy-run-without-study {the CI entry point loads with no study/ folder beside char/ and energy/} -setup {
    set folder [makeDirectory char_alone]
    file copy [file join $::root char] [file join $folder char]
    file copy [file join $::root energy] [file join $folder energy]
} -body {
    set code [catch {exec tclsh [file join $folder energy run.tcl] leakage run} message]
    list $code [string match "usage:*" $message]
} -cleanup {
    removeDirectory char_alone
} -result {1 1}

test energy-run-no-study-part {the topology study's parts are not CI parts} -body {
    set code [catch {exec tclsh [file join $::root energy run.tcl] rule-fit run} message]
    list $code [string match "usage:*" $message]
} -result {1 1}

test energy-crosscheck-unknown-cell-entry {a cross-check of an unknown cell fails before any run} -body {
    set code [catch {exec tclsh [file join $::root energy run.tcl] crosscheck run nokit} message]
    list $code $message
} -result {1 {no cross-check for 'nokit': dfxtp1, dedff, mbdff4}}

test energy-crosscheck-no-folder {a cross-check without a folder fails} -body {
    set code [catch {exec tclsh [file join $::root energy run.tcl] crosscheck} message]
    list $code [string match "usage:*" $message]
} -result {1 1}

test reset-check-at-no-figures {a check at one point without the bench figures fails} -body {
    set code [catch {exec tclsh [file join $::root dual_edge run.tcl] reset_check_at reset_to_q run} message]
    list $code [string match "usage:*" $message]
} -result {1 1}

test reset-check-at-unknown-point {a check at an unknown point fails} -setup {
    set figures [makeFile "reset_tt_delay_clk_high_r10ps_ps = 290.8" figures.txt]
} -body {
    set code [catch {exec tclsh [file join $::root dual_edge run.tcl] reset_check_at nokit $figures run} message]
    list $code $message
} -cleanup {
    removeFile figures.txt
} -result {1 {unknown point 'nokit', not one of: reset_to_q, pulse, recovery, removal, hold, switching}}

test energy-study-unknown-part {an unknown part fails} -body {
    catch {exec tclsh [file join $::root energy run.tcl] leakage run} message
    string match "usage:*" $message
} -result 1

cleanupTests
