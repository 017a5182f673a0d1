source [file join [file dirname [info script]] search.tcl]
source [file join [file dirname [info script]] cells.tcl]

# A search deck holds one copy of a cell. The copy has its own clock, the
# sum of two steps in series (a and b), so that a pulse narrower than its
# ramps keeps its width at 50%, and every bit has its own D source and load.
# A search owns one source of the copy and judges some of its bits. The
# points of a table run in order in one ngspice process, a step at a time
# through a pipe, and every search of a point moves in the same transients:
#   reference    the searched source takes its reference wave, once for
#                each reference key
#   first point  both ends of the bracket, then halves
#   later points the limit predicted from the neighbouring points, then
#                steps away from it that double until the verdict changes,
#                then halves
# Every step echoes its offset, its window and the raw measures and
# verdict of each judged bit, and the reader replays the search from them.
namespace eval pipit::char {
    variable share 0.1            ;# of the swing, for a settled Q
    variable growth 0.1           ;# CLK to Q over the reference
    variable lead 0.1e-9          ;# quiet after the operating point
    variable tail 2e-9            ;# last transition to the window's end
    variable guard 1e-12
    variable never 1e-6           ;# delay of a source that stays put
    variable load 5e-15           ;# on every Q of a search deck
    variable step 10e-12
    variable options {reltol=1e-4}
    variable time_tolerance 1e-13
    variable volt_tolerance 1e-4
    variable divisions 2048       ;# a bracket's span over its resolution
    variable first_step 16        ;# resolutions, the first step from a prediction
    variable widenings 7
}

proc pipit::char::label_time {value} {
    return [string map {. p - m} [format %.4g [expr {$value * 1e9}]]]
}

proc pipit::char::vector {wave {offset 0}} {
    variable never
    lassign $wave from to middle ramp
    set delay [format %.9g [expr {[::pipit::search::middle_at $middle $offset] - $ramp / 2.0}]]
    return [format "\[ %g %g %s %.9g %.9g %g %g \]" $from $to $delay $ramp $ramp $never [expr {2 * $never}]]
}

proc pipit::char::pulse {wave} {
    string map {\[ PULSE( \] )} [vector $wave]
}

# COPIES
# Copy c of the cell: clock c_clk from sources vc_a and vc_b, D of bit b on
# c_d<b> from vd_<b>, Q on c_q<b> with its load, and aux nodes that follow Q
# until a ramp after the window, so every 'when' finds a crossing.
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

