source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] capture.tcl]

# Bracketed searches run inside one ngspice process. A deck holds a few
# copies of a cell (slots), each with its own sources. A batch gives every
# slot one search, and the control block runs each batch for a fixed count
# of steps, altering the sources between transients:
#   step 0       reference: the source under search does not move
#   step 1, 2    the near and the far end of the bracket
#   step 3 on    bisection between them
# Every step echoes its offset, its raw measures, its margins and its
# verdict, and the reader replays the search from them.
namespace eval pipit::search {
    variable share 0.1            ;# of the swing, for a moved or settled Q
    variable growth 0.1           ;# CLK to Q over the reference
    variable bisections 11
    variable resolution 2e-12
    variable half_period 5.5e-9   ;# event under test to the next clock edge
    variable lead 0.1e-9          ;# quiet after the operating point
    variable settle 0.5e-9        ;# quiet before the window closes
    variable guard 1e-12
    variable never 1e-6           ;# delay of a source that stays put
    variable load 5e-15
    variable step 10e-12
    variable largest 60e-12
    variable fine 2e-12           ;# largest step of a reference that gives a transition
    variable options {reltol=1e-4}
    variable time_tolerance 1e-13
    variable volt_tolerance 1e-4
}

# WAVEFORMS
# A waveform is {from to middle ramp}: a PULSE step whose 50% point is
# 'middle' and whose 0 to 100% ramp is 'ramp'. A searched waveform has
# {offset base sign} as its middle, which moves to base + sign * offset.
proc pipit::search::dynamic {middle} {
    expr {[llength $middle] == 3 && [lindex $middle 0] eq "offset"}
}

proc pipit::search::middle_at {middle offset} {
    if {[dynamic $middle]} {
        lassign $middle - base sign
        return [expr {$base + $sign * $offset}]
    }
    return $middle
}

proc pipit::search::check_wave {where wave} {
    if {[llength $wave] != 4} {
        error "$where: a waveform is {from to middle ramp}, not '$wave'"
    }
    lassign $wave from to middle ramp
    set numbers [list $from $to $ramp]
    if {[dynamic $middle]} {
        lappend numbers [lindex $middle 1] [lindex $middle 2]
    } else {
        lappend numbers $middle
    }
    foreach value $numbers {
        if {![string is double -strict $value]} {
            error "$where: '$value' in waveform '$wave' is not a number"
        }
    }
    if {$ramp <= 0} {
        error "$where: a ramp must be positive, not '$ramp'"
    }
}

# Every transition of a search, at the bracket's ends and in its reference,
# must start after the lead and end a settling time before the window
# closes, or the search would judge a transition it cannot see out.
proc pipit::search::fits {search} {
    variable lead
    variable settle
    variable never
    set name [dict get $search name]
    set end [dict get $search end]
    if {[dict get $search start] < $lead} {
        error "$name: the window opens before the operating point settles"
    }
    set waves {}
    dict for {source wave} [dict get $search sources] {
        foreach offset [list [dict get $search near] [dict get $search far]] {
            lassign $wave from to middle ramp
            lappend waves $source [list $from $to [middle_at $middle $offset] $ramp]
        }
    }
    dict for {source wave} [dict get $search reference] {
        lappend waves $source $wave
    }
    foreach {source wave} $waves {
        lassign $wave from to middle ramp
        if {$middle >= $never || $from == $to} continue
        if {$middle - $ramp / 2.0 < $lead || $middle + $ramp / 2.0 > $end - $settle} {
            error [format "%s: the %s transition at %.4g ns (ramp %.4g ns) does not fit the half period (window closes at %.4g ns)" \
                $name $source [expr {$middle * 1e9}] [expr {$ramp * 1e9}] [expr {$end * 1e9}]]
        }
    }
}

