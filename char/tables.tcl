source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] libread.tcl]

# Families of the characteriser. Each runs as one ngspice process on one
# cell at one corner and returns figures as a dict of name to value, in
# seconds, farads and volts.
namespace eval pipit::tables {
    variable constraint_slews {0.01e-9 0.5e-9 1.5e-9}   ;# 20 to 80%
    variable capacitance_slew 0.0231e-9
    variable constraint_near -1.5e-9
    variable constraint_far 2e-9
    variable constraint_edge 3.5e-9
    variable constraint_half 5e-9
    variable pulse_span 3e-9
    variable pulse_edge 1.5e-9
    variable largest {constraint 20e-12 pulse 60e-12}   ;# step of a search transient
}

# The kit's dfxtp_1 delay index at a corner: CLK slews and loads.
proc pipit::tables::kit_index {corner} {
    set cell [::pipit::libread::kit_cell $corner sky130_fd_sc_hd__dfxtp_1]
    set arc [::pipit::libread::timing [::pipit::libread::pin $cell Q] CLK rising_edge]
    set table [::pipit::libread::table [::pipit::libread::child $arc cell_rise]]
    return [list [lmap value [dict get $table index_1] {expr {$value * 1e-9}}] \
        [lmap value [dict get $table index_2] {expr {$value * 1e-12}}]]
}

