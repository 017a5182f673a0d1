source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] cells.tcl]

# A deck holds copies of one cell. Each copy has its own clock, the sum of
# two steps in series (a and b), so that a pulse narrower than its ramps
# keeps its width at 50%, and every bit has its own D source and load. A
# search owns one source of one copy and judges some of that copy's bits.
# The control block runs each batch of searches for a fixed count of steps:
#   step 0       reference: the searched source takes its reference wave
#   step 1, 2    the near and the far end of the bracket
#   step 3 on    bisection between them
# Every step echoes its offset and the raw measures and verdict of each
# judged bit, and the reader replays the search from them. The waves,
# bisection and counts are those of the hold searches (pipit::search).
namespace eval pipit::char {
    variable share 0.1            ;# of the swing, for a settled Q
    variable growth 0.1           ;# CLK to Q over the reference
    variable bisections 11
    variable lead 0.1e-9          ;# quiet after the operating point
    variable settle 0.5e-9        ;# quiet before the window closes
    variable guard 1e-12
    variable never 1e-6           ;# delay of a source that stays put
    variable load 5e-15           ;# on every Q of a search deck
    variable step 10e-12
    variable largest 60e-12
    variable options {reltol=1e-4}
    variable time_tolerance 1e-13
    variable volt_tolerance 1e-4
}

proc pipit::char::label_time {value} {
    return [string map {. p - m} [format %.4g [expr {$value * 1e9}]]]
}

proc pipit::char::vector {wave {variable ""}} {
    variable never
    lassign $wave from to middle ramp
    if {$variable ne ""} {
        set delay "\$&$variable"
    } else {
        set delay [format %.9g [expr {[::pipit::search::middle_at $middle 0] - $ramp / 2.0}]]
    }
    return [format "\[ %g %g %s %.9g %.9g %g %g \]" $from $to $delay $ramp $ramp $never [expr {2 * $never}]]
}

proc pipit::char::pulse {wave} {
    string map {\[ PULSE( \] )} [vector $wave]
}

# COPIES
# Copy c of the cell: clock c_clk from sources vc_a and vc_b, D of bit b on
# c_d<b> from vd_<b>, Q on c_q<b> with its load, and aux nodes that follow Q
# until a ramp after the last window, so every 'when' finds a crossing.
proc pipit::char::nodes {cell copy} {
    set map [dict create]
    set bits [::pipit::cells::get $cell bits]
    foreach port [::pipit::cells::ports $cell] {
        switch -regexp -matchvar match -- $port {
            {^(VPWR|VPB)$} { dict set map $port vdd }
            {^(VGND|VNB)$} { dict set map $port 0 }
            {^CLK$} { dict set map $port c${copy}_clk }
            {^D([0-9]*)$} { dict set map $port c${copy}_d[expr {$bits == 1 ? 0 : [lindex $match 1]}] }
            {^Q([0-9]*)$} { dict set map $port c${copy}_q[expr {$bits == 1 ? 0 : [lindex $match 1]}] }
            {^(RESET_B|SET_B)$} { dict set map $port vdd }
            default { error "$cell has a port '$port' that the bench does not drive" }
        }
    }
    return $map
}

# clock: the two clock waves; data: one wave per bit; stored: Q per bit,
# or {} for none. The stored nodes are held by .ic through the operating
# point: a .nodeset that disagrees with D can settle the slave latch at its
# metastable point.
proc pipit::char::copy_lines {cell copy vdd clock data stored load} {
    set bits [::pipit::cells::get $cell bits]
    if {[llength $data] != $bits} {
        error "$cell copy $copy: [llength $data] data waves for $bits bits"
    }
    lassign $clock wave_a wave_b
    ::pipit::search::check_wave "$cell copy $copy clock a" $wave_a
    ::pipit::search::check_wave "$cell copy $copy clock b" $wave_b
    set lines [list \
        "vc${copy}_a c${copy}_clk c${copy}_mid [pulse $wave_a]" \
        "vc${copy}_b c${copy}_mid 0 [pulse $wave_b]"]
    foreach bit [::pipit::cells::range $bits] wave $data {
        ::pipit::search::check_wave "$cell copy $copy bit $bit" $wave
        lappend lines "vd${copy}_$bit c${copy}_d$bit 0 [pulse $wave]" \
            [format "cl%s_%s c%s_q%s 0 %g" $copy $bit $copy $bit $load] \
            "bu${copy}_$bit c${copy}_u$bit 0 V=max(V(c${copy}_q$bit),V(late_up))" \
            "bd${copy}_$bit c${copy}_w$bit 0 V=min(V(c${copy}_q$bit),V(late_down))"
    }
    set map [nodes $cell $copy]
    set ports [::pipit::cells::ports $cell]
    lappend lines "x$copy [join [lmap port $ports {dict get $map $port}]] $cell"
    if {[llength $stored]} {
        if {[llength $stored] != $bits} {
            error "$cell copy $copy: [llength $stored] stored values for $bits bits"
        }
        set sets {}
        foreach bit [::pipit::cells::range $bits] value $stored {
            foreach {net same} [::pipit::cells::bit_storage $cell $bit] {
                lappend sets "v(x$copy.$net)=[expr {($same ? $value : 1 - $value) * $vdd}]"
            }
        }
        lappend lines ".ic [join $sets]"
    }
    return $lines
}

