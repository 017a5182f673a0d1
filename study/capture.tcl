source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char capture.tcl]

# Capture over the grid of clock and data slews, on a composite of four
# bits. Each test edge is preceded by a set edge that stores the opposite
# value, so a failed test cannot carry into the next one.
#   bit 0, 1  setup: D rises (falls) a setup time before the test edge
#   bit 2, 3  hold: D holds 1 (0) at the test edge and changes a hold time after it
# Bits 0 and 1 change back in the middle of the high phase, so a change
# reaching Q at the falling edge fails the test too.
namespace eval pipit::capture {
    variable ladder {1.5e-9 0.8e-9 0.4e-9 0.2e-9 0.1e-9 0.0}
    variable period 10e-9
    variable start 2e-9
    variable bits 4
    variable share 0.1                          ;# of VDD, for a settled Q
}

# Midpoint of rising clock edge n.
proc pipit::capture::edge {clock_ramp n} {
    variable start
    variable period
    return [expr {$start + $n * $period + $clock_ramp / 2.0}]
}

# PWL points of a signal that starts at 'first' and switches at each
# midpoint in 'times' (ascending), each switch a ramp of the given length.
proc pipit::capture::pwl {first times data_ramp vdd} {
    set level $first
    set points [list 0 [expr {$level * $vdd}]]
    set last -1
    foreach time $times {
        set from [expr {$time - $data_ramp / 2.0}]
        if {$from <= $last} {
            error [format "data switches overlap at %g s" $time]
        }
        lappend points [format %.6g $from] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        set last [expr {$time + $data_ramp / 2.0}]
        lappend points [format %.6g $last] [expr {$level * $vdd}]
    }
    return "PWL([join $points])"
}

# One composite at one grid point: its sources, loads and Q samples.
proc pipit::capture::point {name subckt ports vdd clock_slew data_slew load} {
    variable ladder
    variable period
    variable start
    variable bits
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    if {$clock_ramp > $period / 4.0} {
        error "clock ramps of [format %g $clock_ramp] s do not fit the period"
    }
    foreach port $ports {
        if {$port ni [concat CLK [lmap i {0 1 2 3} {string cat D $i}] [lmap i {0 1 2 3} {string cat Q $i}] VGND VNB VPB VPWR]} {
            error "$subckt has a port '$port' that the capture bench does not drive"
        }
    }
    set high [expr {$period / 2.0 - $clock_ramp}]
    set lines [list \
        "v${name}_sup ${name}_vdd 0 $vdd" \
        [format "v%s_clk %s_clk 0 PULSE(0 %g %g %g %g %g %g)" $name $name $vdd $start $clock_ramp $clock_ramp $high $period]]

    set switches {0 {} 1 {} 2 {} 3 {}}
    set samples {}
    set rungs [llength $ladder]
    for {set rung 0} {$rung < $rungs} {incr rung} {
        set value [lindex $ladder $rung]
        set test [edge $clock_ramp [expr {2 * $rung + 2}]]
        foreach bit {0 1} {
            dict lappend switches $bit [expr {$test - $value}] [expr {$test + 0.3 * $period}]
        }
        foreach bit {2 3} {
            dict lappend switches $bit [expr {$test - 0.4 * $period}] [expr {$test + $value}]
        }
        set before [expr {$test - $clock_ramp / 2.0 - 0.05e-9}]
        set after [expr {$test + $period - $clock_ramp / 2.0 - 0.05e-9}]
        foreach bit {0 1 2 3} want {1 0 1 0} {
            lappend samples [list $bit set $rung $before [expr {1 - $want}]]
            lappend samples [list $bit test $rung $after $want]
        }
    }
    set stop [expr {[edge $clock_ramp [expr {2 * $rungs + 1}]] + 0.1e-9}]

    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes ${name}_vdd }
            {^(VGND|VNB)$} { lappend nodes 0 }
            {^CLK$} { lappend nodes ${name}_clk }
            default { lappend nodes ${name}_[string tolower $port] }
        }
    }
    foreach bit {0 1 2 3} first {0 1 0 1} {
        lappend lines "v${name}_d$bit ${name}_d$bit 0 [pwl $first [dict get $switches $bit] $data_ramp $vdd]"
        lappend lines [format "c%s_q%d %s_q%d 0 %g" $name $bit $name $bit $load]
    }
    lappend lines "x$name [join $nodes] $subckt"

    set measures {}
    set names {}
    foreach sample $samples {
        lassign $sample bit kind rung time want
        set figure ${name}_q${bit}_${kind}$rung
        lappend measures [format "meas tran %s find v(%s_q%d) at=%.6g" $figure $name $bit $time]
        lappend names $figure
    }
    return [dict create name $name lines $lines measures $measures names $names samples $samples \
        stop $stop clock_slew $clock_slew data_slew $data_slew]
}

