source [file join [file dirname [file dirname [file normalize [info script]]]] char spice.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] char cells.tcl]

namespace eval pipit::energy {
    variable start 1e-9          ;# first rising clock edge begins
    variable settle_cycles 1
    variable window_cycles 3
    variable load 5e-15          ;# on every output
    variable data_edge 50e-12
    variable steady_share 0.1    ;# of VDD, for a steady or settled output
}

# CELL TABLE
# From the cell description. captures: clock edges that capture D in one
# cycle. state: stored nodes and whether each equals D (1) or its inverse
# (0); a multi-bit bit carries its index as the suffix.
proc pipit::energy::cell {name} {
    if {[catch {::pipit::cells::cell $name}]} {
        error "no clock energy entry for cell '$name'"
    }
    return [dict create captures [llength [::pipit::cells::get $name edges]] \
        bits [::pipit::cells::get $name bits] clock_nets [::pipit::cells::get $name clock_nets] \
        state [::pipit::cells::storage $name]]
}

# Cell entries may set load (F on each output), rises (rising output edges
# a cycle, each charged C·VDD² by the load term) and steady (outputs held).
proc pipit::energy::option {spec key} {
    variable load
    set defaults [dict create load $load rises 0 steady 1]
    if {[dict exists $spec $key]} {
        return [dict get $spec $key]
    }
    return [dict get $defaults $key]
}

proc pipit::energy::ports {netlist subckt} {
    foreach line [split $netlist \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+[string map {. \\.} $subckt]\\s+(.*)\$" $line -> rest]} {
            return [regexp -all -inline {\S+} $rest]
        }
    }
    error "no .subckt $subckt in the netlist"
}

# CLOCK
# Edges are 0 to 100% ramps and the clock is high for half the period
# between the 50% points.
proc pipit::energy::clock {period rise fall} {
    foreach value [list $period $rise $fall] {
        if {![string is double -strict $value] || $value <= 0} {
            error "clock times must be positive numbers: '$period' '$rise' '$fall'"
        }
    }
    if {$rise + $fall >= $period * (1 - 1e-9)} {
        error [format "rise plus fall time (%g s) is not below the period (%g s)" [expr {$rise + $fall}] $period]
    }
    set high [expr {$period / 2.0 - ($rise + $fall) / 2.0}]
    return [dict create period $period rise $rise fall $fall high $high]
}

proc pipit::energy::rise_start {clock cycle} {
    variable start
    return [expr {$start + $cycle * [dict get $clock period]}]
}

proc pipit::energy::fall_start {clock cycle} {
    return [expr {[rise_start $clock $cycle] + [dict get $clock rise] + [dict get $clock high]}]
}

# Middle of the low phase before rising edge n, and of the high phase after
# it. Windows start and end there, where no source current steps.
proc pipit::energy::low_middle {clock cycle} {
    return [expr {[rise_start $clock $cycle] - [dict get $clock high] / 2.0}]
}

proc pipit::energy::high_middle {clock cycle} {
    return [expr {[fall_start $clock $cycle] - [dict get $clock high] / 2.0}]
}

# Midpoint of capture edge n: even n rise, odd n fall for a two-edge cell.
proc pipit::energy::capture_time {clock captures n} {
    if {$captures == 1} {
        return [expr {[rise_start $clock $n] + [dict get $clock rise] / 2.0}]
    }
    set cycle [expr {$n / 2}]
    if {$n % 2 == 0} {
        return [expr {[rise_start $clock $cycle] + [dict get $clock rise] / 2.0}]
    }
    return [expr {[fall_start $clock $cycle] + [dict get $clock fall] / 2.0}]
}

proc pipit::energy::pulse {clock vdd} {
    variable start
    dict with clock {
        return [format "PULSE(0 %g %g %g %g %g %g)" $vdd $start $rise $fall $high $period]
    }
}

# WINDOW
# Supply charge is integrated over whole clock cycles, from the middle of
# one low phase to the middle of a later one.
proc pipit::energy::window {clock first cycles} {
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "a window is a whole number of cycles, not '$cycles'"
    }
    set from [low_middle $clock $first]
    set to [expr {$from + $cycles * [dict get $clock period]}]
    return [list $from $to]
}

proc pipit::energy::cycles_in {clock from to} {
    set count [expr {($to - $from) / [dict get $clock period]}]
    set whole [expr {round($count)}]
    if {$whole < 1 || abs($count - $whole) > 1e-6} {
        error [format "window %g s to %g s is %.6g cycles, not a whole number" $from $to $count]
    }
    return $whole
}

proc pipit::energy::edge_label {seconds} {
    set ps [expr {round($seconds * 1e12)}]
    if {$ps <= 0 || abs($seconds * 1e12 - $ps) > 1e-6} {
        error "edge time '$seconds' is not a whole number of picoseconds"
    }
    if {$ps % 1000 == 0} {
        return "[expr {$ps / 1000}]ns"
    }
    return "${ps}ps"
}

