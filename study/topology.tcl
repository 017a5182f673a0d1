source [file join [file dirname [file dirname [file normalize [info script]]]] energy clock_energy.tcl]
source [file join [file dirname [info script]] wiring.tcl]
source [file join [file dirname [info script]] composite.tcl]

namespace eval pipit::topology {
    variable fit_limit 0.05      ;# rule on dfxtp_1 against its extraction
    variable check_limit 0.10    ;# rule on pipit_dedff_1 against its extraction
}

# NETLISTS
proc pipit::topology::kit_netlist {} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    if {![file isfile $path]} {
        error "no kit netlist at $path"
    }
    return $path
}

# A plain netlist with the wiring rule, as a subcircuit of its own name.
proc pipit::topology::wired {path subckt name {rule ""}} {
    set estimate [::pipit::wiring::estimate [::pipit::wiring::read [::pipit::spice::slurp $path] $subckt] $rule]
    return [dict create text [::pipit::wiring::subckt $estimate $name] estimate $estimate]
}

# ENERGY DEVICES
# Both data values of one cell at one clock.
proc pipit::topology::energy_pair {tag subckt ports vdd clock spec} {
    set label [::pipit::energy::edge_label [dict get $clock rise]]
    set duts {}
    foreach data {0 1} {
        set dut [::pipit::energy::energy_dut ${tag}_e${label}_d$data $subckt $ports $vdd $clock $data $spec]
        lappend duts [dict merge $dut [dict create tag $tag edge $label]]
    }
    return $duts
}

# Per-bit energy of every tag, edge and data value, in J.
proc pipit::topology::energies {duts values vdd} {
    set energy [dict create]
    foreach dut $duts {
        if {[dict get $dut kind] ne "energy"} continue
        set leak [::pipit::energy::leak_current $dut $values $vdd]
        set figures [::pipit::energy::energy_figures $dut $values $vdd $leak]
        if {![dict get $figures steady]} {
            error [format "%s: an output moved %.3f V in the energy window" [dict get $dut name] [dict get $figures output_move]]
        }
        dict set energy [dict get $dut tag] [dict get $dut edge] [dict get $dut data] $figures
    }
    return $energy
}

# Largest relative error of one tag against another over every edge and
# data value, and where it falls.
proc pipit::topology::worst_error {energy tag reference} {
    set worst {}
    dict for {label by_data} [dict get $energy $reference] {
        foreach data {0 1} {
            set want [dict get $by_data $data bit_total]
            set got [dict get $energy $tag $label $data bit_total]
            set error [expr {($got - $want) / $want}]
            if {$worst eq "" || abs($error) > abs([lindex $worst 0])} {
                set worst [list $error $label $data]
            }
        }
    }
    if {$worst eq ""} {
        error "no figures for $tag against $reference"
    }
    return $worst
}

# RULE FIT
# The scale is the one that minimises the largest error over every cell,
# edge and data value, each error taken as linear in the scale between two
# runs. Each cell gives its reference tag and its tags at the two scales.
proc pipit::topology::fit_scale {energy cells low high} {
    if {$high <= $low} {
        error "the two scales must rise: $low, $high"
    }
    set lines {}
    foreach cell $cells {
        lassign $cell reference low_tag high_tag
        dict for {label by_data} [dict get $energy $reference] {
            foreach data {0 1} {
                set want [dict get $by_data $data bit_total]
                set at_low [expr {[dict get $energy $low_tag $label $data bit_total] / $want - 1}]
                set at_high [expr {[dict get $energy $high_tag $label $data bit_total] / $want - 1}]
                lappend lines [list $at_low [expr {($at_high - $at_low) / ($high - $low)}]]
            }
        }
    }
    if {![llength $lines]} {
        error "no energies to fit the scale on"
    }
    set best {}
    for {set step 0} {$step <= 4000} {incr step} {
        set scale [expr {$step * 0.001}]
        set worst 0
        foreach line $lines {
            lassign $line at_low slope
            set worst [expr {max($worst, abs($at_low + $slope * ($scale - $low)))}]
        }
        if {$best eq "" || $worst < [lindex $best 1]} {
            set best [list $scale $worst]
        }
    }
    if {[lindex $best 0] <= 0 || [lindex $best 0] >= 4} {
        error "the fitted scale [lindex $best 0] is at the end of the range searched (0 to 4)"
    }
    return $best
}