# The largest step is set apart from the print step, so that flat stretches
# between edges do not run at the print step.
proc pipit::capture::deck {title header netlists points {step 20e-12} {largest 0.1e-9}} {
    set stop 0
    set lines [list "* $title" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    foreach point $points {
        lappend lines {*}[dict get $point lines]
        set stop [expr {max($stop, [dict get $point stop])}]
    }
    lappend lines .control [format "tran %g %.6g 0 %g" $step $stop $largest]
    foreach point $points {
        lappend lines {*}[::pipit::spice::echoed [dict get $point measures]]
    }
    lappend lines .endc .end
    return [join $lines \n]
}

# RESULT
# A grid point captures when the widest rung passes every bit and every set
# edge stored its value. Setup and hold are the least rungs above which
# every rung passes.
proc pipit::capture::result {point values vdd} {
    variable ladder
    variable share
    set name [dict get $point name]
    set passed [dict create]
    set sets_ok 1
    foreach sample [dict get $point samples] {
        lassign $sample bit kind rung time want
        set level [dict get $values ${name}_q${bit}_${kind}$rung]
        set ok [expr {abs($level - $want * $vdd) < $share * $vdd}]
        if {$kind eq "set"} {
            set sets_ok [expr {$sets_ok && $ok}]
            continue
        }
        set group [expr {$bit < 2 ? "setup" : "hold"}]
        if {![dict exists $passed $group $rung]} {
            dict set passed $group $rung 1
        }
        dict set passed $group $rung [expr {[dict get $passed $group $rung] && $ok}]
    }
    set result [dict create sets $sets_ok]
    foreach group {setup hold} {
        set least ""
        for {set rung 0} {$rung < [llength $ladder]} {incr rung} {
            if {![dict get $passed $group $rung]} break
            set least [lindex $ladder $rung]
        }
        dict set result $group $least
    }
    dict set result captures [expr {$sets_ok && [dict get $result setup] ne "" && [dict get $result hold] ne ""}]
    return $result
}

# Every grid point of one composite, one ngspice process.
proc pipit::capture::grid {folder header netlists subckt ports vdd tag {load 5e-15}} {
    variable slews
    set points {}
    foreach clock_slew $slews {
        foreach data_slew $slews {
            set name ${tag}_c[slew_label $clock_slew]_d[slew_label $data_slew]
            lappend points [point $name $subckt $ports $vdd $clock_slew $data_slew $load]
        }
    }
    set deck [deck "capture grid, $tag" $header $netlists $points]
    set output [::pipit::spice::run $folder $deck]
    set names {}
    foreach point $points {
        lappend names {*}[dict get $point names]
    }
    set values [::pipit::spice::parse $output $names]
    set figures [dict create]
    set count 0
    foreach point $points {
        set result [result $point $values $vdd]
        set name [dict get $point name]
        incr count [dict get $result captures]
        dict set figures ${name}_captures [dict get $result captures]
        foreach group {setup hold} {
            if {[dict get $result $group] ne ""} {
                dict set figures ${name}_${group}_ps [expr {[dict get $result $group] * 1e12}]
            }
        }
    }
    dict set figures ${tag}_capture_points $count
    dict set figures ${tag}_capture [expr {$count == [llength $points]}]
    return $figures
}

# CROSS-CHECK
# A static deck (capture_check.sp) takes one grid point, 0.5 ns clock and
# data slews, and tries the reported setup and the ladder's next rung down.
# The reported setup must capture both D senses and the rung below must
# miss at least one, or the two benches disagree.
namespace eval pipit::capture {
    variable check_deck [file join [file dirname [file normalize [info script]]] capture_check.sp]
}

proc pipit::capture::below {setup} {
    variable ladder
    set index -1
    foreach rung $ladder {
        incr index
        if {abs($rung - $setup) < 1e-15} break
    }
    if {abs([lindex $ladder $index] - $setup) >= 1e-15} {
        error "setup '$setup' is not a rung of the ladder"
    }
    if {$index == [llength $ladder] - 1} {
        error "setup $setup is the last rung; there is no rung below it to miss"
    }
    return [lindex $ladder [expr {$index + 1}]]
}

proc pipit::capture::agreement {values vdd} {
    variable share
    set problems {}
    foreach {name want} {q0_before 0 q1_before 1 q2_before 0 q3_before 1 q0_after 1 q1_after 0} {
        set level [dict get $values $name]
        if {abs($level - $want * $vdd) >= $share * $vdd} {
            lappend problems [format "%s is %.3f V, not %g V" $name $level [expr {$want * $vdd}]]
        }
    }
    set missed 0
    foreach {name want} {q2_after 1 q3_after 0} {
        if {abs([dict get $values $name] - $want * $vdd) >= $share * $vdd} {
            set missed 1
        }
    }
    if {!$missed} {
        lappend problems "both D senses captured at the rung below the reported setup"
    }
    return $problems
}

proc pipit::capture::crosscheck {folder header composite vdd setup} {
    variable check_deck
    set fail [below $setup]
    file mkdir $folder
    ::pipit::spice::spill [file join $folder header.spice] $header
    ::pipit::spice::spill [file join $folder composite.spice] $composite
    ::pipit::spice::spill [file join $folder params.spice] [format ".param vdd=%g pass=%g fail=%g" $vdd $setup $fail]
    set output [::pipit::spice::run $folder [::pipit::spice::slurp $check_deck]]
    set names {}
    foreach bit {0 1 2 3} {
        lappend names q${bit}_before q${bit}_after
    }
    return [agreement [::pipit::spice::parse $output $names] $vdd]
}