# DEVICES UNDER TEST
# Supply and well ties share one source, so i(vNAME_sup) holds all the
# cell's supply charge. Every other pin has a source of its own.
proc pipit::energy::instance {name subckt ports vdd load} {
    set nodes {}
    set lines {}
    set outputs {}
    set data_pins {}
    foreach port $ports {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes ${name}_vdd }
            {^(VGND|VNB)$} { lappend nodes 0 }
            {^CLK$} { lappend nodes ${name}_clk }
            {^D[0-9]*$} {
                lappend nodes ${name}_d
                lappend data_pins $port
            }
            {^(RESET_B|SET_B)$} {
                lappend nodes ${name}_inactive
            }
            default {
                set node ${name}_[string tolower $port]
                lappend nodes $node
                lappend outputs $node
                lappend lines [format "c%s_%s %s 0 %g" $name [string tolower $port] $node $load]
            }
        }
    }
    if {"CLK" ni $ports} {
        error "$subckt has no CLK pin"
    }
    lappend lines "v${name}_sup ${name}_vdd 0 $vdd"
    if {[lsearch -exact $nodes ${name}_inactive] >= 0} {
        lappend lines "v${name}_inactive ${name}_inactive 0 $vdd"
    }
    lappend lines "x$name [join $nodes] $subckt"
    return [dict create lines $lines outputs $outputs data [llength $data_pins]]
}

# Energy: every D held, each output steady. The clock source has a DC
# value of its own, so operating points at CLK low and high give the
# leakage of the same state before the transient.
proc pipit::energy::energy_dut {name subckt ports vdd clock data spec} {
    variable settle_cycles
    variable window_cycles
    set dut [instance $name $subckt $ports $vdd [option $spec load]]
    set lines [dict get $dut lines]
    lappend lines "v${name}_clk ${name}_clk 0 DC 0 [pulse $clock $vdd]"
    if {[dict get $dut data]} {
        lappend lines "v${name}_d ${name}_d 0 [expr {$data * $vdd}]"
    }
    set nodesets {}
    foreach node [dict get $dut outputs] {
        lappend nodesets "v($node)=[expr {$data * $vdd}]"
    }
    foreach {net same} [dict get $spec state] {
        lappend nodesets "v(x$name.$net)=[expr {($same ? $data : 1 - $data) * $vdd}]"
    }
    if {[llength $nodesets]} {
        lappend lines ".nodeset [join $nodesets]"
    }

    set operating {}
    set names {}
    foreach level {low high} {
        set step [list "let ${name}_ileak_$level = -i(v${name}_sup)"]
        lappend names ${name}_ileak_$level
        foreach node [dict get $dut outputs] {
            lappend step "let ${node}_op_$level = v($node)"
            lappend names ${node}_op_$level
        }
        dict set operating $level $step
    }

    # supply over whole cycles; CLK over its rising edge
    lassign [window $clock $settle_cycles $window_cycles] from to
    set supply_from $from
    set supply_to $to
    set pin_from [low_middle $clock $settle_cycles]
    set pin_to [high_middle $clock $settle_cycles]
    set measures [list \
        [format "meas tran %s_qsup integ i(v%s_sup) from=%.6g to=%.6g" $name $name $supply_from $supply_to] \
        [format "meas tran %s_qpin integ i(v%s_clk) from=%.6g to=%.6g" $name $name $pin_from $pin_to]]
    lappend names ${name}_qsup ${name}_qpin
    foreach node [dict get $dut outputs] {
        foreach kind {max min} {
            lappend measures [format "meas tran %s_%s %s v(%s) from=%.6g to=%.6g" $node $kind $kind $node $from $to]
            lappend names ${node}_$kind
        }
    }
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    foreach net [dict get $spec clock_nets] {
        set probe "v(x$name.$net)"
        foreach {sense first second} [list rise $low $high fall $high $low] {
            set figure ${name}_${net}_$sense
            lappend measures [format "meas tran %s trig %s val=%.6g %s=1 td=%.6g targ %s val=%.6g %s=1 td=%.6g" \
                $figure $probe $first $sense $from $probe $second $sense $from]
            lappend names $figure
        }
    }
    return [dict create lines $lines measures $measures names $names \
        op_low [dict get $operating low] op_high [dict get $operating high] \
        clock_source v${name}_clk \
        kind energy name $name data $data from $from to $to \
        outputs [dict get $dut outputs] clock $clock spec $spec]
}