proc pipit::tables::corner {name} {
    set corner [::pipit::spice::corner $name]
    set header [::pipit::spice::header [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    return [list [dict get $corner vdd] $header]
}

proc pipit::tables::idle {cell vdd {clock_high 0}} {
    set never $::pipit::char::never
    set level [expr {$clock_high ? $vdd : 0}]
    set waves [dict create clk_a [list $level $level $never 1e-11] clk_b [list 0 0 $never 1e-11]]
    foreach bit [::pipit::cells::range [::pipit::cells::get $cell bits]] {
        dict set waves d$bit [list 0 0 $never 1e-11]
    }
    return $waves
}

# DELAY
# CLK to Q and Q transition, rise and fall, over CLK slew by load. One
# transient a point: every D is 1 at the first rising edge and 0 at the
# second, so every Q rises then falls. Delays are 50% to 50%, transitions
# 20 to 80%. The schedule and the largest step follow the load, so a light
# load gets a short transient on a fine grid.
namespace eval pipit::tables {
    variable delay_lead 1e-9      ;# the stored nodes settle after .ic lets go
    variable delay_margin 1e-9    ;# D to the next edge, either way
    variable delay_span 2e-9      ;# settling at no load
    variable delay_span_per_pf 30e-9
}

proc pipit::tables::delay_step {load} {
    return [expr {max(5e-12, min(20e-12, $load / 0.162e-12 * 60e-12))}]
}

# First and second edge, D's fall and the end of a point's transient.
proc pipit::tables::delay_times {slew load} {
    variable delay_lead
    variable delay_margin
    variable delay_span
    variable delay_span_per_pf
    set ramp [::pipit::capture::ramp $slew]
    set span [expr {$delay_span + $delay_span_per_pf * $load * 1e12}]
    set first [expr {$delay_lead + $ramp / 2.0}]
    set data [expr {$first + max($span, $delay_margin)}]
    set second [expr {$data + $delay_margin + $ramp}]
    set stop [expr {$second + $span + $ramp / 2.0}]
    return [list $first $data $second $stop]
}

proc pipit::tables::delay_deck {cell vdd header netlists slews loads} {
    set never $::pipit::char::never
    set bits [::pipit::cells::get $cell bits]
    set zero [list 0 0 $never 1e-11]
    set data [lrepeat $bits $zero]
    set body [::pipit::char::copy_lines $cell 0 $vdd [list $zero $zero] $data [lrepeat $bits 0] 1e-15]
    set control [list "save [join [lmap bit [::pipit::cells::range $bits] {string cat "v(c0_q$bit) v(c0_u$bit) v(c0_w$bit)"}]]"]
    set longest 0
    set i 0
    foreach slew $slews {
        set ramp [::pipit::capture::ramp $slew]
        set j 0
        foreach load $loads {
            lassign [delay_times $slew $load] first data second stop
            set longest [expr {max($longest, $stop)}]
            set label [format d%d_%d $i $j]
            set high [expr {$second - $first}]
            lappend control "* point $label" \
                [format "alter @vc0_a\[pulse\] = \[ 0 %g %.9g %.9g %.9g %.9g %.9g \]" $vdd [expr {$first - $ramp / 2.0}] \
                    $ramp $ramp [expr {$high / 2.0 - $ramp}] $high]
            foreach bit [::pipit::cells::range $bits] {
                lappend control [format "alter @vd0_%s\[pulse\] = \[ %g 0 %.9g 1e-10 1e-10 %g %g \]" $bit $vdd [expr {$data - 0.5e-10}] $never [expr {2 * $never}]] \
                    [format "alter cl0_%s = %g" $bit $load]
            }
            lappend control [format "tran %g %.9g 0 %g" [expr {[delay_step $load] / 4.0}] $stop [delay_step $load]]
            foreach bit [::pipit::cells::range $bits] {
                set q c0_q$bit
                set u c0_u$bit
                set w c0_w$bit
                set p ${label}_$bit
                set from_first [format %.9g [expr {$first - $ramp / 2.0}]]
                set from_second [format %.9g [expr {$second - $ramp / 2.0}]]
                lappend control \
                    [format "meas tran %s_rise when v(%s)=%g rise=1 from=%s" $p $u [expr {0.5 * $vdd}] $from_first] \
                    [format "meas tran %s_r20 when v(%s)=%g rise=1 from=%s" $p $u [expr {0.2 * $vdd}] $from_first] \
                    [format "meas tran %s_r80 when v(%s)=%g rise=1 from=%s" $p $u [expr {0.8 * $vdd}] $from_first] \
                    [format "meas tran %s_fall when v(%s)=%g fall=1 from=%s" $p $w [expr {0.5 * $vdd}] $from_second] \
                    [format "meas tran %s_f80 when v(%s)=%g fall=1 from=%s" $p $w [expr {0.8 * $vdd}] $from_second] \
                    [format "meas tran %s_f20 when v(%s)=%g fall=1 from=%s" $p $w [expr {0.2 * $vdd}] $from_second] \
                    [format "meas tran %s_high find v(%s) at=%s" $p $q $from_second] \
                    [format "meas tran %s_end find v(%s) at=%.9g" $p $q [expr {$stop - 0.1e-9}]]
                foreach field {rise r20 r80 fall f80 f20 high end} {
                    lappend control "echo \"@ ${p}_$field = \$&${p}_$field\""
                }
            }
            lappend control "destroy all"
            incr j
        }
        incr i
    }
    return [::pipit::char::deck "delay, $cell" $header $netlists $body $vdd $longest $control]
}

# Q must reach the rail before the second edge and return after it, so a
# cell that did not capture cannot give a delay.
proc pipit::tables::delay_figures {cell vdd slews loads values} {
    set figures [dict create]
    set bits [::pipit::cells::get $cell bits]
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            lassign [delay_times $slew $load] first data second stop
            foreach bit [::pipit::cells::range $bits] {
                set p [format d%d_%d_%s $i $j $bit]
                foreach field {rise r20 r80 fall f80 f20 high end} {
                    if {![dict exists $values ${p}_$field]} {
                        error "delay: no $field for bit $bit at point $i $j"
                    }
                    set $field [dict get $values ${p}_$field]
                }
                if {$high < 0.9 * $vdd || $end > 0.1 * $vdd} {
                    error [format "delay: bit %s at point %d %d did not capture (Q %.3f V before the second edge, %.3f V at the end)" $bit $i $j $high $end]
                }
                set name [lindex [::pipit::cells::outputs $cell] $bit]
                dict set figures ${name}_cell_rise_${i}_$j [expr {$rise - $first}]
                dict set figures ${name}_cell_fall_${i}_$j [expr {$fall - $second}]
                dict set figures ${name}_rise_transition_${i}_$j [expr {$r80 - $r20}]
                dict set figures ${name}_fall_transition_${i}_$j [expr {$f20 - $f80}]
                foreach key [list cell_rise cell_fall rise_transition fall_transition] {
                    if {[dict get $figures ${name}_${key}_${i}_$j] <= 0} {
                        error "delay: $key of $name at point $i $j is not positive"
                    }
                }
            }
            incr j
        }
        incr i
    }
    return $figures
}