# Cells of the fit: tag, subcircuit, extracted netlist, plain netlist.
proc pipit::topology::rule_fit {folder header vdd fit_cells} {
    set scales {1.0 2.0}
    set circuits {}
    foreach {tag subckt extracted plain} $fit_cells {
        lappend circuits [::pipit::wiring::read [::pipit::spice::slurp $extracted] $subckt]
    }
    set geometry [::pipit::wiring::fit $circuits]

    set texts {}
    foreach {tag subckt extracted plain} $fit_cells {
        set circuit [::pipit::wiring::read [::pipit::spice::slurp $plain] $subckt]
        foreach scale $scales {
            set rule [dict replace $geometry scale $scale]
            lappend texts [::pipit::wiring::subckt [::pipit::wiring::estimate $circuit $rule] ${subckt}_scale[expr {int($scale)}]]
        }
    }
    file mkdir $folder
    set wired [file join [file normalize $folder] wired.spice]
    ::pipit::spice::spill $wired [join $texts \n]

    set netlists [list $wired]
    foreach {tag subckt extracted plain} $fit_cells {
        lappend netlists [file normalize $extracted]
    }
    set all {}
    set values [dict create]
    foreach edge $::pipit::energy::edges {
        set clock [::pipit::energy::clock 10e-9 $edge $edge]
        set duts {}
        foreach {tag subckt extracted plain} $fit_cells {
            set spec [::pipit::energy::cell $subckt]
            set ports [::pipit::energy::ports [::pipit::spice::slurp $extracted] $subckt]
            lappend duts {*}[energy_pair $tag $subckt $ports $vdd $clock $spec]
            foreach scale $scales {
                set suffix scale[expr {int($scale)}]
                lappend duts {*}[energy_pair ${tag}_$suffix ${subckt}_$suffix $ports $vdd $clock $spec]
            }
        }
        set label [::pipit::energy::edge_label $edge]
        set values [dict merge $values [run_deck [file join $folder $label] "wiring rule fit, $label clock edges" \
            $header $netlists $duts $vdd]]
        lappend all {*}$duts
    }
    set energy [energies $all $values $vdd]
    set cells {}
    foreach {tag subckt extracted plain} $fit_cells {
        lappend cells [list $tag ${tag}_scale1 ${tag}_scale2]
    }
    lassign [fit_scale $energy $cells 1.0 2.0] scale predicted
    return [dict create rule [dict replace $geometry scale $scale] predicted $predicted]
}

# The generated rule file, written whole.
proc pipit::topology::rule_file {rule} {
    set words {}
    foreach key {contacted_extent stacked_extent gate diffusion coupling scale terminals} {
        lappend words $key [format %.4g [dict get $rule $key]]
    }
    return [join [list \
        "# Written by `make rule-fit` from the extracted sky130_fd_sc_hd__dfxtp_1; not edited." \
        "set ::pipit::wiring::rule {$words}"] \n]
}

# CONTROL
# dfxtp_1's own bit: the kit's netlist less its two clock inverters, which
# become the driver (phases a_27_47 = CLK inverted, a_193_47 = CLK).
proc pipit::topology::kit_split {circuit} {
    set bit {}
    set driver {}
    foreach device [dict get $circuit devices] {
        set gate [dict get $device gate]
        set ends [list [dict get $device drain] [dict get $device source]]
        if {$gate eq "CLK" || ($gate eq "a_27_47" && "a_193_47" in $ends
                && ([lsearch -exact $ends VPWR] >= 0 || [lsearch -exact $ends VGND] >= 0))} {
            lappend driver $device
        } else {
            lappend bit $device
        }
    }
    if {[llength $driver] != 4} {
        error "expected four clock inverter devices in dfxtp_1, found [llength $driver]"
    }
    return [list $bit $driver]
}

proc pipit::topology::kit_bit {} {
    set circuit [::pipit::wiring::read [::pipit::spice::slurp [kit_netlist]] sky130_fd_sc_hd__dfxtp_1]
    lassign [kit_split $circuit] bit driver
    return [list \
        [dict create name kit_bit ports {D Q a_27_47 a_193_47 VGND VNB VPB VPWR} devices $bit capacitors {}] \
        [dict create name kit_driver ports {CLK a_27_47 a_193_47 VGND VNB VPB VPWR} devices $driver capacitors {}]]
}