# SEARCH
# kind settle: Q goes to 'value'. It passes when Q reaches the band within
# share of the swing of that value, stays in it from guard after reaching
# it to the window's end, and (with delay set) crosses 50% no later than
# (1 + growth) times the reference's crossing, both from 'time'.
# kind steady: Q holds 'value' within share of the swing over the window.
proc pipit::search::make {name slot kind value start end time near far sources reference {delay 0} {transition 0}} {
    if {$kind ni {settle steady}} {
        error "$name: unknown search kind '$kind'"
    }
    if {$value ni {0 1}} {
        error "$name: Q must be 0 or 1, not '$value'"
    }
    foreach value_name {start end time near far} {
        if {![string is double -strict [set $value_name]]} {
            error "$name: $value_name '[set $value_name]' is not a number"
        }
    }
    if {$far <= $near} {
        error "$name: the bracket must rise from its near end, not $near to $far"
    }
    if {$end <= $start} {
        error "$name: the window closes before it opens"
    }
    set searched 0
    dict for {source wave} $sources {
        check_wave "$name, $source" $wave
        incr searched [dynamic [lindex $wave 2]]
    }
    if {$searched != 1} {
        error "$name: exactly one source must be searched, not $searched"
    }
    dict for {source wave} $reference {
        check_wave "$name, reference $source" $wave
        if {[dynamic [lindex $wave 2]]} {
            error "$name: the reference must not move with the search"
        }
        if {![dict exists $sources $source]} {
            error "$name: the reference drives '$source', which the search does not"
        }
    }
    set search [dict create name $name slot $slot kind $kind value $value start $start end $end \
        time $time near $near far $far sources $sources reference $reference \
        delay $delay transition $transition]
    fits $search
    return $search
}

proc pipit::search::steps {} {
    variable bisections
    return [expr {3 + $bisections}]
}

# Offset of a step from the bracket and the verdicts before it.
proc pipit::search::bisect {near far verdicts} {
    set low $near
    set high $far
    set mid ""
    foreach pass $verdicts {
        set mid [expr {($low + $high) / 2.0}]
        if {$pass} {
            set high $mid
        } else {
            set low $mid
        }
    }
    return [list $low $high]
}

# DECK
# Slots: subckt, ports, Q state nets (1 where the net equals Q) and, per
# slot, the stored Q for .nodeset ("" for none). The cell's RESET_B is
# tied high unless the deck drives it.
proc pipit::search::slot_lines {slot subckt ports vdd nets stored drive_reset} {
    variable load
    variable never
    set prefix s$slot
    set nodes {}
    foreach port $ports {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes vdd }
            {^(VGND|VNB)$} { lappend nodes 0 }
            {^CLK$} { lappend nodes ${prefix}_clk }
            {^D$} { lappend nodes ${prefix}_d }
            {^Q$} { lappend nodes ${prefix}_q }
            {^RESET_B$} { lappend nodes [expr {$drive_reset ? "${prefix}_rb" : "vdd"}] }
            default { error "$subckt has a port '$port' that the search bench does not drive" }
        }
    }
    foreach port {CLK D Q} {
        if {$port ni $ports} {
            error "$subckt has no $port pin"
        }
    }
    if {$drive_reset && "RESET_B" ni $ports} {
        error "$subckt has no RESET_B pin"
    }
    set idle [format "PULSE(0 0 %g 1e-11 1e-11 %g %g)" $never $never [expr {2 * $never}]]
    set lines [list \
        "v${prefix}_clk ${prefix}_clk 0 $idle" \
        "v${prefix}_d ${prefix}_d 0 $idle"]
    if {$drive_reset} {
        # RESET_B is the sum of a falling and a rising step, so a pulse
        # narrower than its ramps keeps its exact width at 50%.
        lappend lines "v${prefix}_rfall ${prefix}_rb ${prefix}_rmid $idle" \
            "v${prefix}_rrise ${prefix}_rmid 0 $idle"
    }
    lappend lines "x$prefix [join $nodes] $subckt" \
        [format "c%s_q %s_q 0 %g" $prefix $prefix $load] \
        "b${prefix}_up ${prefix}_up 0 V=max(V(${prefix}_q),V(late_up))" \
        "b${prefix}_down ${prefix}_down 0 V=min(V(${prefix}_q),V(late_down))"
    if {$stored ne ""} {
        set sets {}
        foreach {net same} $nets {
            lappend sets "v(x$prefix.$net)=[expr {($same ? $stored : 1 - $stored) * $vdd}]"
        }
        lappend lines ".nodeset [join $sets]"
    }
    return $lines
}

proc pipit::search::sources {drive_reset} {
    set names {clk d}
    if {$drive_reset} {
        lappend names rfall rrise
    }
    return $names
}

proc pipit::search::stop {batches} {
    set stop 0
    foreach batch $batches {
        foreach search $batch {
            set stop [expr {max($stop, [dict get $search end])}]
        }
    }
    return $stop
}