proc pipit::tables::delay_names {cell slews loads} {
    set names {}
    foreach i [::pipit::cells::range [llength $slews]] {
        foreach j [::pipit::cells::range [llength $loads]] {
            foreach bit [::pipit::cells::range [::pipit::cells::get $cell bits]] {
                foreach field {rise r20 r80 fall f80 f20 high end} {
                    lappend names [format d%d_%d_%s_%s $i $j $bit $field]
                }
            }
        }
    }
    return $names
}

proc pipit::tables::delay {folder cell corner netlists {slews ""} {loads ""}} {
    lassign [corner $corner] vdd header
    if {$slews eq "" || $loads eq ""} {
        lassign [kit_index $corner] slews loads
    }
    set deck [delay_deck $cell $vdd $header $netlists $slews $loads]
    set output [::pipit::spice::run $folder $deck]
    set values [::pipit::spice::parse $output [delay_names $cell $slews $loads]]
    set ran [::pipit::search::transients $output]
    if {$ran != [llength $slews] * [llength $loads]} {
        error "delay: ngspice ran $ran transients, not [expr {[llength $slews] * [llength $loads]}]"
    }
    set figures [delay_figures $cell $vdd $slews $loads $values]
    dict set figures index_1 $slews
    dict set figures index_2 $loads
    return [list $figures $ran]
}

# CONSTRAINTS
# Setup and hold at every pair of CLK and D slews. Each kind and D sense is
# one ngspice process on one copy, and every bit is searched on its own D in
# the same transients:
#   setup rise  Q stored 0, D rises a setup time before CLK
#   setup fall  Q stored 1, D falls a setup time before CLK
#   hold rise   Q stored 1, D is 0 at CLK and rises a hold time after
#   hold fall   Q stored 0, D is 1 at CLK and falls a hold time after
# Offsets run from 50% of D to 50% of CLK for setup and from 50% of CLK to
# 50% of D for hold. A search passes where Q takes the value of D with CLK
# to Q at most 1.1 times its value with D settled long before, and the
# constraint is the least passing offset, to the bracket's resolution. The
# points run along each row of data slews, one clock slew after another,
# and the reference depends on the clock slew alone. With a slow clock
# edge, CLK to Q climbs steeply with the offset near the limit, and a
# transient that may step 60 ps there reads a late capture as in time, so
# the constraint transients step 20 ps at most.
namespace eval pipit::tables {
    variable constraint_copies {
        setup rise 0 1
        setup fall 1 0
        hold rise 1 0
        hold fall 0 1
    }
    variable parts {
        constraint {setup_rise setup_fall hold_rise hold_fall}
        pulse {high low}
    }
}

proc pipit::tables::constraint_copy {kind sense} {
    variable constraint_copies
    foreach {copy_kind copy_sense stored value} $constraint_copies {
        if {$copy_kind eq $kind && $copy_sense eq $sense} {
            return [list $stored $value]
        }
    }
    error "no constraint copy for $kind $sense"
}

proc pipit::tables::constraint_points {cell vdd kind sense clock_slews data_slews} {
    variable constraint_near
    variable constraint_far
    variable constraint_edge
    lassign [constraint_copy $kind $sense] stored value
    set bits [::pipit::cells::get $cell bits]
    set before [expr {$sense eq "rise" ? 0 : $vdd}]
    set after [expr {$vdd - $before}]
    set points {}
    set i 0
    foreach clock_slew $clock_slews {
        set clock_ramp [::pipit::capture::ramp $clock_slew]
        set start [expr {$constraint_edge - $clock_ramp / 2.0}]
        set idle [idle $cell $vdd]
        dict set idle clk_a [list 0 $vdd $constraint_edge $clock_ramp]
        set j 0
        foreach data_slew $data_slews {
            set data_ramp [::pipit::capture::ramp $data_slew]
            set point c[::pipit::char::label_time $clock_slew]_d[::pipit::char::label_time $data_slew]
            set searches {}
            foreach bit [::pipit::cells::range $bits] {
                if {$kind eq "setup"} {
                    set wave [list $before $after [list offset $constraint_edge -1] $data_ramp]
                    set reference [list $after $after $constraint_edge $data_ramp]
                } else {
                    set wave [list $before $after [list offset $constraint_edge 1] $data_ramp]
                    set reference [list $before $before $constraint_edge $data_ramp]
                }
                lappend searches [::pipit::char::search ${kind}_${sense}_${point}_b$bit 0 [list $bit] $value \
                    $start [list $constraint_edge 0] $constraint_edge $constraint_near $constraint_far \
                    [dict create d$bit $wave] [dict create d$bit $reference] [list $i $j] ${kind}_${sense}_b$bit]
            }
            lappend points [dict create point $point searches $searches idle $idle \
                reference c[::pipit::char::label_time $clock_slew]]
            incr j
        }
        incr i
    }
    return [list $points [lrepeat $bits $stored]]
}