# The extracted dfxtp_1 with its clock inverters replaced by ideal phases,
# every extracted capacitance kept but those on CLK, which the composite's
# ideal control drops as well.
proc pipit::topology::extracted_ideal {path subckt name} {
    variable control_ideal
    set circuit [::pipit::wiring::read [::pipit::spice::slurp $path] $subckt]
    lassign [kit_split $circuit] bit driver
    set lines [list ".subckt $name [join [dict get $circuit ports]]"]
    foreach device $bit {
        lappend lines [::pipit::wiring::device_line $device {w l ad as pd ps}]
    }
    set index 0
    foreach capacitor [dict get $circuit capacitors] {
        if {"CLK" in [lrange $capacitor 0 1]} continue
        lappend lines [format "Cx%d %s %s %.6g" $index {*}$capacitor]
        incr index
    }
    foreach {phase sense} $control_ideal {
        lappend lines [::pipit::composite::ideal_source $phase $sense]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# Two ideal phases, each on 10 fF and nothing else, take 2 C·VDD² of phase
# energy a cycle; that hand calculation checks how phase charge is counted.
namespace eval pipit::topology {
    variable phase_anchor_capacitance 10e-15
    variable phase_anchor_share 0.01
}

proc pipit::topology::phase_anchor {} {
    variable control_ideal
    variable phase_anchor_capacitance
    set lines [list ".subckt phase_anchor CLK D VGND VNB VPB VPWR Q" "EQ Q VGND D VGND 1"]
    foreach {phase sense} $control_ideal {
        lappend lines [::pipit::composite::ideal_source $phase $sense]
        lappend lines [format "C%s %s VGND %g" $phase $phase $phase_anchor_capacitance]
    }
    lappend lines ".ends phase_anchor"
    return [join $lines \n]
}

# A driver with every device repeated as parallel fingers.
proc pipit::topology::fingers {driver count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "a finger count is a positive whole number, not '$count'"
    }
    set devices {}
    foreach device [dict get $driver devices] {
        for {set finger 1} {$finger <= $count} {incr finger} {
            lappend devices [dict replace $device name [dict get $device name]_f$finger]
        }
    }
    return [dict replace $driver name [dict get $driver name]_x$count devices $devices]
}

# Ideal phases: the charge that each phase source gives on its own rising
# edge is counted as a driver's supply would pay it.
proc pipit::topology::ideal_pair {tag subckt ports vdd clock spec ideal} {
    set settle $::pipit::energy::settle_cycles
    set duts {}
    foreach dut [energy_pair $tag $subckt $ports $vdd $clock $spec] {
        set name [dict get $dut name]
        dict for {phase sense} $ideal {
            if {$sense eq "clock"} {
                set from [::pipit::energy::low_middle $clock $settle]
                set to [::pipit::energy::high_middle $clock $settle]
            } else {
                set from [::pipit::energy::high_middle $clock $settle]
                set to [::pipit::energy::low_middle $clock [expr {$settle + 1}]]
            }
            dict lappend dut measures [format "meas tran %s_qphase_%s integ i(e.x%s.e%s) from=%.6g to=%.6g" \
                $name $phase $name $phase $from $to]
            dict lappend dut names ${name}_qphase_$phase
        }
        lappend duts [dict replace $dut ideal $ideal]
    }
    return $duts
}

proc pipit::topology::phase_energy {dut values vdd} {
    set sum 0.0
    set name [dict get $dut name]
    foreach phase [dict keys [dict get $dut ideal]] {
        set sum [expr {$sum - [dict get $values ${name}_qphase_$phase] * $vdd}]
    }
    return [expr {$sum / [dict get $dut spec bits]}]
}

# Per-bit total at each data value, with the phase charge of ideal sources.
proc pipit::topology::bit_totals {energy duts values vdd tag label} {
    set totals {}
    foreach data {0 1} {
        set total [dict get $energy $tag $label $data bit_total]
        foreach dut $duts {
            if {[dict get $dut kind] eq "energy" && [dict get $dut tag] eq $tag
                    && [dict get $dut edge] eq $label && [dict get $dut data] == $data
                    && [dict exists $dut ideal]} {
                set total [expr {$total + [phase_energy $dut $values $vdd]}]
            }
        }
        lappend totals $data $total
    }
    return $totals
}

# Ratios at equal data against a reference tag, and the worse one.
proc pipit::topology::ratios {energy duts values vdd tag reference label} {
    set ours [bit_totals $energy $duts $values $vdd $tag $label]
    set theirs [bit_totals $energy $duts $values $vdd $reference $label]
    set pairs {}
    foreach data {0 1} {
        lappend pairs $data [expr {[dict get $ours $data] / [dict get $theirs $data]}]
    }
    return [list $pairs [lindex [::pipit::energy::worse $pairs] 1]]
}

proc pipit::topology::run_deck {folder title header netlists duts vdd} {
    set deck [::pipit::energy::deck $title $header $netlists $duts $vdd]
    set output [::pipit::spice::run $folder $deck]
    return [::pipit::spice::parse $output [::pipit::energy::names $duts]]
}

proc pipit::topology::clk_to_q {dut values vdd} {
    return [dict get [::pipit::energy::clk_to_q_figures $dut $values $vdd] worst]
}

# CONTROL RUNS
# Four of dfxtp_1's own bits, once on ideal phases and once on the smallest
# shared driver of the ladder that keeps CLK to Q within the limit.
namespace eval pipit::topology {
    variable control_fingers {2 3 4 5 6}
    variable control_ideal {a_27_47 inverse a_193_47 clock}
    variable control_ideal_fingers 4  ;# one driver's wiring for each bit
    variable control_state {a_466_413 0 a_634_159 1 a_891_413 1 a_1059_315 0}
    variable clk_to_q_limit 1.10
    variable control_ideal_target 0.66
    variable control_ideal_share 0.05
    variable control_driver_least 0.80
}

proc pipit::topology::ideal_control {rule} {
    variable control_ideal
    variable control_ideal_fingers
    lassign [kit_bit] bit driver
    set composite [::pipit::composite::build control_ideal $bit [fingers $driver $control_ideal_fingers] 4]
    return [dict get [::pipit::composite::netlist $composite $rule $control_ideal] text]
}

proc pipit::topology::control {folder header vdd extracted_dfxtp} {
    variable control_fingers
    variable control_ideal
    variable control_state
    variable clk_to_q_limit
    lassign [kit_bit] bit driver
    set texts {}
    foreach count $control_fingers {
        lappend texts [dict get [::pipit::composite::netlist \
            [::pipit::composite::build control_x$count $bit [fingers $driver $count] 4]] text]
    }
    file mkdir $folder
    set composites [file join [file normalize $folder] composites.spice]
    ::pipit::spice::spill $composites [join $texts \n]
    set netlists [list [file normalize $extracted_dfxtp] $composites]

    set kit_ports [::pipit::energy::ports [::pipit::spice::slurp $extracted_dfxtp] sky130_fd_sc_hd__dfxtp_1]
    set kit_spec [::pipit::energy::cell sky130_fd_sc_hd__dfxtp_1]
    set ports [::pipit::composite::ports 4]
    set spec [::pipit::composite::spec 4 {a_27_47 a_193_47} $control_state]
    set clock [::pipit::energy::clock 10e-9 50e-12 50e-12]
    set figures [dict create]

    # driver ladder, CLK to Q only
    set duts [list [::pipit::energy::clk_to_q_dut dfxtp1_q sky130_fd_sc_hd__dfxtp_1 $kit_ports $vdd $clock $kit_spec]]
    foreach count $control_fingers {
        lappend duts [::pipit::energy::clk_to_q_dut control_x${count}_q control_x$count $ports $vdd $clock $spec]
    }
    set values [run_deck [file join $folder ladder] "control driver ladder" $header $netlists $duts $vdd]
    set baseline [clk_to_q [lindex $duts 0] $values $vdd]
    set chosen ""
    foreach count $control_fingers dut [lrange $duts 1 end] {
        set ratio [expr {[clk_to_q $dut $values $vdd] / $baseline}]
        dict set figures control_x${count}_clk_to_q_ratio $ratio
        if {$chosen eq "" && $ratio <= $clk_to_q_limit} {
            set chosen $count
        }
    }
    if {$chosen eq ""} {
        error "no driver of the ladder ($control_fingers fingers) keeps CLK to Q within $clk_to_q_limit of dfxtp_1"
    }
    dict set figures control_driver_fingers $chosen

    # ideal phases in place of a driver, its wiring kept; and on one extracted bit
    set ideal_path [file join [file normalize $folder] ideal.spice]
    ::pipit::spice::spill $ideal_path [join [list [ideal_control ""] \
        [extracted_ideal $extracted_dfxtp sky130_fd_sc_hd__dfxtp_1 extracted_ideal] [phase_anchor]] \n]
    lappend netlists $ideal_path

    # energy, both controls
    set duts [energy_pair dfxtp1 sky130_fd_sc_hd__dfxtp_1 $kit_ports $vdd $clock $kit_spec]
    lappend duts {*}[ideal_pair control_ideal control_ideal $ports $vdd $clock $spec $control_ideal]
    lappend duts {*}[ideal_pair extracted_ideal extracted_ideal $kit_ports $vdd $clock $kit_spec $control_ideal]
    lappend duts {*}[ideal_pair phase_anchor phase_anchor $kit_ports $vdd $clock \
        {captures 1 bits 1 clock_nets {} state {}} $control_ideal]
    lappend duts {*}[energy_pair control_driver control_x$chosen $ports $vdd $clock $spec]
    set values [run_deck [file join $folder energy] "control clock energy" $header $netlists $duts $vdd]
    set energy [energies $duts $values $vdd]
    foreach tag {control_ideal extracted_ideal control_driver} {
        lassign [ratios $energy $duts $values $vdd $tag dfxtp1 50ps] pairs worse
        foreach {data ratio} $pairs {
            dict set figures ${tag}_ratio_50ps_d$data $ratio
        }
        dict set figures ${tag}_ratio_50ps $worse
    }
    foreach dut $duts {
        if {[dict get $dut tag] eq "phase_anchor"} {
            dict set figures phase_anchor_d[dict get $dut data]_fJ [expr {[phase_energy $dut $values $vdd] * 1e15}]
        }
    }
    dict set figures control_driver_clock_slew_50ps_ps [expr {[dict get $energy control_driver 50ps 0 clock_slew] * 1e12}]
    dict set figures dfxtp1_clock_slew_50ps_ps [expr {[dict get $energy dfxtp1 50ps 0 clock_slew] * 1e12}]
    return $figures
}

proc pipit::topology::control_failures {figures {vdd 1.8}} {
    variable control_ideal_target
    variable control_ideal_share
    variable control_driver_least
    set failures [dict create]
    set ideal [::pipit::spice::need $figures control_ideal_ratio_50ps]
    if {abs($ideal / $control_ideal_target - 1) > $control_ideal_share} {
        dict set failures study:topology:control_ideal [format "control_ideal_ratio_50ps %.4f is not within %g%% of %g" \
            $ideal [expr {100 * $control_ideal_share}] $control_ideal_target]
    }
    variable phase_anchor_capacitance
    variable phase_anchor_share
    variable control_ideal
    set want [expr {[llength [dict keys $control_ideal]] * $phase_anchor_capacitance * $vdd * $vdd * 1e15}]
    foreach data {0 1} {
        set got [::pipit::spice::need $figures phase_anchor_d${data}_fJ]
        if {abs($got / $want - 1) > $phase_anchor_share} {
            dict set failures study:topology:phase_anchor [format "phase_anchor_d%d_fJ %.3f is not within %g%% of %.3f" \
                $data $got [expr {100 * $phase_anchor_share}] $want]
        }
    }
    set driver [::pipit::spice::need $figures control_driver_ratio_50ps]
    if {$driver < $control_driver_least} {
        dict set failures study:topology:control_driver [format "control_driver_ratio_50ps %.4f is below %g" $driver $control_driver_least]
    }
    return $failures
}

# RULE CHECKS
# The rule on dfxtp_1 (where it was fitted) and on pipit_dedff_1 (our own
# layout), each against its extraction, at every edge and data value.
proc pipit::topology::rule {folder header vdd extracted_dfxtp extracted_dedff {rule ""} {prefix rule}} {
    file mkdir $folder
    set wired [file join [file normalize $folder] wired.spice]
    set dfxtp [wired [kit_netlist] sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_1_wired $rule]
    set dedff [wired cells/pipit_dedff_1.spice pipit_dedff_1 pipit_dedff_1_wired $rule]
    ::pipit::spice::spill $wired [join [list [dict get $dfxtp text] [dict get $dedff text]] \n]
    set netlists [list [file normalize $extracted_dfxtp] [file normalize $extracted_dedff] $wired]
    set ports [::pipit::energy::ports [::pipit::spice::slurp $extracted_dfxtp] sky130_fd_sc_hd__dfxtp_1]
    set dedff_ports [::pipit::energy::ports [::pipit::spice::slurp $extracted_dedff] pipit_dedff_1]

    set all {}
    set values [dict create]
    foreach edge $::pipit::energy::edges {
        set label [::pipit::energy::edge_label $edge]
        set clock [::pipit::energy::clock 10e-9 $edge $edge]
        set duts {}
        foreach {tag subckt cell cell_ports} [list \
                dfxtp1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_1 $ports \
                dfxtp1_wired sky130_fd_sc_hd__dfxtp_1_wired sky130_fd_sc_hd__dfxtp_1 $ports \
                dedff pipit_dedff_1 pipit_dedff_1 $dedff_ports \
                dedff_wired pipit_dedff_1_wired pipit_dedff_1 $dedff_ports] {
            set spec [::pipit::energy::cell $cell]
            lappend duts {*}[energy_pair $tag $subckt $cell_ports $vdd $clock $spec]
            if {$label eq "50ps" && [string match dfxtp1* $tag]} {
                lappend duts [dict merge [::pipit::energy::clk_to_q_dut ${tag}_q $subckt $cell_ports $vdd $clock $spec] \
                    [dict create tag $tag edge $label]]
            }
        }
        set values [dict merge $values [run_deck [file join $folder $label] "wiring rule, $label clock edges" \
            $header $netlists $duts $vdd]]
        lappend all {*}$duts
    }

    set energy [energies $all $values $vdd]
    set figures [dict create]
    foreach {figure tag reference} {fit_dfxtp1 dfxtp1_wired dfxtp1 check_dedff dedff_wired dedff} {
        lassign [worst_error $energy $tag $reference] error label data
        dict set figures ${prefix}_${figure}_error_pct [expr {100 * $error}]
        dict set figures ${prefix}_${figure}_worst_at_${label}_d$data 1
    }
    foreach tag {dfxtp1 dfxtp1_wired dedff dedff_wired} {
        dict for {label by_data} [dict get $energy $tag] {
            foreach data {0 1} {
                dict set figures ${tag}_e_${label}_d${data}_fJ [expr {[dict get $by_data $data bit_total] * 1e15}]
            }
        }
    }
    set delays {}
    foreach dut $all {
        if {[dict get $dut kind] eq "clk_to_q"} {
            dict set delays [dict get $dut tag] [clk_to_q $dut $values $vdd]
        }
    }
    dict set figures ${prefix}_dfxtp1_clk_to_q_ratio [expr {[dict get $delays dfxtp1_wired] / [dict get $delays dfxtp1]}]
    if {$prefix ne "rule"} {
        set figures [dict filter $figures key ${prefix}_*]
    }
    return $figures
}

proc pipit::topology::rule_failures {figures} {
    variable fit_limit
    variable check_limit
    set failures [dict create]
    foreach {key figure limit} [list \
            study:topology:rule_fit rule_fit_dfxtp1_error_pct $fit_limit \
            study:topology:rule_check rule_check_dedff_error_pct $check_limit] {
        set value [::pipit::spice::need $figures $figure]
        if {abs($value) > 100 * $limit} {
            dict set failures $key [format "%s %.2f is past %g%%" $figure $value [expr {100 * $limit}]]
        }
    }
    return $failures
}

# CANDIDATES
# state: stored nodes of one bit and whether each equals D (1) or its inverse (0)
namespace eval pipit::topology {
    variable candidates {
        keeper {
            netlist study/bits/keeper.spice bit bit_keeper driver driver_keeper
            state {master 0 master_out 1 master_sense 1 slave 1 slave_out 0 slave_sense 0}
        }
        single_phase {
            netlist study/bits/single_phase.spice bit bit_single_phase driver driver_single_phase
            state {master 1 master_n 0 slave 1 slave_n 0}
        }
    }
}

# Each bit with its shared driver, four to a composite, against the
# extracted dfxtp_1 at every edge and data value.
# A candidate's table entry, bit and driver.
proc pipit::topology::candidate {name} {
    variable candidates
    if {![dict exists $candidates $name]} {
        error "no candidate '$name'"
    }
    set entry [dict get $candidates $name]
    set text [::pipit::spice::slurp [dict get $entry netlist]]
    return [list $entry [::pipit::wiring::read $text [dict get $entry bit]] \
        [::pipit::wiring::read $text [dict get $entry driver]]]
}

proc pipit::topology::composite {candidate {rule ""}} {
    lassign [candidate $candidate] entry bit driver
    set phases [::pipit::composite::phases $bit]
    set built [::pipit::composite::netlist [::pipit::composite::build mbdff4_$candidate $bit $driver 4] $rule]
    set spec [::pipit::composite::spec 4 $phases [dict get $entry state]]
    return [dict merge $built [dict create spec $spec subckt mbdff4_$candidate]]
}

proc pipit::topology::candidates {folder header vdd extracted_dfxtp} {
    variable candidates
    file mkdir $folder
    set composites [file join [file normalize $folder] composites.spice]
    set texts {}
    set built [dict create]
    foreach candidate [dict keys $candidates] {
        dict set built $candidate [composite $candidate]
        lappend texts [dict get $built $candidate text]
    }
    ::pipit::spice::spill $composites [join $texts \n]
    set netlists [list [file normalize $extracted_dfxtp] $composites]
    set kit_ports [::pipit::energy::ports [::pipit::spice::slurp $extracted_dfxtp] sky130_fd_sc_hd__dfxtp_1]
    set kit_spec [::pipit::energy::cell sky130_fd_sc_hd__dfxtp_1]
    set ports [::pipit::composite::ports 4]

    set figures [dict create]
    dict for {candidate entry} $built {
        set estimate [dict get $entry estimate]
        lassign [::pipit::wiring::largest $estimate] net capacitance
        dict set figures ${candidate}_largest_net_fF [expr {$capacitance * 1e15}]
        dict set figures ${candidate}_extrapolated_nets [llength [dict get $estimate extrapolated]]
    }
    foreach edge $::pipit::energy::edges {
        set label [::pipit::energy::edge_label $edge]
        set clock [::pipit::energy::clock 10e-9 $edge $edge]
        set duts [energy_pair dfxtp1 sky130_fd_sc_hd__dfxtp_1 $kit_ports $vdd $clock $kit_spec]
        if {$label eq "50ps"} {
            lappend duts [dict merge [::pipit::energy::clk_to_q_dut dfxtp1_q sky130_fd_sc_hd__dfxtp_1 $kit_ports $vdd $clock $kit_spec] \
                [dict create tag dfxtp1 edge $label]]
        }
        dict for {candidate entry} $built {
            set subckt [dict get $entry subckt]
            set spec [dict get $entry spec]
            lappend duts {*}[energy_pair $candidate $subckt $ports $vdd $clock $spec]
            if {$label eq "50ps"} {
                lappend duts [dict merge [::pipit::energy::clk_to_q_dut ${candidate}_q $subckt $ports $vdd $clock $spec] \
                    [dict create tag $candidate edge $label]]
            }
        }
        set values [run_deck [file join $folder $label] "candidate composites, $label clock edges" $header $netlists $duts $vdd]
        set energy [energies $duts $values $vdd]
        dict set figures dfxtp1_e_${label}_fJ [expr {[lindex [::pipit::energy::worse [bit_totals $energy $duts $values $vdd dfxtp1 $label]] 1] * 1e15}]
        set delays [dict create]
        foreach dut $duts {
            if {[dict get $dut kind] eq "clk_to_q"} {
                dict set delays [dict get $dut tag] [::pipit::energy::clk_to_q_figures $dut $values $vdd]
            }
        }
        foreach candidate [dict keys $built] {
            lassign [ratios $energy $duts $values $vdd $candidate dfxtp1 $label] pairs worse
            foreach {data ratio} $pairs {
                dict set figures ${candidate}_ratio_${label}_d$data $ratio
            }
            dict set figures ${candidate}_ratio_$label $worse
            set totals [bit_totals $energy $duts $values $vdd $candidate $label]
            dict set figures ${candidate}_e_${label}_fJ [expr {[lindex [::pipit::energy::worse $totals] 1] * 1e15}]
            set slew [expr {max([dict get $energy $candidate $label 0 clock_slew], [dict get $energy $candidate $label 1 clock_slew])}]
            dict set figures ${candidate}_clock_slew_${label}_ps [expr {$slew * 1e12}]
            if {[dict size $delays]} {
                set ours [dict get $delays $candidate]
                set theirs [dict get $delays dfxtp1 worst]
                dict set figures ${candidate}_clk_to_q_rise_ps [expr {[dict get $ours rise] * 1e12}]
                dict set figures ${candidate}_clk_to_q_fall_ps [expr {[dict get $ours fall] * 1e12}]
                dict set figures ${candidate}_clk_to_q_ratio [expr {[dict get $ours worst] / $theirs}]
            }
        }
        if {[dict size $delays]} {
            dict set figures dfxtp1_clk_to_q_ps [expr {[dict get $delays dfxtp1 worst] * 1e12}]
        }
    }
    return $figures
}

# CHOICE
namespace eval pipit::topology {
    variable gate_ratio 0.60
}

# A candidate is taken only at or below the gate ratio at every edge at tt,
# within the CLK to Q limit, and capturing over the grid at tt and ss; the
# lowest worst ratio among those is chosen. With none taken, the one with
# the lowest worst ratio is kept.
proc pipit::topology::choose {figures names} {
    variable gate_ratio
    variable clk_to_q_limit
    if {![llength $names]} {
        error "no candidate to choose from"
    }
    set labels [lmap edge $::pipit::energy::edges {::pipit::energy::edge_label $edge}]
    set out [dict create]
    set best {}
    set kept {}
    foreach name $names {
        set worst 0
        foreach label $labels {
            set worst [expr {max($worst, [::pipit::spice::need $figures ${name}_ratio_$label])}]
        }
        set energy_ok [expr {$worst <= $gate_ratio}]
        set delay_ok [expr {[::pipit::spice::need $figures ${name}_clk_to_q_ratio] <= $clk_to_q_limit}]
        set capture_ok [expr {[::pipit::spice::need $figures ${name}_tt_capture] == 1 && [::pipit::spice::need $figures ${name}_ss_capture] == 1}]
        set taken [expr {$energy_ok && $delay_ok && $capture_ok}]
        dict set out ${name}_gate_energy $energy_ok
        dict set out ${name}_gate_clk_to_q $delay_ok
        dict set out ${name}_gate_capture $capture_ok
        dict set out ${name}_gate $taken
        if {$taken && ($best eq "" || $worst < [lindex $best 1])} {
            set best [list $name $worst]
        }
        if {$kept eq "" || $worst < [lindex $kept 1]} {
            set kept [list $name $worst]
        }
    }
    set chosen [expr {$best ne "" ? [lindex $best 0] : [lindex $kept 0]}]
    dict set out mbdff4_gate_met [expr {$best ne ""}]
    dict set out mbdff4_chosen_$chosen 1
    foreach label $labels {
        dict set out mbdff4_estimate_ratio_$label [::pipit::spice::need $figures ${chosen}_ratio_$label]
    }
    dict set out mbdff4_clk_to_q_ratio [::pipit::spice::need $figures ${chosen}_clk_to_q_ratio]
    dict set out mbdff4_capture_tt [::pipit::spice::need $figures ${chosen}_tt_capture]
    dict set out mbdff4_capture_ss [::pipit::spice::need $figures ${chosen}_ss_capture]
    return [list $chosen $out]
}

# REFIT ON BOTH CELLS
# The rule refitted on dfxtp_1 and pipit_dedff_1 together, checked on both,
# and the ideal control and every candidate at 50 ps under it.
proc pipit::topology::rule_both {folder header vdd extracted_dfxtp extracted_dedff} {
    variable candidates
    variable control_ideal
    variable control_state
    set fit [rule_fit [file join $folder fit] $header $vdd [list \
        dfxtp1 sky130_fd_sc_hd__dfxtp_1 $extracted_dfxtp [kit_netlist] \
        dedff pipit_dedff_1 $extracted_dedff [file normalize cells/pipit_dedff_1.spice]]]
    set rule [dict get $fit rule]
    set figures [rule [file join $folder check] $header $vdd $extracted_dfxtp $extracted_dedff $rule rule_both]
    foreach {tag subckt path} [list dfxtp1 sky130_fd_sc_hd__dfxtp_1 $extracted_dfxtp dedff pipit_dedff_1 $extracted_dedff] {
        set circuit [::pipit::wiring::read [::pipit::spice::slurp $path] $subckt]
        set pairs [::pipit::wiring::gate_pairs $circuit]
        set own [::pipit::wiring::fit [list $circuit]]
        dict set figures rule_${tag}_gate_pairs [llength $pairs]
        dict set figures rule_${tag}_pair_coupling_fF [expr {[dict get $own coupling] * [llength $pairs] * 1e15}]
    }
    dict set figures rule_both_scale [dict get $rule scale]
    dict set figures rule_both_coupling_fF [expr {[dict get $rule coupling] * 1e15}]
    dict set figures rule_both_error_pct [expr {max(abs([dict get $figures rule_both_fit_dfxtp1_error_pct]), \
        abs([dict get $figures rule_both_check_dedff_error_pct]))}]

    set texts [list [ideal_control $rule]]
    set built [dict create]
    foreach candidate [dict keys $candidates] {
        dict set built $candidate [composite $candidate $rule]
        lappend texts [dict get $built $candidate text]
    }
    set composites [file join [file normalize $folder] composites.spice]
    ::pipit::spice::spill $composites [join $texts \n]
    set kit_ports [::pipit::energy::ports [::pipit::spice::slurp $extracted_dfxtp] sky130_fd_sc_hd__dfxtp_1]
    set clock [::pipit::energy::clock 10e-9 50e-12 50e-12]
    set ports [::pipit::composite::ports 4]
    set duts [energy_pair dfxtp1 sky130_fd_sc_hd__dfxtp_1 $kit_ports $vdd $clock [::pipit::energy::cell sky130_fd_sc_hd__dfxtp_1]]
    lappend duts {*}[ideal_pair control_ideal control_ideal $ports $vdd $clock \
        [::pipit::composite::spec 4 {a_27_47 a_193_47} $control_state] $control_ideal]
    dict for {candidate entry} $built {
        lappend duts {*}[energy_pair $candidate [dict get $entry subckt] $ports $vdd $clock [dict get $entry spec]]
    }
    set values [run_deck [file join $folder energy] "refitted rule, 50 ps clock edges" $header \
        [list $extracted_dfxtp $composites] $duts $vdd]
    set energy [energies $duts $values $vdd]
    foreach tag [concat control_ideal [dict keys $built]] {
        dict set figures rule_both_${tag}_ratio_50ps [lindex [ratios $energy $duts $values $vdd $tag dfxtp1 50ps] 1]
    }
    return $figures
}
