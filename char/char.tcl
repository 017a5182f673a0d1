set here [file dirname [file normalize [info script]]]
source [file join $here tables.tcl]
source [file join $here liberty.tcl]
source [file join $here verilog.tcl]
source [file join $here leakage.tcl]
source [file join $here power.tcl]
source [file join $here leak_check.tcl]
source [file join [file dirname $here] energy clock_energy.tcl]
source [file join $here pending.tcl]
source [file join $here model_check.tcl]
source [file join $here converged.tcl]

set usage "usage: tclsh char/char.tcl family CELL CORNER FAMILY FOLDER ?LARGEST_PS?
       tclsh char/char.tcl point CELL CORNER KIND SENSE CLOCK_NS DATA_NS LARGEST_PS FOLDER
       tclsh char/char.tcl converged LIBERTY CELL FIGURES...
       tclsh char/char.tcl spread FIGURES...
       tclsh char/char.tcl liberty NAME CORNER OUTPUT FOLDER CELL...
       tclsh char/char.tcl verilog LIBERTY CELL OUTPUT
       tclsh char/char.tcl timing
       tclsh char/char.tcl kit CORNER FOLDER
       tclsh char/char.tcl compare LIBERTY CORNER CELL...
       tclsh char/char.tcl kit_leakage CORNER FOLDER
       tclsh char/char.tcl dc_run CELL CORNER PART PARTS FOLDER
       tclsh char/char.tcl leakage_compare FIGURES_FOLDER CORNER DC_PART...
       tclsh char/char.tcl power_check LIBERTY FIGURES_FOLDER CORNER FOLDER CELL...
       tclsh char/char.tcl model_check CORNER FOLDER"
set families {delay constraint pulse capacitance leakage power}

proc netlist {cell} {
    set path [file normalize [file join build extracted $cell.spice]]
    if {![file isfile $path]} {
        error "missing netlist $path"
    }
    ::pipit::char::check_ports $path $cell
    return $path
}

# The largest step of a family's search transients, in picoseconds.
proc set_largest {family text} {
    if {![string is double -strict $text] || $text <= 0} {
        error "the largest step is a positive number of picoseconds, not '$text'"
    }
    set table [lindex [split $family _] 0]
    if {![dict exists $pipit::tables::largest $table]} {
        error "the $family family has no search transients"
    }
    dict set pipit::tables::largest $table [expr {$text * 1e-12}]
}

# A run's figures, its count of transients or sweeps and its wall time.
proc print_run {figures count_name ran start} {
    foreach line [pipit::liberty::figure_lines $figures] {
        puts $line
    }
    puts [pipit::spice::figure $count_name $ran %d]
    puts [pipit::spice::figure wall_s [expr {([clock milliseconds] - $start) / 1000.0}] %.1f]
}

proc run_family {family folder cell corner netlists} {
    switch -- $family {
        delay { return [pipit::tables::delay $folder $cell $corner $netlists] }
        constraint { return [pipit::tables::constraint $folder $cell $corner $netlists] }
        constraint_setup_rise - constraint_setup_fall - constraint_hold_rise - constraint_hold_fall {
            lassign [split $family _] - kind sense
            return [pipit::tables::constraint $folder $cell $corner $netlists "" "" [list [list $kind $sense]]]
        }
        pulse { return [pipit::tables::pulse $folder $cell $corner $netlists] }
        pulse_high - pulse_low {
            return [pipit::tables::pulse $folder $cell $corner $netlists "" [list [lindex [split $family _] 1]]]
        }
        capacitance { return [pipit::tables::capacitance $folder $cell $corner $netlists] }
        leakage {
            lassign [pipit::tables::corner $corner] vdd header
            return [pipit::leakage::run $folder $cell $vdd $header $netlists]
        }
        power {
            lassign [pipit::tables::corner $corner] vdd header
            lassign [pipit::power::grid {*}[pipit::tables::kit_index $corner]] slews loads
            return [pipit::power::run $folder $cell $vdd $header $netlists $slews $loads]
        }
        default { error "unknown family '$family'" }
    }
}