proc pipit::char::deck {title header netlists body vdd stop control} {
    variable never
    set late [expr {$stop + 0.1e-9}]
    set lines [list "* $title" $header]
    foreach netlist $netlists {
        lappend lines ".include $netlist"
    }
    lappend lines "vsup vdd 0 $vdd" \
        [format "vlate_up late_up 0 PULSE(0 %g %.9g 0.1n 0.1n %g %g)" $vdd $late $never [expr {2 * $never}]] \
        [format "vlate_down late_down 0 PULSE(%g 0 %.9g 0.1n 0.1n %g %g)" $vdd $late $never [expr {2 * $never}]]
    lappend lines {*}$body
    lappend lines ".option $::pipit::char::options" .control {*}$control .endc .end
    return [join $lines \n]
}

# Netlist ports against the cell description.
proc pipit::char::check_ports {netlist cell} {
    set text [::pipit::spice::slurp $netlist]
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set found [regexp -all -inline {\S+} $rest]
            if {$found ne [::pipit::cells::ports $cell]} {
                error "$netlist: $cell has ports '$found', the description gives '[::pipit::cells::ports $cell]'"
            }
            return
        }
    }
    error "no .subckt $cell in $netlist"
}

# SEARCH
# A search drives the sources of one copy (clock a, clock b and d<bit>),
# exactly one of them searched, and judges the listed bits: each Q must go
# to 'value' from the window's start, reach 10% of the swing of it and
# stay there to the window's end, and cross 50% no later than (1 + growth)
# times its reference CLK to Q after 'time'. time is {base sign}: the clock
# edge moves with the offset where sign is not 0.
proc pipit::char::search {name copy bits value start end time reference_time near far sources reference} {
    foreach {key number} [list start $start end $end reference_time $reference_time near $near far $far] {
        if {![string is double -strict $number]} {
            error "$name: $key '$number' is not a number"
        }
    }
    if {$value ni {0 1}} {
        error "$name: Q must go to 0 or 1, not '$value'"
    }
    if {[llength $time] != 2 || ![string is double -strict [lindex $time 0]] || [lindex $time 1] ni {-1 0 1}} {
        error "$name: time is {base sign}, not '$time'"
    }
    if {$far <= $near} {
        error "$name: the bracket must rise from its near end, not $near to $far"
    }
    if {$end <= $start} {
        error "$name: the window closes before it opens"
    }
    if {![llength $bits]} {
        error "$name: no bit is judged"
    }
    set searched 0
    dict for {source wave} $sources {
        ::pipit::search::check_wave "$name, $source" $wave
        incr searched [::pipit::search::dynamic [lindex $wave 2]]
    }
    if {$searched != 1} {
        error "$name: exactly one source must be searched, not $searched"
    }
    dict for {source wave} $reference {
        ::pipit::search::check_wave "$name, reference $source" $wave
        if {[::pipit::search::dynamic [lindex $wave 2]]} {
            error "$name: the reference must not move with the search"
        }
        if {![dict exists $sources $source]} {
            error "$name: the reference drives '$source', which the search does not"
        }
    }
    set search [dict create name $name copy $copy bits $bits value $value start $start end $end \
        time $time reference_time $reference_time near $near far $far sources $sources reference $reference]
    fits $search
    return $search
}