# Runs the points of one copy in one ngspice session.
proc pipit::tables::search_run {folder title cell vdd header netlists stored points largest} {
    set bits [::pipit::cells::get $cell bits]
    set zero [list 0 0 $::pipit::char::never 1e-11]
    set body [::pipit::char::copy_lines $cell 0 $vdd [list $zero $zero] [lrepeat $bits $zero] $stored $::pipit::char::load]
    return [::pipit::char::session_run $folder $title $header $netlists $body $vdd $points $largest]
}

# Constraint figures: the least passing offset of each search by name,
# with the reference CLK to Q of each bit. A search without a boundary in
# its bracket is an error: the bracket must be widened, never the figure
# guessed.
proc pipit::tables::search_figures {results} {
    set figures [dict create]
    dict for {name result} $results {
        if {[dict get $result why] ne ""} {
            error "$name: no boundary in the bracket, [dict get $result why]"
        }
        dict set figures $name [dict get $result high]
        dict for {bit cq} [dict get $result references] {
            dict set figures ${name}_reference_b$bit $cq
        }
    }
    return $figures
}

# kinds: {kind sense} pairs, each its own session in a folder of its own.
proc pipit::tables::constraint {folder cell corner netlists {clock_slews ""} {data_slews ""} {kinds ""}} {
    lassign [corner $corner] vdd header
    return [constraint_run $folder $cell $vdd $header $netlists $clock_slews $data_slews $kinds]
}

proc pipit::tables::constraint_run {folder cell vdd header netlists clock_slews data_slews kinds} {
    variable constraint_slews
    variable constraint_copies
    if {$clock_slews eq ""} {
        set clock_slews $constraint_slews
    }
    if {$data_slews eq ""} {
        set data_slews $constraint_slews
    }
    if {$kinds eq ""} {
        foreach {kind sense stored value} $constraint_copies {
            lappend kinds [list $kind $sense]
        }
    }
    set figures [dict create]
    set ran 0
    foreach pair $kinds {
        lassign $pair kind sense
        lassign [constraint_points $cell $vdd $kind $sense $clock_slews $data_slews] points stored
        lassign [search_run [file join $folder ${kind}_$sense] "constraints, $kind $sense, $cell" $cell $vdd $header $netlists \
            $stored $points [dict get $::pipit::tables::largest constraint]] results count
        set figures [dict merge $figures [search_figures $results]]
        incr ran $count
    }
    dict set figures clock_slews $clock_slews
    dict set figures data_slews $data_slews
    return [list $figures $ran]
}

