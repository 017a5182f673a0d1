namespace eval pipit::cells {
    # bits: flip-flops in the cell, sharing CLK
    # edges: clock edges that capture D
    # reset, set: active-low asynchronous pins, or none
    # storage: nets of each bit, 1 where the net equals Q; a multi-bit bit
    #   carries its index as the suffix _bN
    # transparent: storage nets that follow D, not Q, while CLK is at the
    #   level given (the latch that is open at that level); the kit's cells
    #   have none listed, so no leakage deck sets their storage
    # clock_nets: internal clock nets, for the clock energy method
    # kit: the kit's cell of the same function, for comparisons
    variable cells {
        pipit_mbdff2_1 {
            bits 2 edges rise reset {} set {} body 1
            storage {master 1 master_n 0 slave 1 slave_n 0}
            transparent {master 0 master_n 0}
            clock_nets {clkb_driver ck}
            kit sky130_fd_sc_hd__dfxtp_1
        }
        pipit_mbdff4_1 {
            bits 4 edges rise reset {} set {} body 0
            storage {master 1 master_n 0 slave 1 slave_n 0}
            transparent {master 0 master_n 0}
            clock_nets {clkb_driver ck}
            kit sky130_fd_sc_hd__dfxtp_1
        }
        pipit_dedff_1 {
            bits 1 edges {rise fall} reset {} set {} body 1
            storage {a 1 an 0 b 1 bn 0 m 0}
            transparent {a 0 an 0 b 1 bn 1}
            clock_nets {clkn clkp}
            kit sky130_fd_sc_hd__dfxtp_1
        }
        pipit_dedffrb_1 {
            bits 1 edges {rise fall} reset RESET_B set {} body 1
            storage {a 1 an 0 b 1 bn 0 m 0}
            transparent {a 0 an 0 b 1 bn 1}
            clock_nets {clkn clkp}
            kit sky130_fd_sc_hd__dfrtp_1
        }
        sky130_fd_sc_hd__dfxtp_1 {
            bits 1 edges rise reset {} set {} body 1
            storage {a_466_413 0 a_634_159 1 a_891_413 1 a_1059_315 0}
            clock_nets {a_27_47 a_193_47}
            kit {}
        }
        sky130_fd_sc_hd__dfrtp_1 {
            bits 1 edges rise reset RESET_B set {} body 1
            storage {a_448_47 0 a_543_47 0 a_761_289 1 a_1108_47 1 a_1283_21 0}
            clock_nets {a_27_47 a_193_47}
            kit {}
        }
    }
}

proc pipit::cells::cell {name} {
    variable cells
    if {![dict exists $cells $name]} {
        error "no description of cell '$name'"
    }
    return [dict get $cells $name]
}

proc pipit::cells::get {name key} {
    set cell [cell $name]
    if {![dict exists $cell $key]} {
        error "cell '$name' has no $key"
    }
    return [dict get $cell $key]
}

# PINS
# A cell of one bit has D and Q; a multi-bit cell D0, Q0 and up.
proc pipit::cells::data {name} {
    set bits [get $name bits]
    if {$bits == 1} {
        return D
    }
    return [lmap bit [range $bits] {string cat D $bit}]
}

proc pipit::cells::outputs {name} {
    set bits [get $name bits]
    if {$bits == 1} {
        return Q
    }
    return [lmap bit [range $bits] {string cat Q $bit}]
}

proc pipit::cells::range {count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out $i
    }
    return $out
}

# Inputs in the kit's order: CLK, data, then reset and set.
proc pipit::cells::inputs {name} {
    set pins [list CLK {*}[data $name]]
    foreach key {reset set} {
        lappend pins {*}[get $name $key]
    }
    return $pins
}

# Subcircuit ports in the kit's order.
proc pipit::cells::ports {name} {
    set supplies [expr {[get $name body] ? {VGND VNB VPB VPWR} : {VGND VPWR}}]
    return [list {*}[inputs $name] {*}$supplies {*}[outputs $name]]
}