# Every transition at the bracket's ends and in the reference must start
# after the lead and end a settling time before the window closes.
proc pipit::char::fits {search} {
    variable lead
    variable settle
    variable never
    set name [dict get $search name]
    set end [dict get $search end]
    set waves {}
    dict for {source wave} [dict get $search sources] {
        foreach offset [list [dict get $search near] [dict get $search far]] {
            lassign $wave from to middle ramp
            lappend waves $source [list $from $to [::pipit::search::middle_at $middle $offset] $ramp]
        }
    }
    dict for {source wave} [dict get $search reference] {
        lappend waves $source $wave
    }
    foreach {source wave} $waves {
        lassign $wave from to middle ramp
        if {$middle >= $never || $from == $to} continue
        if {$middle - $ramp / 2.0 < $lead || $middle + $ramp / 2.0 > $end - $settle} {
            error [format "%s: the %s transition at %.4g ns (ramp %.4g ns) does not fit the window, which closes at %.4g ns" \
                [dict get $search name] $source [expr {$middle * 1e9}] [expr {$ramp * 1e9}] [expr {$end * 1e9}]]
        }
    }
}

proc pipit::char::steps {} {
    variable bisections
    return [expr {3 + $bisections}]
}

proc pipit::char::source_name {copy source} {
    switch -regexp -matchvar match -- $source {
        {^clk_([ab])$} { return vc${copy}_[lindex $match 1] }
        {^d([0-9]+)$} { return vd${copy}_[lindex $match 1] }
        default { error "unknown source '$source'" }
    }
}

proc pipit::char::label {batch step search} {
    return [format b%02d_k%02d_%s $batch $step $search]
}

# CONTROL
# searches: a batch of searches, each on its own copy. idle: for every
# copy, the waves its sources take where no search drives them.
proc pipit::char::batch_control {index batch vdd stop idle} {
    variable step
    variable largest
    set lines [list "* BATCH $index"]
    for {set k 0} {$k < [steps]} {incr k} {
        lappend lines "* batch $index step $k"
        dict for {copy waves} $idle {
            dict for {source wave} $waves {
                lappend lines "alter @[source_name $copy $source]\[pulse\] = [vector $wave]"
            }
        }
        set number 0
        foreach search $batch {
            lappend lines {*}[step_setup s$number $search $k]
            incr number
        }
        lappend lines [format "tran %g %.9g 0 %g" $step $stop $largest]
        set number 0
        foreach search $batch {
            lappend lines {*}[step_measures $index $k s$number $search $vdd]
            incr number
        }
        lappend lines "destroy all"
    }
    return $lines
}

proc pipit::char::step_setup {prefix search k} {
    variable never
    set copy [dict get $search copy]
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
    dict for {source wave} [dict get $search sources] {
        if {$k == 0 && [dict exists $search reference $source]} {
            set wave [dict get $search reference $source]
        }
        lassign $wave from to middle ramp
        set variable ""
        if {[::pipit::search::dynamic $middle]} {
            if {$k == 0} {
                set wave [list $from $to $never $ramp]
            } else {
                lassign $middle - base sign
                set variable ${prefix}_td_$source
                lappend lines [format "let %s = %.9g + %g * %s_o" $variable [expr {$base - $ramp / 2.0}] $sign $prefix]
            }
        }
        lappend lines "alter @[source_name $copy $source]\[pulse\] = [vector $wave $variable]"
    }
    return $lines
}

# The clock time of a step: the reference time at step 0, else the base
# moved by the offset.
proc pipit::char::step_time {search k offset} {
    if {$k == 0} {
        return [dict get $search reference_time]
    }
    lassign [dict get $search time] base sign
    return [expr {$base + $sign * $offset}]
}