# REPEATABILITY
# The spread of each constraint over runs of one part: the count of
# constraints, the count that moved and the largest move with its name.
# Every run must hold the same constraints; counts and references are not
# constraints.
proc pipit::tables::spread {runs} {
    if {[llength $runs] < 2} {
        error "spread: two runs at least, not [llength $runs]"
    }
    set names [lsort [lsearch -all -inline -regexp [dict keys [lindex $runs 0]] {^(setup|hold)_(rise|fall)_c[^_]+_d[^_]+_b[0-9]+$}]]
    if {![llength $names]} {
        error "spread: the first run holds no constraint"
    }
    set moved 0
    set largest 0.0
    set worst ""
    foreach name $names {
        set values {}
        foreach run $runs {
            if {![dict exists $run $name]} {
                error "spread: a run has no $name"
            }
            lappend values [dict get $run $name]
        }
        set range [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        if {$range > 0} {
            incr moved
        }
        if {$range > $largest} {
            set largest $range
            set worst $name
        }
    }
    foreach run [lrange $runs 1 end] {
        set others [lsearch -all -inline -regexp [dict keys $run] {^(setup|hold)_(rise|fall)_c[^_]+_d[^_]+_b[0-9]+$}]
        if {[llength $others] != [llength $names]} {
            error "spread: the runs hold [llength $names] and [llength $others] constraints"
        }
    }
    return [list [llength $names] $moved $largest $worst]
}

# PULSE WIDTH
# The least CLK high and low pulse, 50% to 50%, after which every bit holds
# the D it took, with CLK to Q at most 1.1 times that of a wide pulse. Each
# phase is one process on one copy, its slews in order:
#   high: CLK rises at the edge and falls a width later; Q stored 0, D 1
#   low: CLK falls at the edge and rises a width later; Q stored 0, D 1
# A pulse narrower than its ramps does not reach the rail, and one under
# half a ramp never crosses 50%, so the bracket starts there. Its end
# follows the first slew's ramp, so every slew shares one resolution.
proc pipit::tables::pulse_points {cell vdd phase slews} {
    variable pulse_span
    variable pulse_edge
    set bits [::pipit::cells::get $cell bits]
    set points {}
    set i 0
    foreach slew $slews {
        set ramp [::pipit::capture::ramp $slew]
        set near [expr {0.5 * $ramp + 1e-12}]
        set far [expr {$near + $pulse_span}]
        set waves [idle $cell $vdd [expr {$phase eq "low"}]]
        foreach bit [::pipit::cells::range $bits] {
            dict set waves d$bit [list $vdd $vdd $::pipit::char::never 1e-11]
        }
        set start [expr {$pulse_edge - $ramp / 2.0}]
        if {$phase eq "high"} {
            dict set waves clk_a [list 0 $vdd $pulse_edge $ramp]
            set wave [list 0 [expr {-$vdd}] [list offset $pulse_edge 1] $ramp]
            set reference [list 0 0 $pulse_edge $ramp]
            set time [list $pulse_edge 0]
            set reference_time $pulse_edge
        } else {
            dict set waves clk_a [list $vdd 0 $pulse_edge $ramp]
            set wave [list 0 $vdd [list offset $pulse_edge 1] $ramp]
            set reference [list 0 $vdd [expr {$pulse_edge + $far}] $ramp]
            set time [list $pulse_edge 1]
            set reference_time [expr {$pulse_edge + $far}]
        }
        set name ${phase}_[::pipit::char::label_time $slew]
        set search [::pipit::char::search $name 0 [::pipit::cells::range $bits] 1 $start $time $reference_time $near $far \
            [dict create clk_b $wave] [dict create clk_b $reference] [list $i 0] $phase]
        lappend points [dict create point $name searches [list $search] idle $waves reference $name]
        incr i
    }
    return [list $points [lrepeat $bits 0]]
}

# phases: high, low or both, each its own session in a folder of its own.
proc pipit::tables::pulse {folder cell corner netlists {slews ""} {phases {high low}}} {
    variable constraint_slews
    lassign [corner $corner] vdd header
    if {$slews eq ""} {
        set slews $constraint_slews
    }
    set figures [dict create]
    set ran 0
    foreach phase $phases {
        lassign [pulse_points $cell $vdd $phase $slews] points stored
        lassign [search_run [file join $folder $phase] "pulse width, $phase, $cell" $cell $vdd $header $netlists \
            $stored $points [dict get $::pipit::tables::largest pulse]] results count
        set figures [dict merge $figures [search_figures $results]]
        incr ran $count
    }
    dict set figures slews $slews
    return [list $figures $ran]
}

# CAPACITANCE
# Charge over swing on CLK and on every D, rising and falling. Each D
# moves at both clock levels and the larger charge is taken. Q is stored 0
# and every D is 0 while CLK moves, so no output switches.
namespace eval pipit::tables {
    variable capacitance_events {
        1e-9 d rise low
        3e-9 d fall low
        5e-9 clk rise -
        7e-9 d rise high
        9e-9 d fall high
        11e-9 clk fall -
    }
    variable capacitance_window 0.5e-9
}

proc pipit::tables::capacitance_deck {cell vdd header netlists} {
    variable capacitance_slew
    variable capacitance_events
    variable capacitance_window
    set ramp [::pipit::capture::ramp $capacitance_slew]
    set bits [::pipit::cells::get $cell bits]
    set clock_a [format "PWL(0 0 %.9g 0 %.9g %g %.9g %g %.9g 0)" [expr {5e-9 - $ramp / 2}] [expr {5e-9 + $ramp / 2}] $vdd \
        [expr {11e-9 - $ramp / 2}] $vdd [expr {11e-9 + $ramp / 2}]]
    set data_pwl [format "PWL(0 0 %.9g 0 %.9g %g %.9g %g %.9g 0 %.9g 0 %.9g %g %.9g %g %.9g 0)" \
        [expr {1e-9 - $ramp / 2}] [expr {1e-9 + $ramp / 2}] $vdd [expr {3e-9 - $ramp / 2}] $vdd [expr {3e-9 + $ramp / 2}] \
        [expr {7e-9 - $ramp / 2}] [expr {7e-9 + $ramp / 2}] $vdd [expr {9e-9 - $ramp / 2}] $vdd [expr {9e-9 + $ramp / 2}]]
    set zero [list 0 0 $::pipit::char::never 1e-11]
    set body [::pipit::char::copy_lines $cell 0 $vdd [list $zero $zero] [lrepeat $bits $zero] [lrepeat $bits 0] $::pipit::char::load]
    set body [lmap line $body {
        if {[string match "vc0_a *" $line]} {
            set line "vc0_a c0_clk c0_mid $clock_a"
        } elseif {[regexp {^vd0_([0-9]+) } $line -> bit]} {
            set line "vd0_$bit c0_d$bit 0 $data_pwl"
        }
        set line
    }]
    set stop 12e-9
    set control [list "save i(vc0_a) [join [lmap bit [::pipit::cells::range $bits] {string cat i(vd0_$bit)}]] [join [lmap bit [::pipit::cells::range $bits] {string cat v(c0_q$bit)}]]" \
        [format "tran 1e-12 %.9g 0 5e-12" $stop]]
    set index 0
    foreach {time pin sense level} $capacitance_events {
        set from [format %.9g [expr {$time - $ramp / 2.0 - 20e-12}]]
        set to [format %.9g [expr {$time + $ramp / 2.0 + $capacitance_window}]]
        set sources [expr {$pin eq "clk" ? [list clk vc0_a] : [lmap bit [::pipit::cells::range $bits] {list d$bit vd0_$bit}]}]
        foreach {name source} [join $sources] {
            set label [format e%d_%s $index $name]
            lappend control "meas tran $label integ i($source) from=$from to=$to" \
                "echo \"@ $label = \$&$label\""
        }
        incr index
    }
    foreach bit [::pipit::cells::range $bits] {
        lappend control "meas tran q${bit}_high max v(c0_q$bit) from=0.1e-9 to=[format %.9g $stop]" \
            "echo \"@ q${bit}_high = \$&q${bit}_high\""
    }
    return [::pipit::char::deck "capacitance, $cell" $header $netlists $body $vdd $stop $control]
}

# A source delivers charge on a rising input, so its current integrates
# negative there and positive on a falling one; either sign the wrong way
# round is an error.
proc pipit::tables::capacitance_figures {cell vdd values} {
    variable capacitance_events
    set bits [::pipit::cells::get $cell bits]
    foreach bit [::pipit::cells::range $bits] {
        if {![dict exists $values q${bit}_high]} {
            error "capacitance: no Q level for bit $bit"
        }
        if {[dict get $values q${bit}_high] > 0.1 * $vdd} {
            error "capacitance: Q$bit moved while the inputs did"
        }
    }
    set figures [dict create]
    set index 0
    foreach {time pin sense level} $capacitance_events {
        set names [expr {$pin eq "clk" ? "clk" : [lmap bit [::pipit::cells::range $bits] {string cat d$bit}]}]
        foreach name $names {
            set label [format e%d_%s $index $name]
            if {![dict exists $values $label]} {
                error "capacitance: no charge $label"
            }
            set charge [dict get $values $label]
            if {($sense eq "rise" && $charge >= 0) || ($sense eq "fall" && $charge <= 0)} {
                error "capacitance: the charge of $name on its $sense edge has the wrong sign ($charge)"
            }
            set pin_name [expr {$name eq "clk" ? "CLK" : [lindex [::pipit::cells::data $cell] [string range $name 1 end]]}]
            set key ${pin_name}_${sense}_capacitance
            set value [expr {abs($charge) / $vdd}]
            if {![dict exists $figures $key] || $value > [dict get $figures $key]} {
                dict set figures $key $value
            }
        }
        incr index
    }
    return $figures
}

proc pipit::tables::capacitance {folder cell corner netlists} {
    lassign [corner $corner] vdd header
    set output [::pipit::spice::run $folder [capacitance_deck $cell $vdd $header $netlists]]
    set bits [::pipit::cells::get $cell bits]
    set names {}
    set index 0
    foreach {time pin sense level} $::pipit::tables::capacitance_events {
        foreach name [expr {$pin eq "clk" ? "clk" : [lmap bit [::pipit::cells::range $bits] {string cat d$bit}]}] {
            lappend names [format e%d_%s $index $name]
        }
        incr index
    }
    foreach bit [::pipit::cells::range $bits] {
        lappend names q${bit}_high
    }
    set values [::pipit::spice::parse $output $names]
    set ran [::pipit::search::transients $output]
    if {$ran != 1} {
        error "capacitance: ngspice ran $ran transients, not 1"
    }
    return [list [capacitance_figures $cell $vdd $values] $ran]
}

# DATA TO OUTPUT
# Setup plus CLK to Q at one point, D rising and D falling, slowest bit:
# setup where CLK to Q grows by 10%, CLK to Q with D settled long before.
namespace eval pipit::tables {
    variable bench_slew 0.01e-9
}

proc pipit::tables::d_to_q {cell figures clock_slew data_slew} {
    set point c[::pipit::char::label_time $clock_slew]_d[::pipit::char::label_time $data_slew]
    set sums [dict create]
    foreach sense {rise fall} {
        foreach bit [::pipit::cells::range [::pipit::cells::get $cell bits]] {
            set name setup_${sense}_${point}_b$bit
            foreach key [list $name ${name}_reference_b$bit] {
                if {![dict exists $figures $key]} {
                    error "d_to_q: no figure $key"
                }
            }
            set sum [expr {[dict get $figures $name] + [dict get $figures ${name}_reference_b$bit]}]
            if {![dict exists $sums $sense] || $sum > [dict get $sums $sense]} {
                dict set sums $sense $sum
            }
        }
    }
    return $sums
}

# The worse of the two senses, each over the same sense of the reference.
proc pipit::tables::d_to_q_ratio {ours theirs} {
    set worst ""
    foreach sense {rise fall} {
        foreach sums [list $ours $theirs] {
            if {![dict exists $sums $sense] || ![string is double -strict [dict get $sums $sense]] || [dict get $sums $sense] <= 0} {
                error "d_to_q: no positive $sense sum in '$sums'"
            }
        }
        set ratio [expr {[dict get $ours $sense] / [dict get $theirs $sense]}]
        if {$worst eq "" || $ratio > $worst} {
            set worst $ratio
        }
    }
    return $worst
}

proc pipit::tables::setup_point {folder cell vdd header netlists clock_slew data_slew} {
    lassign [constraint_run $folder $cell $vdd $header $netlists [list $clock_slew] [list $data_slew] {{setup rise} {setup fall}}] figures ran
    return [list [d_to_q $cell $figures $clock_slew $data_slew] $figures $ran]
}

# SECOND SIMULATION
# One point of each family of the extracted dfxtp_1 beside the kit's own
# Liberty at that point: name, ours, the kit's, unit. A hold or setup near
# zero makes a ratio meaningless, so those rows also give the difference.
proc pipit::tables::kit_rows {cell figures slew load point} {
    set label c[::pipit::char::label_time $point]_d[::pipit::char::label_time $point]
    set q [::pipit::libread::pin $cell Q]
    set d [::pipit::libread::pin $cell D]
    set clk [::pipit::libread::pin $cell CLK]
    set rows {}
    set arc [::pipit::libread::timing $q CLK rising_edge]
    foreach {kind key} {cell_rise cell_rise cell_fall cell_fall rise_transition rise_transition fall_transition fall_transition} {
        set table [::pipit::libread::table [::pipit::libread::child $arc $kind]]
        lappend rows [list $kind [expr {[::pipit::spice::need $figures delay_Q_${key}_0_0] * 1e12}] \
            [expr {[::pipit::libread::lookup $table [expr {$slew * 1e9}] [expr {$load * 1e12}]] * 1e3}] ps]
    }
    foreach kind {setup hold} {
        set arc [::pipit::libread::timing $d CLK ${kind}_rising]
        foreach sense {rise fall} {
            set table [::pipit::libread::table [::pipit::libread::child $arc ${sense}_constraint]]
            lappend rows [list ${kind}_$sense [expr {[::pipit::spice::need $figures constraint_${kind}_${sense}_${label}_b0] * 1e12}] \
                [expr {[::pipit::libread::lookup $table [expr {$point * 1e9}] [expr {$point * 1e9}]] * 1e3}] ps]
        }
    }
    set arc [::pipit::libread::timing $clk CLK min_pulse_width]
    foreach {phase sense} {high rise low fall} {
        set table [::pipit::libread::table [::pipit::libread::child $arc ${sense}_constraint]]
        lappend rows [list pulse_$phase [expr {[::pipit::spice::need $figures pulse_${phase}_[::pipit::char::label_time $point]] * 1e12}] \
            [expr {[::pipit::libread::lookup $table [expr {$point * 1e9}]] * 1e3}] ps]
    }
    foreach pin {CLK D} {
        foreach sense {rise fall} {
            lappend rows [list ${pin}_${sense}_capacitance [expr {[::pipit::spice::need $figures capacitance_${pin}_${sense}_capacitance] * 1e15}] \
                [expr {[::pipit::libread::attribute [::pipit::libread::pin $cell $pin] ${sense}_capacitance] * 1e3}] fF]
        }
    }
    return $rows
}


# AGAINST THE KIT
# A cell of our Liberty beside dfxtp_1 of the kit's at one corner, slowest
# bit: CLK to Q at one delay point, setup and hold at one constraint point,
# the pulse widths, and setup plus CLK to Q for each D sense.
proc pipit::tables::compare_rows {ours kit outputs data slew load point} {
    set rows {}
    set worst [dict create]
    foreach {cell pins_q pins_d tag} [list $ours $outputs $data ours $kit Q D kit] {
        foreach q $pins_q {
            set arc [::pipit::libread::timing [::pipit::libread::pin $cell $q] CLK rising_edge]
            foreach kind {cell_rise cell_fall} {
                set value [::pipit::libread::lookup [::pipit::libread::table [::pipit::libread::child $arc $kind]] $slew $load]
                ::pipit::search::keep_worst worst $tag,$kind $value
            }
        }
        foreach d $pins_d {
            foreach kind {setup hold} {
                set arc [::pipit::libread::timing [::pipit::libread::pin $cell $d] CLK ${kind}_rising]
                foreach sense {rise fall} {
                    set value [::pipit::libread::lookup [::pipit::libread::table [::pipit::libread::child $arc ${sense}_constraint]] $point $point]
                    ::pipit::search::keep_worst worst $tag,${kind}_$sense $value
                }
            }
        }
        set arc [::pipit::libread::timing [::pipit::libread::pin $cell CLK] CLK min_pulse_width]
        foreach {phase sense} {high rise low fall} {
            dict set worst $tag,pulse_$phase [::pipit::libread::lookup [::pipit::libread::table [::pipit::libread::child $arc ${sense}_constraint]] $point]
        }
        dict set worst $tag,sum_rise [expr {[dict get $worst $tag,setup_rise] + [dict get $worst $tag,cell_rise]}]
        dict set worst $tag,sum_fall [expr {[dict get $worst $tag,setup_fall] + [dict get $worst $tag,cell_fall]}]
    }
    foreach key {cell_rise cell_fall setup_rise setup_fall hold_rise hold_fall pulse_high pulse_low sum_rise sum_fall} {
        lappend rows [list $key [dict get $worst ours,$key] [dict get $worst kit,$key]]
    }
    return $rows
}
