source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] capture.tcl]

# INTERNAL POWER
# Supply charge over whole clock cycles, as the clock energy method counts
# it (doc/power.md). One copy of the cell, one transient a point of CLK
# slew by Q load, every Q loaded alike. Cycle c's window runs from the
# middle of the low phase before its rising edge to the middle of the next
# low phase; its rising half ends in the middle of the high phase.
#   cycle 0            settling: every D 0, every Q 0
#   cycle 1            quiet: every D held, every Q steady
#   cycles 2 + 2k, 3 + 2k    bit k alone: Q rises, then falls
#   cycles 2 + 2n, 3 + 2n    every bit: each Q rises, then falls
# D moves just after its cycle's window opens, while CLK is low, so the
# master's flip falls in the cycle that captures it. D's own energy is
# taken apart: each D rises and falls with CLK held low, then held high.
# The family returns charges; the Liberty writer takes the energies.
namespace eval pipit::power {
    variable lead 1e-9             ;# the stored nodes settle after .ic lets go
    variable settle 2.5e-9         ;# after an edge at no load
    variable settle_per_pf 30e-9
    variable data_ramp 50e-12      ;# 0 to 100%, D in the clocked cycles
    variable data_guard 0.1e-9     ;# window opening to D's ramp
    variable data_settle 1.5e-9    ;# after D's ramp, for D's own energy
    variable share 0.1             ;# of VDD, for a settled Q
    variable step_share 0.1        ;# largest step, of the CLK ramp
    variable smallest_step 10e-12
    variable largest_step 50e-12
}

proc pipit::power::cycles {cell} {
    return [expr {2 * [::pipit::cells::get $cell bits] + 4}]
}

# Schedule of a point: half period, ramp and the window starts.
proc pipit::power::schedule {slew load} {
    variable lead
    variable settle
    variable settle_per_pf
    foreach value [list $slew $load] {
        if {![string is double -strict $value] || $value < 0} {
            error "power: slew and load are numbers not below zero, not '$slew' '$load'"
        }
    }
    set ramp [::pipit::capture::ramp $slew]
    set half [expr {$ramp + $settle + $settle_per_pf * $load * 1e12}]
    return [dict create ramp $ramp half $half period [expr {2 * $half}] start $lead]
}

proc pipit::power::window_start {schedule cycle} {
    return [expr {[dict get $schedule start] + $cycle * [dict get $schedule period]}]
}

# Each bit's D level in every cycle, captured at that cycle's rising edge.
proc pipit::power::pattern {cell} {
    set bits [::pipit::cells::get $cell bits]
    set pattern {}
    foreach bit [::pipit::cells::range $bits] {
        set levels {}
        for {set cycle 0} {$cycle < [cycles $cell]} {incr cycle} {
            lappend levels [expr {$cycle == 2 + 2 * $bit || $cycle == 2 + 2 * $bits}]
        }
        lappend pattern $levels
    }
    return $pattern
}

# SOURCES
# Every source is a PULSE that the control block alters point by point.
# Each D is two pulses in series, a and b, so it can move up and back
# twice: in the clocked points a carries bit k's own pair of cycles and b
# the pair in which every bit switches; in D's own point a moves D with
# CLK low and b with CLK high.
proc pipit::power::pulse_vector {from to delay ramp width period} {
    return [format "\[ %g %g %.6e %.6e %.6e %.6e %.6e \]" $from $to $delay $ramp $ramp $width $period]
}

proc pipit::power::never {} {
    return 1e-3
}

# The D pulse that holds 1 over cycles first and first + 1 of a schedule.
proc pipit::power::data_pulse {schedule first vdd} {
    variable data_ramp
    variable data_guard
    set from [expr {[window_start $schedule $first] + $data_guard}]
    return [pulse_vector 0 $vdd $from $data_ramp [expr {[dict get $schedule period] - $data_ramp}] [never]]
}

proc pipit::power::clock_vector {schedule vdd} {
    dict with schedule {
        set low [expr {$half - $ramp}]
        return [pulse_vector 0 $vdd [expr {$start + $low / 2.0}] $ramp $low $period]
    }
}

proc pipit::power::step {schedule} {
    variable step_share
    variable smallest_step
    variable largest_step
    return [expr {max($smallest_step, min($largest_step, $step_share * [dict get $schedule ramp]))}]
}