# One deck of a family at one point, for the model check.
proc check_family {family folder cell corner netlists slew load point} {
    switch -- $family {
        load { return [pipit::model_check::load $folder $cell $corner $netlists] }
        delay { return [pipit::tables::delay $folder $cell $corner $netlists [list $slew] [list $load]] }
        constraint { return [pipit::tables::constraint $folder $cell $corner $netlists [list $point] [list $point]] }
        pulse { return [pipit::tables::pulse $folder $cell $corner $netlists [list $point]] }
        capacitance { return [pipit::tables::capacitance $folder $cell $corner $netlists] }
        leakage {
            lassign [pipit::tables::corner $corner] vdd header
            return [pipit::leakage::run $folder $cell $vdd $header $netlists]
        }
        power {
            lassign [pipit::tables::corner $corner] vdd header
            return [pipit::power::run $folder $cell $vdd $header $netlists [list $slew] [list $load]]
        }
        default { error "unknown family '$family'" }
    }
}

lassign $argv command
switch -- $command {
    family {
        if {[llength $argv] ni {5 6}} {
            error $usage
        }
        lassign $argv - cell corner family folder largest
        # another largest step, for the repeatability and step studies
        if {$largest ne ""} {
            set_largest $family $largest
        }
        set start [clock milliseconds]
        lassign [run_family $family [file normalize $folder] $cell $corner [list [netlist $cell]]] figures ran
        # the leakage family runs DC sweeps, every other family transients
        print_run $figures [expr {$family eq "leakage" ? "sweeps" : "transients"}] $ran $start
    }
    point {
        # one point of a constraint table, searched from the bracket's ends
        if {[llength $argv] != 9} {
            error $usage
        }
        lassign $argv - cell corner kind sense clock_ns data_ns largest folder
        pipit::tables::constraint_copy $kind $sense
        foreach slew [list $clock_ns $data_ns] {
            if {![string is double -strict $slew] || $slew <= 0} {
                error "a slew is a positive number of nanoseconds, not '$slew'"
            }
        }
        set_largest constraint $largest
        set start [clock milliseconds]
        lassign [pipit::tables::constraint [file normalize $folder] $cell $corner [list [netlist $cell]] \
            [list [expr {$clock_ns * 1e-9}]] [list [expr {$data_ns * 1e-9}]] [list [list $kind $sense]]] figures ran
        print_run $figures transients $ran $start
    }
    converged {
        if {[llength $argv] < 4} {
            error $usage
        }
        lassign $argv - path cell
        set library [pipit::libread::parse [pipit::spice::slurp $path]]
        set failed 0
        set count 0
        foreach figures_path [lrange $argv 3 end] {
            set rows [pipit::converged::compare $library $cell [pipit::liberty::read_figures $figures_path]]
            lassign [pipit::converged::report $cell $rows] lines failures
            puts [join $lines \n]
            incr failed $failures
            incr count [llength $rows]
        }
        puts [pipit::converged::summary $cell [file tail $path] $count $failed]
        if {$failed} {
            exit 1
        }
    }
    spread {
        if {[llength $argv] < 3} {
            error $usage
        }
        set runs [lmap path [lrange $argv 1 end] {pipit::spice::read_figures [pipit::spice::slurp $path]}]
        lassign [pipit::tables::spread $runs] count moved largest name
        puts [pipit::spice::figure spread_figures $count %d]
        puts [pipit::spice::figure spread_moved $moved %d]
        puts [pipit::spice::figure spread_largest_ps [expr {$largest * 1e12}] %.2f]
        puts "# the largest spread: $name"
    }
    liberty {
        if {[llength $argv] < 6} {
            error $usage
        }
        lassign $argv - name corner output folder
        set cells [dict create]
        foreach cell [lrange $argv 5 end] {
            dict set cells $cell [dict create \
                figures [pipit::liberty::merge [file join $folder $cell $corner] $families $pipit::tables::parts] \
                lef [file join lef $cell.lef]]
        }
        file mkdir [file dirname $output]
        pipit::spice::spill $output [pipit::liberty::library $name $corner $cells "`make liberty`"]
    }
    verilog {
        if {[llength $argv] != 4} {
            error $usage
        }
        lassign $argv - liberty cell output
        pipit::verilog::write $liberty $cell $output
    }
    timing {
        # Under signoff: its header and its extraction of both cells.
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
            if {![info exists ::env($name)]} {
                error "$name is not set; the bench runs under signoff"
            }
        }
        set header ".include $::env(SIGNOFF_HEADER)"
        set netlists [list [file normalize $::env(SIGNOFF_NETLIST)]]
        set vdd $::env(SIGNOFF_VDD)
        set sums [dict create]
        foreach {tag cell} {mbdff4 pipit_mbdff4_1 dfxtp1 sky130_fd_sc_hd__dfxtp_1} {
            ::pipit::char::check_ports [lindex $netlists 0] $cell
            lassign [pipit::tables::setup_point [file join $::env(SIGNOFF_DIR) timing $tag] $cell $vdd $header $netlists \
                $pipit::tables::bench_slew $pipit::tables::bench_slew] point figures ran
            dict set sums $tag $point
            foreach sense {rise fall} {
                puts [pipit::spice::figure ${tag}_d_to_q_${sense}_ps [expr {[dict get $point $sense] * 1e12}]]
            }
            dict for {name value} $figures {
                if {[string match setup_* $name]} {
                    puts [pipit::spice::figure ${tag}_${name}_ps [expr {$value * 1e12}]]
                }
            }
            puts [pipit::spice::figure ${tag}_transients $ran %d]
        }
        puts [pipit::spice::figure mbdff4_d_to_q_ratio [pipit::tables::d_to_q_ratio [dict get $sums mbdff4] [dict get $sums dfxtp1]]]
    }
    kit {
        if {[llength $argv] != 3} {
            error $usage
        }
        lassign $argv - corner folder
        set cell sky130_fd_sc_hd__dfxtp_1
        set netlists [list [netlist $cell]]
        set folder [file normalize $folder]
        lassign [pipit::tables::kit_index $corner] slews loads
        set slew [lindex $slews 1]
        set load [lindex $loads 2]
        set point 0.01e-9
        set start [clock milliseconds]
        set figures [dict create]
        lassign [pipit::tables::delay [file join $folder delay] $cell $corner $netlists [list $slew] [list $load]] part ran
        dict for {name value} $part { dict set figures delay_$name $value }
        lassign [pipit::tables::constraint [file join $folder constraint] $cell $corner $netlists [list $point] [list $point]] part more
        incr ran $more
        dict for {name value} $part { dict set figures constraint_$name $value }
        lassign [pipit::tables::pulse [file join $folder pulse] $cell $corner $netlists [list $point]] part more
        incr ran $more
        dict for {name value} $part { dict set figures pulse_$name $value }
        lassign [pipit::tables::capacitance [file join $folder capacitance] $cell $corner $netlists] part more
        incr ran $more
        dict for {name value} $part { dict set figures capacitance_$name $value }
        foreach row [pipit::tables::kit_rows [pipit::libread::kit_cell $corner $cell] $figures $slew $load $point] {
            lassign $row name ours kit unit
            puts [pipit::spice::figure kit_${name}_ours_$unit $ours]
            puts [pipit::spice::figure kit_${name}_liberty_$unit $kit]
            puts [pipit::spice::figure kit_${name}_ratio [expr {$ours / $kit}] %.3f]
        }
        puts [pipit::spice::figure kit_transients $ran %d]
        puts [pipit::spice::figure kit_wall_s [expr {([clock milliseconds] - $start) / 1000.0}] %.1f]
    }
    kit_leakage {
        # dfxtp_1's leakage in every state by the separate DC run
        if {[llength $argv] != 3} {
            error $usage
        }
        lassign $argv - corner folder
        set cell sky130_fd_sc_hd__dfxtp_1
        lassign [pipit::tables::corner $corner] vdd header
        lassign [pipit::leak_check::run [file normalize $folder] $cell $vdd $header [list [netlist $cell]] 0 1] powers ran
        set groups {}
        foreach {index power} $powers {
            lappend groups [pipit::cells::when [lindex [pipit::cells::states $cell] $index]] $power
        }
        lassign [pipit::leakage::per_bit $groups 1] mean worst when
        set kit [pipit::libread::kit_cell $corner $cell]
        puts [pipit::spice::figure dfxtp1_dc_leakage_mean_pW [expr {$mean * 1e12}]]
        puts [pipit::spice::figure dfxtp1_dc_leakage_worst_pW [expr {$worst * 1e12}]]
        puts [pipit::spice::figure dfxtp1_liberty_leakage_mean_pW [expr {[pipit::libread::attribute $kit cell_leakage_power] * 1e3}]]
        puts [pipit::spice::figure dfxtp1_dc_transients $ran %d]
        puts "# the DC run's worst state of dfxtp_1: $when"
    }
    compare {
        if {[llength $argv] < 4} {
            error $usage
        }
        lassign $argv - path corner
        set library [pipit::libread::parse [pipit::spice::slurp $path]]
        set kit [pipit::libread::kit_cell $corner sky130_fd_sc_hd__dfxtp_1]
        lassign [pipit::tables::kit_index $corner] slews loads
        set slew [expr {[lindex $slews 1] * 1e9}]
        set load [expr {[lindex $loads 2] * 1e12}]
        foreach cell [lrange $argv 3 end] {
            set ours [pipit::libread::child $library cell $cell]
            set tag [string map {pipit_ "" _1 ""} $cell]
            foreach row [pipit::tables::compare_rows $ours $kit [pipit::cells::outputs $cell] [pipit::cells::data $cell] $slew $load 0.01] {
                lassign $row name mine theirs
                puts [pipit::spice::figure ${tag}_${name}_ps [expr {$mine * 1e3}] %.1f]
                puts [pipit::spice::figure ${tag}_dfxtp1_${name}_ps [expr {$theirs * 1e3}] %.1f]
            }
            # leakage in pW, and internal energy in fJ at the clock energy
            # method's 50 ps edges (30 ps, 20 to 80%) and 5 fF
            foreach row [pipit::power::kit_rows $ours $kit [pipit::cells::get $cell bits] [expr {50e-12 * $pipit::capture::ramp_share * 1e9}] 0.005] {
                lassign $row name mine theirs
                set unit [expr {[string match leakage* $name] ? "pW" : "fJ"}]
                set scale [expr {$unit eq "pW" ? 1e12 : 1e15}]
                puts [pipit::spice::figure ${tag}_${name}_$unit [expr {$mine * $scale}]]
                puts [pipit::spice::figure ${tag}_dfxtp1_${name}_$unit [expr {$theirs * $scale}]]
            }
        }
    }
    dc_run {
        if {[llength $argv] != 6} {
            error $usage
        }
        lassign $argv - cell corner part parts folder
        set start [clock milliseconds]
        lassign [pipit::tables::corner $corner] vdd header
        lassign [pipit::leak_check::run [file normalize $folder] $cell $vdd $header [list [netlist $cell]] $part $parts] powers ran
        puts "cell = $cell"
        foreach {index power} $powers {
            puts [pipit::spice::figure dc_power_$index $power %.6e]
        }
        puts [pipit::spice::figure transients $ran %d]
        puts [pipit::spice::figure wall_s [expr {([clock milliseconds] - $start) / 1000.0}] %.1f]
    }
    leakage_compare {
        if {[llength $argv] < 4} {
            error $usage
        }
        lassign $argv - folder corner
        set dc [dict create]
        foreach path [lrange $argv 3 end] {
            set text [pipit::spice::slurp $path]
            if {![regexp -line {^cell = (\S+)$} $text -> cell]} {
                error "$path names no cell"
            }
            set figures [pipit::spice::read_figures [regsub -all -line {^cell = .*$} $text ""]]
            dict for {name value} $figures {
                if {[regexp {^dc_power_([0-9]+)$} $name -> index]} {
                    dict lappend dc $cell $index $value
                }
            }
        }
        set failed {}
        set largest -1
        set count 0
        dict for {cell powers} $dc {
            set figures [pipit::liberty::read_figures [file join $folder $cell $corner leakage.txt]]
            lassign [pipit::leak_check::compare $cell $figures $powers] rows worst past
            set total [llength [pipit::cells::states $cell]]
            if {[llength $rows] != $total} {
                error "$cell: the DC run holds [llength $rows] of $total states"
            }
            incr count [llength $rows]
            set row [lsearch -inline -index 0 $rows $worst]
            lassign $row index when figure power difference
            puts [format "%s %s: %d states, largest difference %.4f%% in %s (leakage deck %.4g pW, DC run %.4g pW)" \
                $cell $corner [llength $rows] [expr {100 * $difference}] $when [expr {$figure * 1e12}] [expr {$power * 1e12}]]
            set largest [expr {max($largest, abs($difference))}]
            foreach when $past {
                lappend failed "$cell $when"
            }
        }
        puts [pipit::spice::figure leakage_states $count %d]
        puts [pipit::spice::figure leakage_largest_difference_pct [expr {100 * $largest}]]
        if {[llength $failed]} {
            puts "leakage comparison failed: [llength $failed] states past [expr {100 * $pipit::leak_check::limit}]%: [join [lrange $failed 0 9] {; }]"
            exit 1
        }
    }
    power_check {
        if {[llength $argv] < 6} {
            error $usage
        }
        lassign $argv - path folder corner work
        set vdd [dict get [pipit::spice::corner $corner] vdd]
        set library [pipit::libread::parse [pipit::spice::slurp $path]]
        set failures {}
        set data_rows [dict create]
        set per_bit [dict create]
        foreach cell [lrange $argv 5 end] {
            set figures [pipit::liberty::merge [file join $folder $cell $corner] {leakage power}]
            lassign [pipit::leakage::groups $cell $figures] - mean
            set energy [pipit::power::energies $cell $vdd $figures $mean]
            set ours [pipit::libread::child $library cell $cell]
            set tag [string map {pipit_ "" _1 ""} $cell]
            set result [pipit::power::sum_check $cell $ours $energy 1 1]
            foreach part {rise fall} {
                dict with result $part {
                    puts [pipit::spice::figure ${tag}_sum_${part}_liberty_fJ [expr {$liberty * 1e15}]]
                    puts [pipit::spice::figure ${tag}_sum_${part}_simulated_fJ [expr {$simulated * 1e15}]]
                    puts [pipit::spice::figure ${tag}_sum_${part}_error_pct [expr {100 * $error}]]
                    if {!$pass} {
                        lappend failures "power sum check failed: $cell at $corner, every Q [dict get {rise rising fall falling} $part]: [format %.2f [expr {100 * $error}]]%"
                    }
                }
            }
            # one bit with D, judged below under its study row
            foreach part {rise fall} {
                set over [pipit::power::tool_bit $cell $ours $energy 1 1 $part]
                puts [pipit::spice::figure ${tag}_tool_bit_${part}_error_pct [expr {100 * $over}]]
                if {abs($over) > $pipit::power::sum_limit} {
                    dict lappend data_rows study:power:data_counted_twice [format "%s at %s, Q %s: %+.1f%%" $cell $corner [dict get {rise rising fall falling} $part] [expr {100 * $over}]]
                }
            }
            dict set per_bit $cell [list $ours [pipit::cells::get $cell bits]]
        }
        # The one-bit sum with D is a study row: a listed miss while it is
        # past the sum check's limit, and the row must go once it is not.
        set misses [dict create]
        dict for {key lines} $data_rows {
            dict set misses $key [join $lines {; }]
        }
        lassign [pipit::pending::judge {study:power:data_counted_twice} $misses [pipit::pending::keys signoff/pending]] listed unlisted
        foreach line $listed {
            puts "# $line"
        }
        foreach line $unlisted {
            lappend failures "power study: $line"
        }
        # Two decks at tt: the clock energy method at 50 ps edges and 5 fF.
        if {[dict get [pipit::spice::corner $corner] process] eq "tt"} {
            set header [pipit::spice::header tt $vdd [dict get [pipit::spice::corner $corner] temp]]
            set netlists [lmap cell [dict keys $per_bit] {netlist $cell}]
            set tags [lmap cell [dict keys $per_bit] {string map {pipit_ "" _1 ""} $cell}]
            set study [pipit::energy::study [file normalize $work] $header $netlists $vdd {50e-12} $tags 0]
            dict for {cell entry} $per_bit {
                lassign $entry ours bits
                set tag [string map {pipit_ "" _1 ""} $cell]
                set clock [pipit::power::power_group [pipit::libread::pin $ours CLK] ""]
                set slew [expr {50e-12 * $pipit::capture::ramp_share * 1e9}]
                set quiet [expr {([pipit::power::liberty_energy $clock rise $slew] + [pipit::power::liberty_energy $clock fall $slew]) / $bits}]
                set capacitance [expr {[pipit::libread::attribute [pipit::libread::pin $ours CLK] capacitance] * 1e-12}]
                set pin [expr {$capacitance * $vdd * $vdd / $bits}]
                set result [pipit::power::two_decks $quiet [expr {[dict get $study ${tag}_int_50ps_d0_fJ] * 1e-15}] \
                    $pin [expr {[dict get $study ${tag}_pin_50ps_d0_fJ] * 1e-15}]]
                foreach kind {internal pin} {
                    dict with result $kind {
                        puts [pipit::spice::figure ${tag}_${kind}_per_bit_liberty_fJ [expr {$liberty * 1e15}]]
                        puts [pipit::spice::figure ${tag}_${kind}_per_bit_method_fJ [expr {$method * 1e15}]]
                        puts [pipit::spice::figure ${tag}_${kind}_difference_pct [expr {100 * $difference}]]
                        if {!$pass} {
                            lappend failures "two-deck comparison failed: $cell $kind energy [format %.2f [expr {100 * $difference}]]%"
                        }
                    }
                }
            }
        }
        if {[llength $failures]} {
            puts [join $failures \n]
            exit 1
        }
    }
    model_check {
        # pipit_mbdff2_1 with the whole library and with the reduced
        # models: an operating point that only loads them, delay and
        # power at the middle of the power grid, constraint and pulse at
        # the kit comparison's 10 ps
        if {[llength $argv] != 3} {
            error $usage
        }
        lassign $argv - corner folder
        set cell pipit_mbdff2_1
        set netlists [list [netlist $cell]]
        set folder [file normalize $folder]
        lassign [pipit::power::grid {*}[pipit::tables::kit_index $corner]] slews loads
        set slew [lindex $slews 1]
        set load [lindex $loads 1]
        set point 0.01e-9
        set process [dict get [pipit::spice::corner $corner] process]
        pipit::tables::corner $corner   ;# stops before the full run without the model file
        puts [format "%s at %s, delay and power at %.4g ns and %.4g pF, constraint and pulse at %.4g ns, the combined library against build/models/%s.spice" \
            $cell $corner [expr {$slew * 1e9}] [expr {$load * 1e12}] [expr {$point * 1e9}] $process]
        set results [dict create]
        set times [dict create]
        foreach side {full reduced} {
            set pipit::spice::models $side
            foreach family [list load {*}$families] {
                set start [clock milliseconds]
                lassign [check_family $family [file join $folder $side $family] $cell $corner $netlists $slew $load $point] figures
                dict set results $side $family [pipit::model_check::flatten $figures]
                dict set times $side $family [expr {([clock milliseconds] - $start) / 1000.0}]
            }
        }
        set units {load {pA 1e12} delay {ps 1e12} constraint {ps 1e12} pulse {ps 1e12} capacitance {fF 1e15} leakage {pW 1e12} power {fC 1e15}}
        set failures {}
        foreach family [list load {*}$families] {
            set result [pipit::model_check::compare $family [dict get $results full $family] [dict get $results reduced $family]]
            lassign [dict get $units $family] unit scale
            set count [dict get $result figures]
            set line "$family: $count [expr {$count == 1 ? "figure" : "figures"}], "
            if {[dict get $result identical]} {
                append line bit-identical
            } elseif {[lindex [dict get $result absolute] 0] eq ""} {
                append line "no difference in a bounded figure"
            } else {
                lassign [dict get $result absolute] absolute_name absolute
                lassign [dict get $result relative] relative_name relative
                append line [format "largest difference %.4g %s (%s), largest relative %.4g%% (%s)" \
                    [expr {$absolute * $scale}] $unit $absolute_name [expr {100 * $relative}] $relative_name]
            }
            append line [format ", full %.1f s, reduced %.1f s" [dict get $times full $family] [dict get $times reduced $family]]
            puts $line
            foreach failure [dict get $result failures] {
                lappend failures "$family $failure"
            }
        }
        foreach side {full reduced} {
            set total 0.0
            dict for {family seconds} [dict get $times $side] {
                set total [expr {$total + $seconds}]
            }
            puts [pipit::spice::figure ${side}_wall_s $total %.1f]
        }
        if {[llength $failures]} {
            puts "model check failed at $corner on [llength $failures] figures"
            puts [join $failures \n]
            exit 1
        }
    }
    default {
        error $usage
    }
}