# CLK to Q: D changes halfway between capture edges, in a pattern that
# gives each capture edge a rising and a falling Q.
proc pipit::energy::clk_to_q_dut {name subckt ports vdd clock spec} {
    variable data_edge
    set captures [dict get $spec captures]
    if {$captures == 1} {
        set pattern {0 1 0}
    } else {
        set pattern {0 1 0 0 1 0}
    }
    set dut [instance $name $subckt $ports $vdd [option $spec load]]
    set lines [dict get $dut lines]
    lappend lines "v${name}_clk ${name}_clk 0 [pulse $clock $vdd]"

    set points [list 0 [expr {[lindex $pattern 0] * $vdd}]]
    for {set n 1} {$n < [llength $pattern]} {incr n} {
        set previous [lindex $pattern [expr {$n - 1}]]
        set value [lindex $pattern $n]
        if {$value == $previous} continue
        set middle [expr {([capture_time $clock $captures [expr {$n - 1}]] + [capture_time $clock $captures $n]) / 2.0}]
        lappend points [format %.6g [expr {$middle - $data_edge / 2.0}]] [expr {$previous * $vdd}]
        lappend points [format %.6g [expr {$middle + $data_edge / 2.0}]] [expr {$value * $vdd}]
    }
    if {[dict get $dut data]} {
        lappend lines "v${name}_d ${name}_d 0 PWL([join $points])"
    }

    set half [expr {$vdd / 2.0}]
    set measures {}
    set names {}
    set events {}
    set last [expr {[llength $pattern] - 1}]
    for {set n 0} {$n <= $last} {incr n} {
        set edge [capture_time $clock $captures $n]
        set next [capture_time $clock $captures [expr {$n + 1}]]
        set settled [expr {$next - [edge_time $clock $captures [expr {$n + 1}]] / 2.0}]
        set value [lindex $pattern $n]
        foreach node [dict get $dut outputs] {
            lappend measures [format "meas tran %s_level%d find v(%s) at=%.6g" $node $n $node $settled]
            lappend names ${node}_level$n
            if {$n == 0 || $value == [lindex $pattern [expr {$n - 1}]]} continue
            set sense [expr {$value ? "rise" : "fall"}]
            lappend measures [format "meas tran %s_cross%d when v(%s)=%.6g %s=1 from=%.6g to=%.6g" \
                $node $n $node $half $sense $edge $settled]
            lappend names ${node}_cross$n
            lappend events [list $node $n $sense $edge]
        }
    }
    return [dict create lines $lines measures $measures names $names \
        kind clk_to_q name $name pattern $pattern events $events \
        outputs [dict get $dut outputs] clock $clock spec $spec]
}

proc pipit::energy::edge_time {clock captures n} {
    if {$captures == 1 || $n % 2 == 0} {
        return [dict get $clock rise]
    }
    return [dict get $clock fall]
}