# STORAGE
# Stored nets of every bit with their sense against Q.
proc pipit::cells::storage {name} {
    set bits [get $name bits]
    set nets {}
    foreach bit [range $bits] {
        foreach {net same} [get $name storage] {
            if {$same ni {0 1}} {
                error "cell '$name': storage net $net has sense '$same', not 0 or 1"
            }
            lappend nets [expr {$bits == 1 ? $net : "${net}_b$bit"}] $same
        }
    }
    return $nets
}

# Stored nets of one bit only.
proc pipit::cells::bit_storage {name bit} {
    set bits [get $name bits]
    if {![string is integer -strict $bit] || $bit < 0 || $bit >= $bits} {
        error "cell '$name' has no bit '$bit'"
    }
    set nets {}
    foreach {net same} [get $name storage] {
        lappend nets [expr {$bits == 1 ? $net : "${net}_b$bit"}] $same
    }
    return $nets
}

# FUNCTION
# Liberty and Verilog views of one bit's next state.
proc pipit::cells::next_state {name bit} {
    set data [lindex [data $name] $bit]
    if {$data eq ""} {
        error "cell '$name' has no bit '$bit'"
    }
    return $data
}

# STATES
# Every reachable state of inputs and stored bits, as a list of pin to
# level (0 or 1): the inputs in the kit's order, then each Q. An active-low
# reset held low forces every Q to 0 and a set every Q to 1, so the states
# that contradict them are left out.
proc pipit::cells::states {name} {
    set inputs [inputs $name]
    set outputs [outputs $name]
    set reset [get $name reset]
    set set [get $name set]
    set pins [list {*}$inputs {*}$outputs]
    set count [llength $pins]
    set states {}
    for {set index 0} {$index < (1 << $count)} {incr index} {
        set state [dict create]
        set shift [expr {$count - 1}]
        foreach pin $pins {
            dict set state $pin [expr {($index >> $shift) & 1}]
            incr shift -1
        }
        set forced {}
        if {$reset ne "" && ![dict get $state $reset]} {
            lappend forced 0
        }
        if {$set ne "" && ![dict get $state $set]} {
            lappend forced 1
        }
        if {[llength $forced] > 1} continue
        if {[llength $forced] && [lsearch -exact -not [lmap pin $outputs {dict get $state $pin}] $forced] >= 0} continue
        lappend states $state
    }
    return $states
}

# A state as a Liberty 'when', the kit's way: "CLK&!D0&Q0".
proc pipit::cells::when {state} {
    return [join [lmap {pin level} $state {expr {$level ? $pin : "!$pin"}}] &]
}

# The level of every storage net of every bit in a state: a net of the
# latch that is open at the state's CLK level follows D, every other net
# follows Q, each in its own sense. An asserted reset or set leaves some
# latches open and others forced, which this rule does not describe.
proc pipit::cells::storage_levels {name state} {
    foreach pin [concat [inputs $name] [outputs $name]] {
        if {![dict exists $state $pin] || [dict get $state $pin] ni {0 1}} {
            error "cell '$name': the state has no level 0 or 1 for $pin"
        }
    }
    foreach key {reset set} {
        set pin [get $name $key]
        if {$pin ne "" && ![dict get $state $pin]} {
            error "cell '$name': storage levels with $pin asserted are not described"
        }
    }
    set clock [dict get $state CLK]
    set open [get $name transparent]
    set levels {}
    foreach bit [range [get $name bits]] data [data $name] output [outputs $name] {
        foreach {net same} [get $name storage] {
            set source $output
            if {[dict exists $open $net] && [dict get $open $net] == $clock} {
                set source $data
            }
            set value [dict get $state $source]
            lappend levels [expr {[get $name bits] == 1 ? $net : "${net}_b$bit"}] [expr {$same ? $value : 1 - $value}]
        }
    }
    return $levels
}