proc pipit::char::step_measures {index k prefix search vdd} {
    variable share
    variable growth
    variable guard
    set copy [dict get $search copy]
    set value [dict get $search value]
    set start [format %.9g [dict get $search start]]
    set end [dict get $search end]
    set last [format %.9g [expr {$end - 2 * $guard}]]
    set level [expr {$value ? (1 - $share) * $vdd : $share * $vdd}]
    lassign [expr {$value ? {u rise} : {w fall}}] aux sense
    set label [label $index $k [dict get $search name]]
    set lines {}
    if {$k > 0} {
        lappend lines "echo \"@ ${label}_offset = \$&${prefix}_o\""
        lassign [dict get $search time] base sign
        lappend lines [format "let %s_time = %.9g + %g * %s_o" $prefix $base $sign $prefix]
    } else {
        lappend lines [format "let %s_time = %.9g" $prefix [dict get $search reference_time]]
    }
    set passes {}
    foreach bit [dict get $search bits] {
        set p ${prefix}_$bit
        set q c${copy}_q$bit
        lappend lines \
            [format "meas tran %s_state find v(%s) at=%s" $p $q $start] \
            [format "meas tran %s_t50 when v(c%s_%s%s)=%g %s=1 from=%s" $p $copy $aux $bit [expr {$vdd / 2.0}] $sense $start] \
            [format "meas tran %s_reach when v(c%s_%s%s)=%.9g %s=1 from=%s" $p $copy $aux $bit $level $sense $start] \
            "let ${p}_from = ${p}_reach + $guard" \
            "let ${p}_from = ${p}_from - (${p}_from gt $last) * (${p}_from - $last)" \
            [format "meas tran %s_band %s v(%s) from=\$&%s_from to=%.9g" $p [expr {$value ? "min" : "max"}] $q $p $end] \
            "let ${p}_mreach = ${p}_reach - $last" \
            [format "let %s_mband = %s" $p [expr {$value ? [format "%.9g - %s_band" $level $p] : [format "%s_band - %.9g" $p $level]}]]
        set echoes {state t50 reach band mreach mband}
        set pass "(${p}_mreach le 0) * (${p}_mband le 0)"
        if {$k == 0} {
            lappend lines "let ${p}_cq = ${p}_t50 - ${prefix}_time" "set ${p}_reference = \"\$&${p}_cq\""
            lappend echoes cq
        } else {
            lappend lines "let ${p}_mdelay = ${p}_t50 - ${prefix}_time - [expr {1 + $growth}] * \$${p}_reference"
            lappend echoes mdelay
            append pass " * (${p}_mdelay le 0)"
        }
        lappend lines "let ${p}_pass = $pass"
        lappend echoes pass
        foreach echo $echoes {
            lappend lines "echo \"@ ${label}_${bit}_$echo = \$&${p}_$echo\""
        }
        lappend passes ${p}_pass
    }
    lappend lines "let ${prefix}_pass = [join $passes { * }]" \
        "echo \"@ ${label}_pass = \$&${prefix}_pass\""
    if {$k >= 3} {
        lappend lines \
            "let ${prefix}_next_low = ${prefix}_pass * \$${prefix}_low + (1 - ${prefix}_pass) * ${prefix}_o" \
            "let ${prefix}_next_high = ${prefix}_pass * ${prefix}_o + (1 - ${prefix}_pass) * \$${prefix}_high" \
            "set ${prefix}_low = \"\$&${prefix}_next_low\"" \
            "set ${prefix}_high = \"\$&${prefix}_next_high\""
    }
    return $lines
}

# READER
proc pipit::char::bit_fields {k} {
    return [list state t50 reach band mreach mband [expr {$k == 0 ? "cq" : "mdelay"}] pass]
}

proc pipit::char::names {batches} {
    set names {}
    set index 0
    foreach batch $batches {
        foreach search $batch {
            for {set k 0} {$k < [steps]} {incr k} {
                set label [label $index $k [dict get $search name]]
                if {$k > 0} {
                    lappend names ${label}_offset
                }
                foreach bit [dict get $search bits] {
                    foreach field [bit_fields $k] {
                        lappend names ${label}_${bit}_$field
                    }
                }
                lappend names ${label}_pass
            }
        }
        incr index
    }
    return $names
}