# Title, models, netlists, supply and the late ramps of the aux nodes.
proc pipit::search::deck_head {title header netlists vdd late} {
    variable never
    set lines [list "* $title" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines "vsup vdd 0 $vdd" \
        [format "vlate_up late_up 0 PULSE(0 %g %.9g 0.1n 0.1n %g %g)" $vdd $late $never [expr {2 * $never}]] \
        [format "vlate_down late_down 0 PULSE(%g 0 %.9g 0.1n 0.1n %g %g)" $vdd $late $never [expr {2 * $never}]]
    return $lines
}

# The aux nodes up and down follow Q until a ramp after the last window,
# so every 'when' on them finds its crossing and no measure can fail on a
# cell that does not switch.
proc pipit::search::deck {title header netlists slots subckt ports vdd nets drive_reset batches} {
    set late [expr {[stop $batches] + 0.1e-9}]
    set lines [deck_head $title $header $netlists $vdd $late]
    set saves {}
    for {set slot 0} {$slot < [llength $slots]} {incr slot} {
        lappend lines {*}[slot_lines $slot $subckt $ports $vdd $nets [lindex $slots $slot] $drive_reset]
        lappend saves v(s${slot}_q) v(s${slot}_up) v(s${slot}_down)
    }
    # CLK to Q against a slow D changes by a few ps per 100 ps of offset,
    # so its noise must stay well under that: at the default reltol or with
    # 200 ps steps it wanders by 10 ps and moves a hold by 100 ps. With
    # reltol 1e-4 and 60 ps steps, 24 holds at ss came within 20 ps of a run
    # with 10 ps steps (21 of them within 4 ps) at a third of its cost.
    lappend lines ".option $::pipit::search::options"
    lappend lines .control "save [join $saves]"
    set index 0
    foreach batch $batches {
        lappend lines {*}[batch_control $index $batch $vdd [expr {$late + 0.2e-9}] [llength $slots] $drive_reset]
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc pipit::search::vector {wave variable} {
    variable never
    lassign $wave from to middle ramp
    if {$variable ne ""} {
        set delay "\$&$variable"
    } else {
        set delay [format %.9g [expr {$middle - $ramp / 2.0}]]
    }
    return [format "\[ %g %g %s %.9g %.9g %g %g \]" $from $to $delay $ramp $ramp $never [expr {2 * $never}]]
}

# The clock waveform of a test edge whose 50% point is at 'time', and the
# window that opens with its ramp and lasts half a period.
proc pipit::search::clock_edge {edge slew time vdd} {
    variable half_period
    if {$edge ni {rise fall}} {
        error "a clock edge is rise or fall, not '$edge'"
    }
    set ramp [::pipit::capture::ramp $slew]
    set clock [expr {$edge eq "rise" ? [list 0 $vdd $time $ramp] : [list $vdd 0 $time $ramp]}]
    set start [expr {$time - $ramp / 2.0}]
    return [list $clock $start [expr {$start + $half_period}]]
}

# CONTROL
proc pipit::search::label {batch step slot} {
    return [format b%02d_k%02d_s%d $batch $step $slot]
}

proc pipit::search::batch_control {index batch vdd stop slots drive_reset} {
    variable step
    variable largest
    variable fine
    variable never
    set used {}
    set transition 0
    foreach search $batch {
        set slot [dict get $search slot]
        if {$slot < 0 || $slot >= $slots || $slot in $used} {
            error "[dict get $search name]: slot $slot is out of range or taken"
        }
        lappend used $slot
        set transition [expr {$transition || [dict get $search transition]}]
    }
    set idle [list 0 0 $never 1e-11]
    set lines [list "* BATCH $index"]
    for {set k 0} {$k < [steps]} {incr k} {
        lappend lines "* batch $index step $k"
        for {set slot 0} {$slot < $slots} {incr slot} {
            if {$slot in $used} continue
            foreach source [sources $drive_reset] {
                lappend lines "alter @vs${slot}_$source\[pulse\] = [vector $idle {}]"
            }
        }
        foreach search $batch {
            lappend lines {*}[step_setup $search $k $drive_reset]
        }
        # A 60 ps step reads a fast Q edge about 10% slow, so the reference
        # that gives the transition runs on a fine grid.
        if {$k == 0 && $transition} {
            lappend lines [format "tran %g %.9g 0 %g" [expr {$fine / 2.0}] $stop $fine]
        } else {
            lappend lines [format "tran %g %.9g 0 %g" $step $stop $largest]
        }
        foreach search $batch {
            lappend lines {*}[step_measures $index $k $search $vdd]
        }
        lappend lines "destroy all"
    }
    return $lines
}

proc pipit::search::step_setup {search k drive_reset} {
    variable never
    set slot [dict get $search slot]
    set prefix s$slot
    set lines {}
    if {$k == 1} {
        lappend lines [format "let %s_o = %.9g" $prefix [dict get $search near]]
    } elseif {$k == 2} {
        lappend lines [format "let %s_o = %.9g" $prefix [dict get $search far]]
    } elseif {$k == 3} {
        lappend lines [format "set %s_low = \"%.9g\"" $prefix [dict get $search near]] \
            [format "set %s_high = \"%.9g\"" $prefix [dict get $search far]]
    }
    if {$k >= 3} {
        lappend lines "let ${prefix}_o = ( \$${prefix}_low + \$${prefix}_high ) / 2"
    }
    foreach source [sources $drive_reset] {
        if {![dict exists $search sources $source]} {
            error "[dict get $search name]: no waveform for source $source"
        }
        set wave [dict get $search sources $source]
        if {$k == 0 && [dict exists $search reference $source]} {
            set wave [dict get $search reference $source]
        }
        set variable ""
        lassign $wave from to middle ramp
        if {[dynamic $middle]} {
            if {$k == 0} {
                set wave [list $from $to $never $ramp]
            } else {
                lassign $middle - base sign
                set variable ${prefix}_td
                lappend lines [format "let %s = %.9g + %g * %s_o" $variable [expr {$base - $ramp / 2.0}] $sign $prefix]
            }
        }
        lappend lines "alter @v${prefix}_$source\[pulse\] = [vector $wave $variable]"
    }
    return $lines
}

# Margins are echoed, not only values, so that the reader sees the same
# sign that ngspice judged: the echo keeps six digits.
proc pipit::search::step_measures {index k search vdd} {
    variable share
    variable growth
    variable guard
    set slot [dict get $search slot]
    set p s$slot
    set label [label $index $k $slot]
    set start [format %.9g [dict get $search start]]
    set end [dict get $search end]
    set value [dict get $search value]
    set lines [list [format "meas tran %s_state find v(%s_q) at=%s" $p $p $start]]
    set echoes {state}
    if {[dict get $search kind] eq "settle"} {
        set level [expr {$value ? (1 - $share) * $vdd : $share * $vdd}]
        lassign [expr {$value ? {up rise} : {down fall}}] aux sense
        set last [format %.9g [expr {$end - 2 * $guard}]]
        lappend lines \
            [format "meas tran %s_t50 when v(%s_%s)=%g %s=1 from=%s" $p $p $aux [expr {$vdd / 2.0}] $sense $start] \
            [format "meas tran %s_reach when v(%s_%s)=%.9g %s=1 from=%s" $p $p $aux $level $sense $start] \
            "let ${p}_from = ${p}_reach + $guard" \
            "let ${p}_from = ${p}_from - (${p}_from gt $last) * (${p}_from - $last)" \
            [format "meas tran %s_band %s v(%s_q) from=\$&%s_from to=%.9g" $p [expr {$value ? "min" : "max"}] $p $p $end] \
            "let ${p}_mreach = ${p}_reach - $last" \
            [format "let %s_mband = %s" $p [expr {$value ? [format "%.9g - %s_band" $level $p] : [format "%s_band - %.9g" $p $level]}]]
        lappend echoes t50 reach band mreach mband
        set passes "(${p}_mreach le 0) * (${p}_mband le 0)"
        set time [format %.9g [dict get $search time]]
        if {[dict get $search delay]} {
            if {$k == 0} {
                lappend lines "let ${p}_cq = ${p}_t50 - $time" "set ${p}_reference = \"\$&${p}_cq\""
                lappend echoes cq
            } else {
                lappend lines "let ${p}_mdelay = ${p}_t50 - $time - [expr {1 + $growth}] * \$${p}_reference"
                lappend echoes mdelay
                append passes " * (${p}_mdelay le 0)"
            }
        }
        if {$k == 0 && [dict get $search transition]} {
            foreach {name fraction} {t80 0.8 t20 0.2} {
                lappend lines [format "meas tran %s_%s when v(%s_%s)=%.9g %s=1 from=%s" $p $name $p $aux [expr {$fraction * $vdd}] $sense $start]
                lappend echoes $name
            }
        }
    } else {
        set held [expr {$value * $vdd}]
        lappend lines \
            [format "meas tran %s_high max v(%s_q) from=%s to=%.9g" $p $p $start $end] \
            [format "meas tran %s_low min v(%s_q) from=%s to=%.9g" $p $p $start $end] \
            [format "let %s_mhigh = %s_high - %.9g" $p $p [expr {$held + $share * $vdd}]] \
            [format "let %s_mlow = %.9g - %s_low" $p [expr {$held - $share * $vdd}] $p]
        lappend echoes high low mhigh mlow
        set passes "(${p}_mhigh le 0) * (${p}_mlow le 0)"
    }
    lappend lines "let ${p}_pass = $passes"
    lappend echoes pass
    if {$k > 0} {
        lappend lines "echo \"@ ${label}_offset = \$&${p}_o\""
    }
    foreach echo $echoes {
        lappend lines "echo \"@ ${label}_$echo = \$&${p}_$echo\""
    }
    if {$k >= 3} {
        lappend lines \
            "let ${p}_next_low = ${p}_pass * \$${p}_low + (1 - ${p}_pass) * ${p}_o" \
            "let ${p}_next_high = ${p}_pass * ${p}_o + (1 - ${p}_pass) * \$${p}_high" \
            "set ${p}_low = \"\$&${p}_next_low\"" \
            "set ${p}_high = \"\$&${p}_next_high\""
    }
    return $lines
}

# READER
proc pipit::search::fields {search k} {
    set fields {state}
    if {$k > 0} {
        lappend fields offset
    }
    if {[dict get $search kind] eq "settle"} {
        lappend fields t50 reach band mreach mband
        if {[dict get $search delay]} {
            lappend fields [expr {$k == 0 ? "cq" : "mdelay"}]
        }
        if {$k == 0 && [dict get $search transition]} {
            lappend fields t80 t20
        }
    } else {
        lappend fields high low mhigh mlow
    }
    lappend fields pass
    return $fields
}

proc pipit::search::names {batches} {
    set names {}
    set index 0
    foreach batch $batches {
        foreach search $batch {
            for {set k 0} {$k < [steps]} {incr k} {
                set label [label $index $k [dict get $search slot]]
                foreach field [fields $search $k] {
                    lappend names ${label}_$field
                }
            }
        }
        incr index
    }
    return $names
}

proc pipit::search::close_to {a b tolerance} {
    expr {abs($a - $b) <= $tolerance + 1e-5 * max(abs($a), abs($b))}
}

# Margins of one step from its echoed values; the reference CLK to Q is
# the one echoed at step 0. Each margin passes at or below zero.
proc pipit::search::margins {search k step vdd reference} {
    variable share
    variable growth
    variable guard
    set value [dict get $search value]
    set end [dict get $search end]
    if {[dict get $search kind] eq "settle"} {
        set level [expr {$value ? (1 - $share) * $vdd : $share * $vdd}]
        set band [dict get $step band]
        set margins [dict create \
            mreach [expr {[dict get $step reach] - ($end - 2 * $guard)}] \
            mband [expr {$value ? $level - $band : $band - $level}]]
        if {[dict get $search delay] && $k > 0} {
            dict set margins mdelay [expr {[dict get $step t50] - [dict get $search time] - (1 + $growth) * $reference}]
        }
    } else {
        set held [expr {$value * $vdd}]
        set margins [dict create \
            mhigh [expr {[dict get $step high] - ($held + $share * $vdd)}] \
            mlow [expr {($held - $share * $vdd) - [dict get $step low]}]]
    }
    return $margins
}

# Replays one search from its echoed steps: the state at the window's
# start, each margin against its values, each verdict against its margins,
# and each offset against the bracket. Any disagreement fails the run.
proc pipit::search::replay {search steps vdd} {
    variable share
    variable time_tolerance
    variable volt_tolerance
    set name [dict get $search name]
    set old [expr {[dict get $search kind] eq "settle" ? 1 - [dict get $search value] : [dict get $search value]}]
    set reference 0
    set verdicts {}
    set result [dict create name $name]
    set k 0
    foreach step $steps {
        set where "$name, step $k"
        foreach field [fields $search $k] {
            if {![dict exists $step $field]} {
                error "$where: no $field"
            }
            if {![string is double -strict [dict get $step $field]]} {
                error "$where: $field is not a number: '[dict get $step $field]'"
            }
        }
        set state [dict get $step state]
        if {abs($state - $old * $vdd) >= $share * $vdd} {
            error [format "%s: Q was %.3f V when the window opened, not %g V" $where $state [expr {$old * $vdd}]]
        }
        set pass 1
        dict for {margin value} [margins $search $k $step $vdd $reference] {
            set tolerance [expr {$margin in {mband mhigh mlow} ? $volt_tolerance : $time_tolerance}]
            if {![close_to $value [dict get $step $margin] $tolerance]} {
                error [format "%s: %s echoed as %g, but its values give %g" $where $margin [dict get $step $margin] $value]
            }
            if {[dict get $step $margin] > 0} {
                set pass 0
            }
        }
        if {[dict get $step pass] != $pass} {
            error [format "%s: ngspice judged %g, the margins give %d" $where [dict get $step pass] $pass]
        }
        switch -- $k {
            0 {
                if {!$pass} {
                    error "$where: the reference run failed"
                }
                if {[dict exists $step cq]} {
                    set reference [dict get $step cq]
                    if {![close_to $reference [expr {[dict get $step t50] - [dict get $search time]}] $time_tolerance]} {
                        error "$where: cq echoed as $reference, but its crossing gives [expr {[dict get $step t50] - [dict get $search time]}]"
                    }
                    if {$reference <= 0} {
                        error "$where: the reference CLK to Q is not positive ($reference)"
                    }
                    dict set result reference $reference
                }
                foreach extra {t50 t80 t20} {
                    if {[dict exists $step $extra]} {
                        dict set result $extra [dict get $step $extra]
                    }
                }
            }
            1 - 2 {
                set want [dict get $search [expr {$k == 1 ? "near" : "far"}]]
                if {![close_to [dict get $step offset] $want $time_tolerance]} {
                    error [format "%s: offset %g, not the bracket's end %g" $where [dict get $step offset] $want]
                }
                dict set result [expr {$k == 1 ? "near_pass" : "far_pass"}] $pass
            }
            default {
                lassign [bisect [dict get $search near] [dict get $search far] $verdicts] low high
                set want [expr {($low + $high) / 2.0}]
                if {![close_to [dict get $step offset] $want $time_tolerance]} {
                    error [format "%s: offset %g, but the bracket gives %g" $where [dict get $step offset] $want]
                }
                lappend verdicts $pass
            }
        }
        incr k
    }
    if {$k != [steps]} {
        error "$name: $k steps, not [steps]"
    }
    lassign [bisect [dict get $search near] [dict get $search far] $verdicts] low high
    dict set result low $low
    dict set result high $high
    dict set result found [expr {![dict get $result near_pass] && [dict get $result far_pass]}]
    return $result
}

# RESULTS
# Why a search found no boundary, or "" where it found one.
proc pipit::search::unbounded {result} {
    if {[dict get $result found]} {
        return ""
    }
    return [expr {[dict get $result near_pass] ? "passes at the near end" : "fails at the far end"}]
}

proc pipit::search::keep_worst {worst_name key value} {
    upvar 1 $worst_name worst
    if {![dict exists $worst $key] || $value > [dict get $worst $key]} {
        dict set worst $key $value
    }
}

# COUNT
# ngspice prints one row count for each transient it finishes.
proc pipit::search::transients {output} {
    return [::pipit::spice::analyses $output]
}

# RUN
# One ngspice process for every batch; the result of each search by name.
proc pipit::search::run {folder title header netlists slots subckt ports vdd nets drive_reset batches} {
    set deck [deck $title $header $netlists $slots $subckt $ports $vdd $nets $drive_reset $batches]
    return [read [::pipit::spice::run $folder $deck] $batches $vdd]
}

proc pipit::search::read {output batches vdd} {
    set values [::pipit::spice::parse $output [names $batches]]
    set want [expr {[llength $batches] * [steps]}]
    set ran [transients $output]
    if {$ran != $want} {
        error "ngspice ran $ran transients, not $want"
    }
    set results [dict create]
    set index 0
    foreach batch $batches {
        foreach search $batch {
            set steps {}
            for {set k 0} {$k < [steps]} {incr k} {
                set label [label $index $k [dict get $search slot]]
                set step [dict create]
                foreach field [fields $search $k] {
                    dict set step $field [dict get $values ${label}_$field]
                }
                lappend steps $step
            }
            dict set results [dict get $search name] [replay $search $steps $vdd]
        }
        incr index
    }
    return [list $results $ran]
}