proc pipit::power::ports {cell} {
    set nodes {}
    foreach port [::pipit::cells::ports $cell] {
        switch -regexp -- $port {
            {^(VPWR|VPB)$} { lappend nodes p_vdd }
            {^(VGND|VNB)$} { lappend nodes 0 }
            default { lappend nodes p_[string tolower $port] }
        }
    }
    return $nodes
}

proc pipit::power::check_cell {cell} {
    if {[::pipit::cells::get $cell edges] ne "rise" || [::pipit::cells::get $cell reset] ne "" || [::pipit::cells::get $cell set] ne ""} {
        error "$cell: the power deck models rising-edge cells without reset or set only"
    }
}

# One copy, one supply source; the stored nodes start at Q = 0.
proc pipit::power::netlist {cell vdd header netlists} {
    check_cell $cell
    set bits [::pipit::cells::get $cell bits]
    set lines [list "* internal power, $cell" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    set idle [string map {\[ PULSE( \] )} [pulse_vector 0 0 [never] 1e-11 1e-11 [never]]]
    lappend lines "vs p_vdd 0 $vdd" "vclk p_clk 0 $idle"
    foreach bit [::pipit::cells::range $bits] data [::pipit::cells::data $cell] output [::pipit::cells::outputs $cell] {
        set d p_[string tolower $data]
        lappend lines "vd${bit}_a $d p_m$bit $idle" "vd${bit}_b p_m$bit 0 $idle" \
            [format "cl%d p_%s 0 %g" $bit [string tolower $output] 1e-15]
    }
    lappend lines "x0 [join [ports $cell]] $cell"
    set sets {}
    foreach {net same} [::pipit::cells::storage $cell] {
        lappend sets "v(x0.$net)=[expr {$same ? 0 : $vdd}]"
    }
    lappend lines ".ic [join $sets]"
    return $lines
}

# CLOCKED POINT
proc pipit::power::point_control {cell vdd label slew load} {
    set schedule [schedule $slew $load]
    set bits [::pipit::cells::get $cell bits]
    set count [cycles $cell]
    set lines [list "* point $label" "alter @vclk\[pulse\] = [clock_vector $schedule $vdd]"]
    foreach bit [::pipit::cells::range $bits] {
        lappend lines "alter @vd${bit}_a\[pulse\] = [data_pulse $schedule [expr {2 + 2 * $bit}] $vdd]" \
            "alter @vd${bit}_b\[pulse\] = [data_pulse $schedule [expr {2 + 2 * $bits}] $vdd]" \
            [format "alter cl%d = %g" $bit $load]
    }
    set stop [expr {[window_start $schedule $count] + 0.1e-9}]
    lappend lines [format "tran %g %.6e 0 %g" [expr {[step $schedule] / 4.0}] $stop [step $schedule]]
    set measures {}
    for {set cycle 1} {$cycle < $count} {incr cycle} {
        set from [window_start $schedule $cycle]
        set middle [expr {$from + [dict get $schedule half]}]
        set to [window_start $schedule [expr {$cycle + 1}]]
        foreach {half a b} [list rise $from $middle fall $middle $to] {
            lappend measures [format "meas tran %s_c%d_%s integ i(vs) from=%.6e to=%.6e" $label $cycle $half $a $b]
        }
        foreach output [::pipit::cells::outputs $cell] {
            set q [string tolower $output]
            lappend measures [format "meas tran %s_c%d_%s find v(p_%s) at=%.6e" $label $cycle $q $q $to]
        }
    }
    lappend lines {*}[::pipit::spice::echoed $measures] "destroy all"
    return [list $lines $schedule]
}

proc pipit::power::point_names {cell label} {
    set names {}
    for {set cycle 1} {$cycle < [cycles $cell]} {incr cycle} {
        lappend names ${label}_c${cycle}_rise ${label}_c${cycle}_fall
        foreach output [::pipit::cells::outputs $cell] {
            lappend names ${label}_c${cycle}_[string tolower $output]
        }
    }
    return $names
}

# Every Q at the end of every cycle must sit within 'share' of the level
# its D pattern gives. Returns the supply charge of each half, positive
# where the supply delivers it.
proc pipit::power::point_charges {cell vdd label values} {
    variable share
    set charges [dict create]
    for {set cycle 1} {$cycle < [cycles $cell]} {incr cycle} {
        foreach output [::pipit::cells::outputs $cell] levels [pattern $cell] {
            set want [expr {[lindex $levels $cycle] * $vdd}]
            set got [::pipit::spice::need $values ${label}_c${cycle}_[string tolower $output]]
            if {abs($got - $want) > $share * $vdd} {
                error [format "power %s: %s is at %.4g V after cycle %d, not within %g%% of %g V" $label $output $got $cycle [expr {100 * $share}] $want]
            }
        }
        foreach half {rise fall} {
            dict set charges $cycle $half [expr {-[::pipit::spice::need $values ${label}_c${cycle}_$half]}]
        }
    }
    return $charges
}

# D ALONE
# CLK held low, then high; each D in turn rises and falls, each move with
# a window of its ramp and a settling time. CLK rises between the two
# levels with every D at 0, so Q stays 0.
proc pipit::power::data_events {cell slew} {
    variable lead
    variable data_settle
    set ramp [::pipit::capture::ramp $slew]
    set span [expr {$ramp + $data_settle}]
    set events {}
    set time $lead
    set clock 0
    foreach level {0 1} {
        foreach bit [::pipit::cells::range [::pipit::cells::get $cell bits]] {
            foreach sense {rise fall} {
                lappend events [list $level $bit $sense $time [expr {$time + $span}]]
                set time [expr {$time + $span}]
            }
        }
        if {!$level} {
            set clock $time
            set time [expr {$time + $span}]
        }
    }
    return [list $events $clock $time]
}

proc pipit::power::data_control {cell vdd label slew} {
    set ramp [::pipit::capture::ramp $slew]
    lassign [data_events $cell $slew] events clock stop
    set lines [list "* point $label" "alter @vclk\[pulse\] = [pulse_vector 0 $vdd $clock 50e-12 1 [never]]"]
    foreach bit [::pipit::cells::range [::pipit::cells::get $cell bits]] {
        foreach level {0 1} part {a b} {
            set rise [lsearch -inline -index 2 [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $events $level] $bit] rise]
            set from [lindex $rise 3]
            lappend lines "alter @vd${bit}_$part\[pulse\] = [pulse_vector 0 $vdd $from $ramp [expr {[lindex $rise 4] - $from - $ramp}] [never]]"
        }
        lappend lines [format "alter cl%d = %g" $bit 1e-15]
    }
    lappend lines [format "tran %g %.6e 0 %g" 1e-12 $stop 20e-12]
    set measures {}
    foreach event $events {
        lassign $event level bit sense from to
        lappend measures [format "meas tran %s_l%d_b%d_%s integ i(vs) from=%.6e to=%.6e" $label $level $bit $sense $from $to]
    }
    foreach output [::pipit::cells::outputs $cell] {
        set q [string tolower $output]
        lappend measures [format "meas tran %s_%s_high max v(p_%s) from=0 to=%.6e" $label $q $q $stop]
    }
    lappend lines {*}[::pipit::spice::echoed $measures] "destroy all"
    return [list $lines $events]
}

