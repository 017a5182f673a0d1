source [file join [file dirname [file dirname [file normalize [info script]]]] char search.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] energy energy.tcl]

# HOLD
# Both clock edges, each over the grid of clock and D slews. The test edge
# is the first in the transient: the stored Q comes from .nodeset on every
# latch, and the slot's Q is fixed, so the four races of a grid point make
# one batch.
#   slot 0  switching, stored 0: D is 1 from the start and falls at offset t
#   slot 1  switching, stored 1: D is 0 from the start and rises at offset t
#   slot 2  standing, stored 0: D rises at offset t
#   slot 3  standing, stored 1: D falls at offset t
# The offset runs from 50% of CLK to 50% of D, and the D sense in a name
# is that of the D transition at the offset.
namespace eval pipit::hold {
    variable edge 3.5e-9          ;# 50% of the test edge
    variable near -2e-9
    variable far 2e-9
    variable nets {a 1 an 0 b 1 bn 0 m 0}
    variable slots {0 1 0 1}
    variable races {
        0 switching dfall settle 1
        1 switching drise settle 0
        2 standing drise steady 0
        3 standing dfall steady 1
    }
}

proc pipit::hold::batches {vdd {edges {rise fall}} {slews ""}} {
    variable edge
    variable near
    variable far
    variable races
    if {$slews eq ""} {
        set slews $::pipit::capture::slews
    }
    set batches {}
    foreach clock_edge $edges {
        foreach clock_slew $slews {
            lassign [::pipit::search::clock_edge $clock_edge $clock_slew $edge $vdd] clock start end
            foreach data_slew $slews {
                set data_ramp [::pipit::capture::ramp $data_slew]
                set point c[::pipit::capture::slew_label $clock_slew]_d[::pipit::capture::slew_label $data_slew]
                set batch {}
                foreach {slot race sense kind value} $races {
                    set data [expr {$sense eq "drise" ? [list 0 $vdd] : [list $vdd 0]}]
                    lappend data [list offset $edge 1] $data_ramp
                    lappend batch [::pipit::search::make ${clock_edge}_${race}_${sense}_$point $slot $kind $value \
                        $start $end $edge $near $far [dict create clk $clock d $data] {} [expr {$race eq "switching"}]]
                }
                lappend batches $batch
            }
        }
    }
    return $batches
}

# FIGURES
# Hold: the least offset (50% of CLK to 50% of D, negative before the edge)
# at which a race passes, to 2 ps: the high end of the final bracket. Q
# carries 5 fF and is judged from the start of the clock ramp to 5.5 ns
# after it. Switching passes with CLK to Q (50% to 50%) at most 1.1 times
# its value with D never returning, and Q within 10% of the swing of the
# new value from 1 ps after it first gets there. Standing passes with Q
# within 10% of the swing of the stored value throughout. A search whose
# near end passes or whose far end fails has no hold and is a miss.
proc pipit::hold::figures {tag results} {
    set figures [dict create]
    set misses {}
    set worst [dict create]
    dict for {name result} $results {
        set why [::pipit::search::unbounded $result]
        if {$why ne ""} {
            lappend misses [format "%s_%s: no hold in the bracket, %s" $tag $name $why]
            continue
        }
        set hold [expr {[dict get $result high] * 1e12}]
        dict set figures ${tag}_${name}_ps $hold
        lassign [split $name _] clock_edge race
        foreach key [list ${clock_edge}_$race $race all] {
            ::pipit::search::keep_worst worst $key $hold
        }
    }
    foreach clock_edge {rise fall} {
        foreach race {switching standing} {
            if {[dict exists $worst ${clock_edge}_$race]} {
                dict set figures ${tag}_${clock_edge}_${race}_worst_ps [dict get $worst ${clock_edge}_$race]
            }
        }
    }
    foreach race {switching standing} {
        if {[dict exists $worst $race]} {
            dict set figures ${tag}_${race}_worst_ps [dict get $worst $race]
        }
    }
    if {[dict exists $worst all]} {
        dict set figures ${tag}_worst_ps [dict get $worst all]
    }
    return [list $figures $misses]
}

proc pipit::hold::run {folder header netlist subckt vdd tag {edges {rise fall}} {slews ""}} {
    variable slots
    variable nets
    set ports [::pipit::energy::ports [::pipit::spice::slurp $netlist] $subckt]
    set batches [batches $vdd $edges $slews]
    lassign [::pipit::search::run $folder "hold, $tag" $header [list $netlist] $slots $subckt $ports $vdd $nets 0 $batches] results ran
    lassign [figures $tag $results] figures misses
    return [list $figures $misses $ran]
}