# Replays one search from its echoed steps. Each step holds offset (from
# step 1), pass, and per bit the fields of bit_fields.
proc pipit::char::replay {search steps vdd} {
    variable share
    variable growth
    variable guard
    variable time_tolerance
    variable volt_tolerance
    set name [dict get $search name]
    set value [dict get $search value]
    set old [expr {1 - $value}]
    set end [dict get $search end]
    set level [expr {$value ? (1 - $share) * $vdd : $share * $vdd}]
    set references [dict create]
    set verdicts {}
    set result [dict create name $name]
    if {[llength $steps] != [steps]} {
        error "$name: [llength $steps] steps, not [steps]"
    }
    set k 0
    foreach step $steps {
        set where "$name, step $k"
        set offset 0
        if {$k > 0} {
            set offset [dict get $step offset]
        }
        set time [step_time $search $k $offset]
        set pass 1
        foreach bit [dict get $search bits] {
            set fields [dict get $step bits $bit]
            set state [dict get $fields state]
            if {abs($state - $old * $vdd) >= $share * $vdd} {
                error [format "%s, bit %s: Q was %.3f V when the window opened, not %g V" $where $bit $state [expr {$old * $vdd}]]
            }
            set margins [dict create \
                mreach [expr {[dict get $fields reach] - ($end - 2 * $guard)}] \
                mband [expr {$value ? $level - [dict get $fields band] : [dict get $fields band] - $level}]]
            if {$k > 0} {
                dict set margins mdelay [expr {[dict get $fields t50] - $time - (1 + $growth) * [dict get $references $bit]}]
            }
            set bit_pass 1
            dict for {margin number} $margins {
                set tolerance [expr {$margin eq "mband" ? $volt_tolerance : $time_tolerance}]
                if {![::pipit::search::close_to $number [dict get $fields $margin] $tolerance]} {
                    error [format "%s, bit %s: %s echoed as %g, but its values give %g" $where $bit $margin [dict get $fields $margin] $number]
                }
                if {[dict get $fields $margin] > 0} {
                    set bit_pass 0
                }
            }
            if {[dict get $fields pass] != $bit_pass} {
                error [format "%s, bit %s: ngspice judged %g, the margins give %d" $where $bit [dict get $fields pass] $bit_pass]
            }
            if {$k == 0} {
                set cq [dict get $fields cq]
                if {![::pipit::search::close_to $cq [expr {[dict get $fields t50] - $time}] $time_tolerance]} {
                    error "$where, bit $bit: cq echoed as $cq, but its crossing gives [expr {[dict get $fields t50] - $time}]"
                }
                if {$cq <= 0} {
                    error "$where, bit $bit: the reference CLK to Q is not positive ($cq)"
                }
                dict set references $bit $cq
            }
            set pass [expr {$pass && $bit_pass}]
        }
        if {[dict get $step pass] != $pass} {
            error [format "%s: ngspice judged %g, the bits give %d" $where [dict get $step pass] $pass]
        }
        switch -- $k {
            0 {
                if {!$pass} {
                    error "$where: the reference run failed"
                }
            }
            1 - 2 {
                set want [dict get $search [expr {$k == 1 ? "near" : "far"}]]
                if {![::pipit::search::close_to $offset $want $time_tolerance]} {
                    error [format "%s: offset %g, not the bracket's end %g" $where $offset $want]
                }
                dict set result [expr {$k == 1 ? "near_pass" : "far_pass"}] $pass
            }
            default {
                lassign [::pipit::search::bisect [dict get $search near] [dict get $search far] $verdicts] low high
                set want [expr {($low + $high) / 2.0}]
                if {![::pipit::search::close_to $offset $want $time_tolerance]} {
                    error [format "%s: offset %g, but the bracket gives %g" $where $offset $want]
                }
                lappend verdicts $pass
            }
        }
        incr k
    }
    lassign [::pipit::search::bisect [dict get $search near] [dict get $search far] $verdicts] low high
    dict set result low $low
    dict set result high $high
    dict set result references $references
    dict set result found [expr {![dict get $result near_pass] && [dict get $result far_pass]}]
    return $result
}

# Every echoed figure of a run, grouped by search and step.
proc pipit::char::read {output batches vdd} {
    set values [::pipit::spice::parse $output [names $batches]]
    set want [expr {[llength $batches] * [steps]}]
    set ran [::pipit::search::transients $output]
    if {$ran != $want} {
        error "ngspice ran $ran transients, not $want"
    }
    set results [dict create]
    set index 0
    foreach batch $batches {
        foreach search $batch {
            set steps {}
            for {set k 0} {$k < [steps]} {incr k} {
                set label [label $index $k [dict get $search name]]
                set step [dict create pass [dict get $values ${label}_pass]]
                if {$k > 0} {
                    dict set step offset [dict get $values ${label}_offset]
                }
                foreach bit [dict get $search bits] {
                    foreach field [bit_fields $k] {
                        dict set step bits $bit $field [dict get $values ${label}_${bit}_$field]
                    }
                }
                lappend steps $step
            }
            dict set results [dict get $search name] [replay $search $steps $vdd]
        }
        incr index
    }
    return [list $results $ran]
}