proc pipit::power::data_names {cell label events} {
    set names {}
    foreach event $events {
        lassign $event level bit sense
        lappend names ${label}_l${level}_b${bit}_$sense
    }
    foreach output [::pipit::cells::outputs $cell] {
        lappend names ${label}_[string tolower $output]_high
    }
    return $names
}

# Q must stay at 0 while D moves with CLK held. Returns charge and window
# of each event.
proc pipit::power::data_charges {cell vdd label events values} {
    variable share
    foreach output [::pipit::cells::outputs $cell] {
        set high [::pipit::spice::need $values ${label}_[string tolower $output]_high]
        if {$high > $share * $vdd} {
            error [format "power %s: %s reached %.4g V while only D moved" $label $output $high]
        }
    }
    set charges {}
    foreach event $events {
        lassign $event level bit sense from to
        lappend charges [list $level $bit $sense [expr {-[::pipit::spice::need $values ${label}_l${level}_b${bit}_$sense]}] [expr {$to - $from}]]
    }
    return $charges
}

# RUN
# One process: every point of slews by loads, then D's point at each slew.
# Figures: charges in coulombs and times in seconds.
proc pipit::power::run {folder cell vdd header netlists slews loads} {
    set lines [netlist $cell $vdd $header $netlists]
    set control {}
    set names {}
    set schedules [dict create]
    set all_events [dict create]
    set i 0
    foreach slew $slews {
        set j 0
        foreach load $loads {
            lassign [point_control $cell $vdd p${i}_$j $slew $load] part schedule
            lappend control {*}$part
            lappend names {*}[point_names $cell p${i}_$j]
            dict set schedules $i $j $schedule
            incr j
        }
        incr i
    }
    set i 0
    foreach slew $slews {
        lassign [data_control $cell $vdd d$i $slew] part events
        lappend control {*}$part
        lappend names {*}[data_names $cell d$i $events]
        dict set all_events $i $events
        incr i
    }
    set deck [join [list {*}$lines .control {*}$control .endc .end] \n]
    set output [::pipit::spice::run $folder $deck]
    set values [::pipit::spice::parse $output $names]
    set ran [::pipit::spice::analyses $output]
    set want [expr {[llength $slews] * ([llength $loads] + 1)}]
    if {$ran != $want} {
        error "power: ngspice ran $ran transients, not $want"
    }
    set figures [dict create index_1 $slews index_2 $loads]
    dict for {i row} $schedules {
        dict for {j schedule} $row {
            dict set figures half_${i}_$j [dict get $schedule half]
            dict for {cycle halves} [point_charges $cell $vdd p${i}_$j $values] {
                dict for {half charge} $halves {
                    dict set figures charge_${i}_${j}_c${cycle}_$half $charge
                }
            }
        }
    }
    dict for {i events} $all_events {
        foreach charge [data_charges $cell $vdd d$i $events $values] {
            lassign $charge level bit sense value window
            dict set figures data_${i}_b${bit}_l${level}_${sense}_charge $value
            dict set figures data_${i}_b${bit}_l${level}_${sense}_window $window
        }
    }
    return [list $figures $ran]
}