# A deck with a control block, or without one ("") for a session.
proc pipit::char::deck {title header netlists body vdd stop control} {
    set lines [::pipit::search::deck_head $title $header $netlists $vdd [expr {$stop + 0.1e-9}]]
    lappend lines {*}$body
    lappend lines ".option $::pipit::char::options"
    if {$control ne ""} {
        lappend lines .control {*}$control .endc
    }
    lappend lines .end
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
# A search drives sources of one copy (clock a, clock b and d<bit>),
# exactly one of them searched, and judges the listed bits: each Q must go
# to 'value' from the window's start, reach 10% of the swing of it and
# stay there to the window's end, and cross 50% no later than (1 + growth)
# times its reference CLK to Q after 'time'. time is {base sign}: the clock
# edge moves with the offset where sign is not 0. The bracket runs from
# near, where the search fails, to far, where it passes, and the limit is
# the least passing offset. grid {i j} places the search in its table, and
# key names the searches whose limits predict one another.
proc pipit::char::search {name copy bits value start time reference_time near far sources reference {grid {0 0}} {key ""}} {
    foreach {field number} [list start $start reference_time $reference_time near $near far $far] {
        if {![string is double -strict $number]} {
            error "$name: $field '$number' is not a number"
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
    if {![llength $bits]} {
        error "$name: no bit is judged"
    }
    if {[llength $grid] != 2 || ![string is integer -strict [lindex $grid 0]] || ![string is integer -strict [lindex $grid 1]]} {
        error "$name: grid is {i j}, not '$grid'"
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
    set search [dict create name $name copy $copy bits $bits value $value start $start \
        time $time reference_time $reference_time near $near far $far sources $sources reference $reference \
        grid $grid key [expr {$key eq "" ? $name : $key}] centre ""]
    fits $search
    return $search
}

# Every transition at the bracket's ends and in the reference must start
# after the lead.
proc pipit::char::fits {search} {
    variable lead
    variable never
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
        if {$middle - $ramp / 2.0 < $lead} {
            error [format "%s: the %s transition at %.4g ns (ramp %.4g ns) starts before the lead" \
                [dict get $search name] $source [expr {$middle * 1e9}] [expr {$ramp * 1e9}]]
        }
    }
}

proc pipit::char::resolution {search} {
    variable divisions
    return [expr {([dict get $search far] - [dict get $search near]) / double($divisions)}]
}

# The next step of a search from its verdicts so far, in order: {probe
# OFFSET}, {done LOW HIGH} or {unbounded WHY}. A search without a centre
# tries both ends of its bracket and halves it. One with a centre tries
# it, then steps away from it, against its verdict, by first_step
# resolutions and doubling, clamped to the bracket, until the verdict
# changes; then it halves the last step down to the resolution.
proc pipit::char::probe {search verdicts} {
    variable first_step
    variable widenings
    set near [dict get $search near]
    set far [dict get $search far]
    set resolution [resolution $search]
    set centre [dict get $search centre]
    set count [llength $verdicts]
    set index 0
    if {$centre eq ""} {
        foreach end [list $near $far] {
            if {$index == $count} {
                return [list probe $end]
            }
            incr index
        }
        lassign $verdicts near_pass far_pass
        if {$near_pass} {
            return [list unbounded "passes at the near end"]
        }
        if {!$far_pass} {
            return [list unbounded "fails at the far end"]
        }
        set low $near
        set high $far
    } else {
        set centre [expr {min($far, max($near, double($centre)))}]
        if {$count == 0} {
            return [list probe $centre]
        }
        set first [lindex $verdicts 0]
        set index 1
        set direction [expr {$first ? -1 : 1}]
        set limit [expr {$first ? $near : $far}]
        set last $centre
        set previous $centre
        set stride [expr {$first_step * $resolution}]
        set widening 0
        while 1 {
            if {$last == $limit} {
                return [list unbounded [expr {$first ? "passes at the near end" : "fails at the far end"}]]
            }
            if {$widening == $widenings} {
                return [list unbounded [format "no change of verdict within %d steps of %.4g ns" $widenings [expr {$centre * 1e9}]]]
            }
            set next [expr {$last + $direction * $stride}]
            if {$direction * ($next - $limit) > 0} {
                set next $limit
            }
            if {$index == $count} {
                return [list probe $next]
            }
            set pass [lindex $verdicts $index]
            incr index
            incr widening
            set previous $last
            set last $next
            set stride [expr {2 * $stride}]
            if {$pass != $first} break
        }
        lassign [lsort -real [list $previous $last]] low high
    }
    while {$high - $low > $resolution * (1 + 1e-9)} {
        set middle [expr {($low + $high) / 2.0}]
        if {$index == $count} {
            return [list probe $middle]
        }
        if {[lindex $verdicts $index]} {
            set high $middle
        } else {
            set low $middle
        }
        incr index
    }
    if {$index != $count} {
        error "[dict get $search name]: [expr {$count - $index}] verdicts after the search was done"
    }
    return [list done $low $high]
}

# The limit predicted at grid point {i j} from the limits found at its
# neighbours with the same key: the one before it in its row or column,
# or, inside the table, the neighbour in the row plus the change between
# the neighbours in the column before.
proc pipit::char::predict {limits key grid} {
    lassign $grid i j
    if {$i == 0 && $j == 0} {
        return ""
    }
    set need {}
    if {$i == 0} {
        set need [list [list 0 [expr {$j - 1}] 1]]
    } elseif {$j == 0} {
        set need [list [list [expr {$i - 1}] 0 1]]
    } else {
        set need [list [list $i [expr {$j - 1}] 1] [list [expr {$i - 1}] $j 1] [list [expr {$i - 1}] [expr {$j - 1}] -1]]
    }
    set centre 0.0
    foreach term $need {
        lassign $term row column sign
        if {![dict exists $limits $key $row,$column]} {
            error "$key: no limit at point $row $column to start point $i $j from"
        }
        set centre [expr {$centre + $sign * [dict get $limits $key $row,$column]}]
    }
    return $centre
}

# The clock time of a step: the reference time for the reference, else the
# base moved by the offset.
proc pipit::char::step_time {search offset} {
    if {$offset eq ""} {
        return [dict get $search reference_time]
    }
    lassign [dict get $search time] base sign
    return [expr {$base + $sign * $offset}]
}

proc pipit::char::source_name {copy source} {
    switch -regexp -matchvar match -- $source {
        {^clk_([ab])$} { return vc${copy}_[lindex $match 1] }
        {^d([0-9]+)$} { return vd${copy}_[lindex $match 1] }
        default { error "unknown source '$source'" }
    }
}

# The waves of a step: the copy's idle waves, each search's sources at its
# offset, or its reference waves where the offset is "".
proc pipit::char::step_waves {idle searches offsets} {
    set waves $idle
    foreach search $searches offset $offsets {
        dict for {source wave} [dict get $search sources] {
            if {$offset eq ""} {
                if {[dict exists $search reference $source]} {
                    set wave [dict get $search reference $source]
                }
                lassign $wave from to middle ramp
                if {[::pipit::search::dynamic $middle]} {
                    set wave [list $from $from $::pipit::char::never $ramp]
                }
            } else {
                lassign $wave from to middle ramp
                set wave [list $from $to [::pipit::search::middle_at $middle $offset] $ramp]
            }
            dict set waves $source $wave
        }
    }
    return $waves
}

# The window closes a tail after the last transition of the step.
proc pipit::char::window_end {waves} {
    variable tail
    variable never
    set last 0
    dict for {source wave} $waves {
        lassign $wave from to middle ramp
        if {$middle >= $never || $from == $to} continue
        set last [expr {max($last, $middle + $ramp / 2.0)}]
    }
    return [expr {$last + $tail}]
}

proc pipit::char::label {step search} {
    return [format k%03d_%s $step [dict get $search name]]
}

# STEP
# Commands of one step: every source, the late ramps, the transient, and
# the measures of each search's bits against its references ("" in the
# reference step).
proc pipit::char::step_commands {step copy vdd largest waves end searches offsets references} {
    variable never
    set lines [list "* step $step"]
    dict for {source wave} $waves {
        lappend lines "alter @[source_name $copy $source]\[pulse\] = [vector $wave]"
    }
    set late [expr {$end + 0.1e-9}]
    lappend lines [format "alter @vlate_up\[pulse\] = \[ 0 %g %.9g 1e-10 1e-10 %g %g \]" $vdd $late $never [expr {2 * $never}]] \
        [format "alter @vlate_down\[pulse\] = \[ %g 0 %.9g 1e-10 1e-10 %g %g \]" $vdd $late $never [expr {2 * $never}]] \
        [format "tran %g %.9g 0 %g" $::pipit::char::step [expr {$late + 0.2e-9}] $largest]
    set number 0
    foreach search $searches offset $offsets {
        set label [label $step $search]
        lappend lines "echo \"@ ${label}_end = [format %.9g $end]\""
        if {$offset ne ""} {
            lappend lines "echo \"@ ${label}_offset = [format %.9g $offset]\""
        }
        set reference [expr {$offset eq "" ? "" : [dict get $references [dict get $search name]]}]
        lappend lines {*}[measures $label s$number $search $vdd $end [step_time $search $offset] $reference]
        incr number
    }
    lappend lines "destroy all"
    return $lines
}

# references: CLK to Q of each judged bit, or "" in the reference step.
proc pipit::char::measures {label prefix search vdd end time references} {
    variable share
    variable growth
    variable guard
    set copy [dict get $search copy]
    set value [dict get $search value]
    set start [format %.9g [dict get $search start]]
    set last [format %.9g [expr {$end - 2 * $guard}]]
    set level [expr {$value ? (1 - $share) * $vdd : $share * $vdd}]
    lassign [expr {$value ? {u rise} : {w fall}}] aux sense
    set lines {}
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
        if {$references eq ""} {
            lappend lines [format "let %s_cq = %s_t50 - %.9g" $p $p $time]
            lappend echoes cq
        } else {
            lappend lines [format "let %s_mdelay = %s_t50 - %.9g - %.9g" $p $p $time \
                [expr {(1 + $growth) * [dict get $references $bit]}]]
            lappend echoes mdelay
            append pass " * (${p}_mdelay le 0)"
        }
        lappend lines "let ${p}_pass = $pass"
        lappend echoes pass
        foreach echo $echoes {
            lappend lines "echo \"@ ${label}_${bit}_$echo = \$&${p}_$echo\""
        }
    }
    return $lines
}

proc pipit::char::bit_fields {reference} {
    return [list state t50 reach band mreach mband [expr {$reference ? "cq" : "mdelay"}] pass]
}

proc pipit::char::step_names {step search reference} {
    set label [label $step $search]
    set names [list ${label}_end]
    if {!$reference} {
        lappend names ${label}_offset
    }
    foreach bit [dict get $search bits] {
        foreach field [bit_fields $reference] {
            lappend names ${label}_${bit}_$field
        }
    }
    return $names
}

# A step's record of one search from the echoed values: offset ("" in
# the reference), end, and the fields of each bit.
proc pipit::char::record {values step search reference} {
    set label [label $step $search]
    set record [dict create end [dict get $values ${label}_end] offset ""]
    if {!$reference} {
        dict set record offset [dict get $values ${label}_offset]
    }
    foreach bit [dict get $search bits] {
        foreach field [bit_fields $reference] {
            dict set record bits $bit $field [dict get $values ${label}_${bit}_$field]
        }
    }
    return $record
}

# JUDGE
# The verdict of one step from its record: the state at the window's
# start, each margin against its values and each bit's verdict against its
# margins. references: CLK to Q of each bit, "" for the reference step,
# which must pass and gives them. Returns {pass references}.
proc pipit::char::judge {search record vdd references} {
    variable share
    variable growth
    variable guard
    variable time_tolerance
    variable volt_tolerance
    set name [dict get $search name]
    set value [dict get $search value]
    set old [expr {1 - $value}]
    set level [expr {$value ? (1 - $share) * $vdd : $share * $vdd}]
    set offset [dict get $record offset]
    set end [dict get $record end]
    set time [step_time $search $offset]
    set where [expr {$offset eq "" ? "$name, reference" : [format "%s, offset %.4g ns" $name [expr {$offset * 1e9}]]}]
    set found [dict create]
    set pass 1
    foreach bit [dict get $search bits] {
        set fields [dict get $record bits $bit]
        set state [dict get $fields state]
        if {abs($state - $old * $vdd) >= $share * $vdd} {
            error [format "%s, bit %s: Q was %.3f V when the window opened, not %g V" $where $bit $state [expr {$old * $vdd}]]
        }
        set margins [dict create \
            mreach [expr {[dict get $fields reach] - ($end - 2 * $guard)}] \
            mband [expr {$value ? $level - [dict get $fields band] : [dict get $fields band] - $level}]]
        if {$references ne ""} {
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
        if {$references eq ""} {
            set cq [dict get $fields cq]
            if {![::pipit::search::close_to $cq [expr {[dict get $fields t50] - $time}] $time_tolerance]} {
                error "$where, bit $bit: cq echoed as $cq, but its crossing gives [expr {[dict get $fields t50] - $time}]"
            }
            if {$cq <= 0} {
                error "$where, bit $bit: the reference CLK to Q is not positive ($cq)"
            }
            dict set found $bit $cq
        }
        set pass [expr {$pass && $bit_pass}]
    }
    if {$references eq ""} {
        if {!$pass} {
            error "$where: the reference run failed"
        }
        return [list 1 $found]
    }
    return [list $pass $references]
}

# REPLAY
# A search from its reference record and its step records: each offset
# must be the one the search gives after the verdicts before it, each
# window must close a tail after the search's own transitions, and the
# search must be done after the last step.
proc pipit::char::replay {search reference steps vdd} {
    variable time_tolerance
    set name [dict get $search name]
    lassign [judge $search $reference $vdd ""] - references
    set verdicts {}
    foreach record $steps {
        lassign [probe $search $verdicts] state offset
        if {$state ne "probe"} {
            error "$name: a step after the search was $state"
        }
        if {![::pipit::search::close_to [dict get $record offset] $offset $time_tolerance]} {
            error [format "%s: offset %g, but the search gives %g" $name [dict get $record offset] $offset]
        }
        set own [window_end [step_waves {} [list $search] [list $offset]]]
        if {[dict get $record end] < $own - $time_tolerance} {
            error [format "%s: the window closes at %.4g ns, before the tail of its own transitions (%.4g ns)" \
                $name [expr {[dict get $record end] * 1e9}] [expr {$own * 1e9}]]
        }
        lappend verdicts [lindex [judge $search $record $vdd $references] 0]
    }
    set outcome [probe $search $verdicts]
    set result [dict create name $name references $references steps [llength $steps] why ""]
    switch -- [lindex $outcome 0] {
        done {
            dict set result low [lindex $outcome 1]
            dict set result high [lindex $outcome 2]
        }
        unbounded {
            dict set result why [lindex $outcome 1]
        }
        default {
            error "$name: the steps end before the search is done"
        }
    }
    return $result
}

# RUN
# The points of one copy in order, a step at a time; each point carries the
# copy's idle waves and its reference key. simulate takes {step
# waves end searches offsets references} and returns the echoed values, so
# a test can stand in for ngspice. Every search of a point moves in the
# same steps; a search that is done waits at its limit. Returns the result
# of each search by name and the count of steps.
proc pipit::char::run_points {points vdd simulate} {
    set limits [dict create]
    set references [dict create]
    set results [dict create]
    set step 0
    foreach point $points {
        set searches {}
        foreach search [dict get $point searches] {
            dict set search centre [predict $limits [dict get $search key] [dict get $search grid]]
            lappend searches $search
        }

        set idle [dict get $point idle]
        set key [dict get $point reference]
        if {![dict exists $references $key]} {
            set offsets [lrepeat [llength $searches] ""]
            set waves [step_waves $idle $searches $offsets]
            set end [window_end $waves]
            set values [{*}$simulate $step $waves $end $searches $offsets {}]
            dict set references $key [lmap search $searches {record $values $step $search 1}]
            incr step
        }
        set records [dict create]
        set cq [dict create]
        foreach search $searches record [dict get $references $key] {
            set name [dict get $search name]
            dict set records $name reference $record
            dict set records $name steps {}
            dict set cq $name [lindex [judge $search $record $vdd ""] 1]
        }

        while 1 {
            set offsets {}
            set moving {}
            foreach search $searches {
                set name [dict get $search name]
                set verdicts [lmap record [dict get $records $name steps] {dict get $record pass}]
                lassign [probe $search $verdicts] state first second
                switch -- $state {
                    probe {
                        lappend offsets $first
                        lappend moving 1
                    }
                    done {
                        lappend offsets $second
                        lappend moving 0
                    }
                    default {
                        lappend offsets [dict get $search far]
                        lappend moving 0
                    }
                }
            }
            if {1 ni $moving} break
            set waves [step_waves $idle $searches $offsets]
            set end [window_end $waves]
            set values [{*}$simulate $step $waves $end $searches $offsets $cq]
            foreach search $searches offset $offsets still $moving {
                if {!$still} continue
                set name [dict get $search name]
                set record [record $values $step $search 0]
                dict set record pass [lindex [judge $search $record $vdd [dict get $cq $name]] 0]
                dict set records $name steps [list {*}[dict get $records $name steps] $record]
            }
            incr step
        }

        foreach search $searches {
            set name [dict get $search name]
            set result [replay $search [dict get $records $name reference] [dict get $records $name steps] $vdd]
            if {[dict get $result why] eq ""} {
                dict set limits [dict get $search key] [join [dict get $search grid] ,] [dict get $result high]
            }
            dict set results $name $result
        }
    }
    return [list $results $step]
}

# One ngspice session for the points of one copy.
namespace eval pipit::char {
    variable live {}
}

proc pipit::char::session_run {folder title header netlists body vdd points largest} {
    variable live
    set deck [deck $title $header $netlists $body $vdd 10e-9 ""]
    set live [::pipit::spice::open_session $folder $deck]
    set code [catch {
        set copy [dict get [lindex [dict get [lindex $points 0] searches] 0] copy]
        set saves {}
        dict for {source wave} [dict get [lindex $points 0] idle] {
            if {[regexp {^d([0-9]+)$} $source -> bit]} {
                lappend saves v(c${copy}_q$bit) v(c${copy}_u$bit) v(c${copy}_w$bit)
            }
        }
        ::pipit::spice::command ::pipit::char::live [list "save [join $saves]"]
        run_points $points $vdd [list ::pipit::char::simulate_step $copy $vdd $largest]
    } outcome options]
    set closing [catch {::pipit::spice::close_session $live} message]
    if {$code} {
        return -options $options $outcome
    }
    if {$closing} {
        error $message
    }
    lassign $outcome results steps
    set ran [::pipit::search::transients [::pipit::spice::slurp [file join $folder ngspice.txt]]]
    if {$ran != $steps} {
        error "ngspice ran $ran transients, not $steps"
    }
    return [list $results $ran]
}

proc pipit::char::simulate_step {copy vdd largest step waves end searches offsets references} {
    set names {}
    foreach search $searches offset $offsets {
        lappend names {*}[step_names $step $search [expr {$offset eq ""}]]
    }
    set output [::pipit::spice::command ::pipit::char::live \
        [step_commands $step $copy $vdd $largest $waves $end $searches $offsets $references]]
    return [::pipit::spice::parse $output $names]
}