# DECK
# Operating points first, CLK low then high, each echoed before the next
# analysis replaces the current plot; then one transient for every device.
proc pipit::energy::deck {title header netlists duts vdd {step 10e-12}} {
    set stop 0
    foreach dut $duts {
        switch -- [dict get $dut kind] {
            energy { set end [dict get $dut to] }
            clk_to_q {
                set clock [dict get $dut clock]
                set end [capture_time $clock [dict get $dut spec captures] [llength [dict get $dut pattern]]]
            }
        }
        set stop [expr {max($stop, $end)}]
    }
    set lines [list "* $title" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    foreach dut $duts {
        lappend lines {*}[dict get $dut lines]
    }
    lappend lines .control

    set sources {}
    foreach dut $duts {
        if {[dict exists $dut clock_source]} {
            lappend sources [dict get $dut clock_source]
        }
    }
    foreach {level value} [list low 0 high $vdd] {
        foreach source $sources {
            lappend lines "alter $source dc = $value"
        }
        lappend lines op
        foreach dut $duts {
            if {![dict exists $dut op_$level]} continue
            foreach command [dict get $dut op_$level] {
                lappend lines $command
                set name [lindex $command 1]
                lappend lines "echo \"@ $name = \$&$name\""
            }
        }
    }
    foreach source $sources {
        lappend lines "alter $source dc = 0"
    }

    lappend lines [format "tran %g %.6g" $step [expr {$stop + 0.1e-9}]]
    foreach dut $duts {
        lappend lines {*}[::pipit::spice::echoed [dict get $dut measures]]
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc pipit::energy::names {duts} {
    set names {}
    foreach dut $duts {
        lappend names {*}[dict get $dut names]
    }
    return $names
}

# FIGURES
# Internal energy per cycle: supply energy over the window, less leakage
# (mean of the clock-low and clock-high operating points) and the load's
# C·VDD² for each rising output edge. Pin energy is C_CLK·VDD², C_CLK being
# the charge into CLK on the rising edge over VDD.
proc pipit::energy::energy_figures {dut values vdd leak_current} {
    variable steady_share
    set name [dict get $dut name]
    set spec [dict get $dut spec]
    set rises [option $spec rises]
    set load_capacitance [option $spec load]
    set clock [dict get $dut clock]
    set from [dict get $dut from]
    set to [dict get $dut to]
    set cycles [cycles_in $clock $from $to]

    set supply [expr {-[dict get $values ${name}_qsup] * $vdd}]
    set leak [expr {$leak_current * $vdd * ($to - $from)}]
    set loads [expr {$rises * $cycles * $load_capacitance * $vdd * $vdd}]
    set before_load [expr {($supply - $leak) / $cycles}]
    set internal [expr {($supply - $leak - $loads) / $cycles}]
    set pin_capacitance [expr {-[dict get $values ${name}_qpin] / $vdd}]
    set pin [expr {$pin_capacitance * $vdd * $vdd}]

    set per_bit [expr {double([dict get $spec captures] * [dict get $spec bits])}]
    set slew 0
    set slews [dict create]
    foreach net [dict get $spec clock_nets] {
        foreach sense {rise fall} {
            set value [dict get $values ${name}_${net}_$sense]
            dict set slews $net $sense $value
            set slew [expr {max($slew, $value)}]
        }
    }
    set worst_move 0
    foreach node [dict get $dut outputs] {
        set top [dict get $values ${node}_max]
        set bottom [dict get $values ${node}_min]
        set held [expr {[dict get $dut data] * $vdd}]
        set move [expr {max(abs($top - $held), abs($bottom - $held))}]
        set worst_move [expr {max($worst_move, $move)}]
    }
    return [dict create \
        cycles $cycles \
        before_load $before_load \
        internal $internal \
        pin $pin \
        pin_capacitance $pin_capacitance \
        bit_internal [expr {$internal / $per_bit}] \
        bit_pin [expr {$pin / $per_bit}] \
        bit_total [expr {($internal + $pin) / $per_bit}] \
        clock_slew $slew \
        clock_slews $slews \
        output_move $worst_move \
        steady [expr {$worst_move < $steady_share * $vdd}]]
}

proc pipit::energy::leak_current {dut values vdd} {
    variable steady_share
    set name [dict get $dut name]
    set held [expr {[dict get $dut data] * $vdd}]
    set steady [option [dict get $dut spec] steady]
    set currents {}
    foreach level {low high} {
        foreach node [expr {$steady ? [dict get $dut outputs] : {}}] {
            set level_value [dict get $values ${node}_op_$level]
            if {abs($level_value - $held) >= $steady_share * $vdd} {
                error [format "%s: the operating point with CLK %s left %s at %.3f V, not %.3f V" $name $level $node $level_value $held]
            }
        }
        lappend currents [dict get $values ${name}_ileak_$level]
    }
    return [expr {([lindex $currents 0] + [lindex $currents 1]) / 2.0}]
}

# CLK to Q: each Q edge from the capturing clock edge's midpoint, and every
# capture settled to its value within steady_share of VDD.
proc pipit::energy::clk_to_q_figures {dut values vdd} {
    variable steady_share
    set pattern [dict get $dut pattern]
    foreach node [dict get $dut outputs] {
        for {set n 0} {$n < [llength $pattern]} {incr n} {
            set level [dict get $values ${node}_level$n]
            set want [expr {[lindex $pattern $n] * $vdd}]
            if {abs($level - $want) >= $steady_share * $vdd} {
                error [format "%s: capture %d left %s at %.3f V, not %.3f V" [dict get $dut name] $n $node $level $want]
            }
        }
    }
    set worst [dict create rise 0 fall 0]
    set captures [dict get $dut spec captures]
    set by_edge [dict create]
    foreach event [dict get $dut events] {
        lassign $event node n sense edge
        set delay [expr {[dict get $values ${node}_cross$n] - $edge}]
        if {$delay <= 0} {
            error [format "%s: %s moved before its clock edge (%g s)" [dict get $dut name] $node $delay]
        }
        dict set worst $sense [expr {max([dict get $worst $sense], $delay)}]
        set clock_edge [expr {$captures == 2 && $n % 2 ? "fall" : "rise"}]
        dict lappend by_edge "${clock_edge}_$sense" $delay
    }
    return [dict create rise [dict get $worst rise] fall [dict get $worst fall] \
        worst [expr {max([dict get $worst rise], [dict get $worst fall])}] by_edge $by_edge]
}

# WORSE DATA VALUE
# Ratios are formed at equal data and the larger one is judged.
proc pipit::energy::worse {ratios} {
    if {![llength $ratios]} {
        error "no ratio to pick from"
    }
    set worst {}
    foreach {data ratio} $ratios {
        if {![string is double -strict $ratio]} {
            error "ratio at D=$data is not a number: '$ratio'"
        }
        if {$worst eq "" || $ratio > [lindex $worst 1]} {
            set worst [list $data $ratio]
        }
    }
    return $worst
}