# The power grid at a corner: the first, middle and last of the kit's
# dfxtp_1 CLK slews and loads.
proc pipit::power::grid {slews loads} {
    foreach {name index} [list slews $slews loads $loads] {
        if {[llength $index] < 3} {
            error "power grid: the kit's $name hold [llength $index] values, not 3 or more"
        }
        for {set k 1} {$k < [llength $index]} {incr k} {
            if {![string is double -strict [lindex $index $k]] || ![string is double -strict [lindex $index [expr {$k - 1}]]]
                || [lindex $index $k] <= [lindex $index [expr {$k - 1}]]} {
                error "power grid: the kit's $name do not rise: $index"
            }
        }
    }
    set pick [list 0 [expr {([llength $slews] - 1) / 2}] [expr {[llength $slews] - 1}]]
    set pick_2 [list 0 [expr {([llength $loads] - 1) / 2}] [expr {[llength $loads] - 1}]]
    return [list [lmap k $pick {lindex $slews $k}] [lmap k $pick_2 {lindex $loads $k}]]
}

# ENERGIES
# From a cell's merged figures (families prefixed) and the mean leakage
# power: every energy in joules, leakage removed over each window.
#   clock: rise and fall lists over slews, the quiet cycle's halves,
#     the mean over loads
#   outputs: per bit, rise and fall rows over slews by loads: the cycle of
#     that bit alone less the quiet cycle, less C·VDD² where Q rises
#   data: per bit and CLK level (0, 1), rise and fall lists over slews
#   all: rise and fall rows, the cycles in which every bit switches, less
#     n·C·VDD² where every Q rises
proc pipit::power::energies {cell vdd figures leak} {
    set bits [::pipit::cells::get $cell bits]
    set slews [::pipit::liberty::list_figure $figures power_index_1]
    set loads [::pipit::liberty::list_figure $figures power_index_2]
    set cycle_energy [dict create]
    foreach i [::pipit::cells::range [llength $slews]] {
        foreach j [::pipit::cells::range [llength $loads]] {
            set half [::pipit::spice::need $figures power_half_${i}_$j]
            for {set cycle 1} {$cycle < [cycles $cell]} {incr cycle} {
                foreach part {rise fall} {
                    set charge [::pipit::spice::need $figures power_charge_${i}_${j}_c${cycle}_$part]
                    dict set cycle_energy $i $j $cycle $part [expr {$charge * $vdd - $leak * $half}]
                }
            }
        }
    }
    set whole {{energy i j cycle} {expr {[dict get $energy $i $j $cycle rise] + [dict get $energy $i $j $cycle fall]}}}
    set result [dict create slews $slews loads $loads]
    foreach part {rise fall} {
        set list {}
        foreach i [::pipit::cells::range [llength $slews]] {
            set sum 0.0
            foreach j [::pipit::cells::range [llength $loads]] {
                set sum [expr {$sum + [dict get $cycle_energy $i $j 1 $part]}]
            }
            lappend list [expr {$sum / [llength $loads]}]
        }
        dict set result clock $part $list
    }
    foreach bit [concat [::pipit::cells::range $bits] all] {
        set first [expr {$bit eq "all" ? 2 + 2 * $bits : 2 + 2 * $bit}]
        set rising [expr {$bit eq "all" ? $bits : 1}]
        foreach part {rise fall} cycle [list $first [expr {$first + 1}]] {
            set rows {}
            foreach i [::pipit::cells::range [llength $slews]] {
                set row {}
                foreach j [::pipit::cells::range [llength $loads]] load $loads {
                    set energy [expr {[apply $whole $cycle_energy $i $j $cycle] - [apply $whole $cycle_energy $i $j 1]}]
                    if {$part eq "rise"} {
                        set energy [expr {$energy - $rising * $load * $vdd * $vdd}]
                    }
                    if {$bit eq "all"} {
                        set energy [expr {$energy + [apply $whole $cycle_energy $i $j 1]}]
                    }
                    lappend row $energy
                }
                lappend rows $row
            }
            if {$bit eq "all"} {
                dict set result all $part $rows
            } else {
                dict set result outputs $bit $part $rows
            }
        }
    }
    foreach bit [::pipit::cells::range $bits] {
        foreach level {0 1} {
            foreach part {rise fall} {
                set list {}
                foreach i [::pipit::cells::range [llength $slews]] {
                    set key power_data_${i}_b${bit}_l${level}_$part
                    lappend list [expr {[::pipit::spice::need $figures ${key}_charge] * $vdd - $leak * [::pipit::spice::need $figures ${key}_window]}]
                }
                dict set result data $bit $level $part $list
            }
        }
    }
    return $result
}

# SUM CHECK
# The Liberty's CLK energy plus every Q's entry, read back from the
# written file, against the simulated cycles in which every bit switches,
# at grid point i, j: the cycle in which every Q rises (less n·C·VDD²)
# and the one in which every Q falls. A Q entry that still held the quiet
# cycle would read about n times the clock too high.
namespace eval pipit::power {
    variable sum_limit 0.05
}

proc pipit::power::liberty_energy {group part x {y ""}} {
    set table [::pipit::libread::table [::pipit::libread::child $group ${part}_power]]
    return [expr {[::pipit::libread::lookup $table $x $y] * 1e-12}]
}

# The internal_power group of a pin with the given related pin and 'when'
# ("" for none).
proc pipit::power::power_group {pin related {when ""}} {
    set found {}
    foreach group [::pipit::libread::children $pin internal_power] {
        set attributes [dict get $group attributes]
        set has_when [expr {[dict exists $attributes when] ? [dict get $attributes when] : ""}]
        set has [expr {[dict exists $attributes related_pin] ? [dict get $attributes related_pin] : ""}]
        if {$has eq $related && $has_when eq $when} {
            lappend found $group
        }
    }
    if {[llength $found] != 1} {
        set condition [expr {$when eq "" ? "" : " when '$when'"}]
        error "Liberty: pin [lindex [dict get $pin name] 0] has [llength $found] internal_power groups from '$related'$condition, not one"
    }
    return [lindex $found 0]
}

proc pipit::power::sum_check {cell liberty_cell energy i j} {
    variable sum_limit
    set slew [expr {[lindex [dict get $energy slews] $i] * 1e9}]
    set load [expr {[lindex [dict get $energy loads] $j] * 1e12}]
    set clock [power_group [::pipit::libread::pin $liberty_cell CLK] ""]
    set clock_energy [expr {[liberty_energy $clock rise $slew] + [liberty_energy $clock fall $slew]}]
    set result [dict create]
    foreach part {rise fall} {
        set sum $clock_energy
        foreach output [::pipit::cells::outputs $cell] {
            set group [power_group [::pipit::libread::pin $liberty_cell $output] CLK]
            set sum [expr {$sum + [liberty_energy $group $part $slew $load]}]
        }
        set simulated [lindex [dict get $energy all $part] $i $j]
        if {$simulated <= 0} {
            error "$cell: the simulated cycle with every Q [dict get {rise rising fall falling} $part] has $simulated J, not above zero"
        }
        set error [expr {($sum - $simulated) / $simulated}]
        dict set result $part [dict create liberty $sum simulated $simulated error $error pass [expr {abs($error) <= $sum_limit}]]
    }
    return $result
}

# ONE BIT WITH D
# What a power tool adds for the capture of bit 0 when its D moved while
# CLK was low: CLK, Q0 and D0's !CLK entry, read from the written
# Liberty at grid point i, j. Returns that sum over the simulated cycle of
# bit 0 alone, less one. Q0's entry already holds the master's flip that
# D0's entry holds too.
proc pipit::power::tool_bit {cell liberty_cell energy i j part} {
    set slew [expr {[lindex [dict get $energy slews] $i] * 1e9}]
    set load [expr {[lindex [dict get $energy loads] $j] * 1e12}]
    set clock [power_group [::pipit::libread::pin $liberty_cell CLK] ""]
    set q [power_group [::pipit::libread::pin $liberty_cell [lindex [::pipit::cells::outputs $cell] 0]] CLK]
    set data [power_group [::pipit::libread::pin $liberty_cell [lindex [::pipit::cells::data $cell] 0]] "" !CLK]
    set tool [expr {[liberty_energy $clock rise $slew] + [liberty_energy $clock fall $slew]
        + [liberty_energy $q $part $slew $load] + [liberty_energy $data $part $slew]}]
    set quiet [expr {[lindex [dict get $energy clock rise] $i] + [lindex [dict get $energy clock fall] $i]}]
    set simulated [expr {[lindex [dict get $energy outputs 0 $part] $i $j] + $quiet}]
    return [expr {($tool - $simulated) / $simulated}]
}

# TWO DECKS
# The Liberty's quiet cycle against the clock energy method's internal
# energy, and its CLK capacitance times VDD² against the method's pin
# energy, each a bit, at one point. Each pair is within 'two_deck_limit'.
namespace eval pipit::power {
    variable two_deck_limit 0.03
}

proc pipit::power::two_decks {liberty_internal method_internal liberty_pin method_pin} {
    variable two_deck_limit
    set result [dict create]
    foreach {name ours theirs} [list internal $liberty_internal $method_internal pin $liberty_pin $method_pin] {
        foreach value [list $ours $theirs] {
            if {![string is double -strict $value] || $value <= 0} {
                error "two decks: $name energy '$value' is not a positive number"
            }
        }
        set difference [expr {($ours - $theirs) / $theirs}]
        dict set result $name [dict create liberty $ours method $theirs difference $difference pass [expr {abs($difference) <= $two_deck_limit}]]
    }
    return $result
}

# AGAINST THE KIT
# Leakage a bit, the mean and the worst state, the clock's internal energy
# a bit (CLK rise_power plus fall_power at 'slew' ns) and the first Q's
# internal energy a transition (the mean of its rise_power and fall_power
# from CLK at 'slew' ns and 'load' pF), of our cell and of the kit's
# one-bit cell, both read from their Liberty groups. Rows: name, ours, the
# kit's, in W and J.
proc pipit::power::kit_rows {ours kit bits slew load} {
    set rows {}
    set values {}
    foreach cell [list $ours $kit] count [list $bits 1] {
        set groups {}
        foreach group [::pipit::libread::children $cell leakage_power] {
            lappend groups [::pipit::libread::attribute $group when] [expr {[::pipit::libread::attribute $group value] * 1e-9}]
        }
        lassign [::pipit::leakage::per_bit $groups $count] mean worst
        set stated [expr {[::pipit::libread::attribute $cell cell_leakage_power] * 1e-9 / $count}]
        set clock [power_group [::pipit::libread::pin $cell CLK] ""]
        set energy [expr {([liberty_energy $clock rise $slew] + [liberty_energy $clock fall $slew]) / $count}]
        set output [lindex [::pipit::libread::pins $cell] end]
        foreach pin [::pipit::libread::pins $cell] {
            if {[dict exists $pin attributes direction] && [dict get $pin attributes direction] eq "output"} {
                set output $pin
                break
            }
        }
        set group [power_group $output CLK]
        set transition [expr {([liberty_energy $group rise $slew $load] + [liberty_energy $group fall $slew $load]) / 2.0}]
        lappend values [list $stated $worst $energy $transition]
    }
    foreach name {leakage_mean_per_bit leakage_worst_per_bit clock_energy_per_bit q_energy_per_transition} k {0 1 2 3} {
        lappend rows [list $name [lindex $values 0 $k] [lindex $values 1 $k]]
    }
    return $rows
}
