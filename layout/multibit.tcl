source [file join [file dirname [info script]] lib.tcl]

namespace eval pipit::multibit {
    variable most_bits 4
    variable margin 0.135        ;# half the diffusion spacing, at every slice edge
    variable track_ck 1.53       ;# shared clock on met1, across the cell
    variable n_cont 0.42
    variable p_cont 2.26
}

# PLAN
# A slice is a dict: draw (the proc that draws it at the origin) and rows
# (the x extent of its n and p diffusion). Its width is the wider row with a
# margin on each side, in whole sites.
proc pipit::multibit::slice_width {slice} {
    variable margin
    if {[catch {dict size $slice}] || ![dict exists $slice rows] || ![dict exists $slice draw]} {
        error "slice description needs draw and rows: '$slice'"
    }
    set rows [dict get $slice rows]
    if {[catch {dict size $rows}] || [lsort [dict keys $rows]] ne {n p}} {
        error "slice rows must be n and p: '$rows'"
    }
    set right 0
    dict for {row extent} $rows {
        if {[llength $extent] != 2} {
            error "row $row extent must be two x values: '$extent'"
        }
        lassign $extent x1 x2
        set x1 [pipit::on_grid $x1]
        set x2 [pipit::on_grid $x2]
        if {$x1 < $margin - 1e-9 || $x2 <= $x1} {
            error "row $row extent $x1 to $x2 leaves no $margin um margin"
        }
        set right [expr {max($right, $x2)}]
    }
    set sites [expr {int(ceil(($right + $margin) / $pipit::site - 1e-9))}]
    return [format %.6g [expr {$sites * $pipit::site}]]
}

# Bit slices in order from the left, with the driver after the first half.
# Returns kind, bit index and x for each slice.
proc pipit::multibit::plan {bits bit driver} {
    variable most_bits
    if {![string is integer -strict $bits] || $bits < 2 || $bits > $most_bits} {
        error "bit count '$bits' is not 2 to $most_bits"
    }
    set widths [dict create bit [slice_width $bit] driver [slice_width $driver]]
    set kinds {}
    for {set index 0} {$index < $bits} {incr index} {
        if {$index == $bits / 2} {
            lappend kinds driver -
        }
        lappend kinds bit $index
    }
    set x 0
    set plan {}
    foreach {kind index} $kinds {
        lappend plan $kind $index [format %.3f $x]
        set x [expr {$x + [dict get $widths $kind]}]
    }
    return [list $plan [format %.3f $x]]
}

# Ports in the schematic's order: CLK, D0 up, supplies, Q0 up. A cell with
# a tap column ties its wells to the rails and has no body ports; one
# without carries VNB and VPB in the kit's order.
proc pipit::multibit::ports {bits taps} {
    if {$taps ni {0 1}} {
        error "taps must be 0 or 1, not '$taps'"
    }
    set ports [list CLK 1]
    set index 2
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports D$bit $index
        incr index
    }
    set supplies [expr {$taps ? {VGND VPWR} : {VGND VNB VPB VPWR}}]
    foreach name $supplies {
        lappend ports $name $index
        incr index
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend ports Q$bit $index
        incr index
    }
    return $ports
}

# CELL
proc pipit::multibit::cell {name bits bit driver build} {
    variable track_ck
    lassign [plan $bits $bit $driver] plan width
    if {![dict exists $driver taps]} {
        error "driver description needs taps: '$driver'"
    }
    set ports [ports $bits [dict get $driver taps]]
    pipit::begin $name $width $ports

    set clock {}
    foreach {kind index x} $plan {
        set slice [expr {$kind eq "bit" ? $bit : $driver}]
        pipit::at $x {
            set points [{*}[dict get $slice draw] $index $ports]
        }
        foreach point $points {
            lappend clock [expr {$x + $point}]
        }
    }
    pipit::m1_h $track_ck [expr {[tcl::mathfunc::min {*}$clock] - 0.145}] [expr {[tcl::mathfunc::max {*}$clock] + 0.145}]

    pipit::implants
    set errors [pipit::drc_report]
    pipit::finish $build
    return $errors
}

# SHARED DRAWING
# A p contact at another x than the n one joins it by an li step at 1.43 to
# 1.60 um, in the channel below the p row.
proc pipit::multibit::through {x {x_p ""}} {
    variable n_cont
    variable p_cont
    if {$x_p eq ""} {
        set x_p $x
    }
    pipit::dcont n $x $n_cont
    pipit::dcont p $x_p $p_cont
    if {$x_p == $x} {
        pipit::li_v $x [expr {$n_cont - 0.165}] [expr {$p_cont + 0.165}]
        return
    }
    pipit::li_v $x [expr {$n_cont - 0.165}] 1.60
    pipit::rect locali [expr {min($x, $x_p) - 0.085}] 1.43 [expr {max($x, $x_p) + 0.085}] 1.60
    pipit::li_v $x_p 1.43 [expr {$p_cont + 0.165}]
}

proc pipit::multibit::ground {x} {
    variable n_cont
    pipit::dcont n $x $n_cont
    pipit::li_v $x 0 $n_cont
}

proc pipit::multibit::power {x {y 2.26}} {
    pipit::dcont p $x $y
    pipit::li_v $x $y 2.72
}

proc pipit::multibit::gate {x {y1 0.105} {y2 2.60}} {
    pipit::poly_v $x $y1 $y2
}

# SINGLE-PHASE BIT
# Left part: data inverter, master latch, head and foot. Right part: slave
# latch, tail and output. Every column lines up an n gate and a p gate of
# the same net where the chain allows; the others stop in the channel.
namespace eval pipit::multibit {
    variable single_phase [dict create \
        draw pipit::multibit::single_phase_bit \
        rows {n {0.145 8.145} p {0.565 8.145}}]
}

proc pipit::multibit::single_phase_bit {bit ports} {
    # master part
    set foot_end 0.29
    set foot_gate 0.50
    set ground_a 0.71
    set data_gate 0.92
    set hold_gate 1.28
    set master 1.49
    set master_n_gate 1.83
    set foot 2.04
    set master_gate 2.25
    set master_n 2.59
    set hold_n_gate 2.80
    set d_gate 3.16
    set ground_b 3.37
    set head_gate 3.635
    set supply 3.87
    set in_gate 4.00
    set in_gate_p 4.11
    set data_n 4.21
    set data_n_p 4.32
    # slave part
    set tail_end 4.77
    set reset_gate 4.98
    set slave 5.19
    set slave_n_gate 5.53
    set ground_c 5.74
    set slave_gate 6.02
    set slave_n 6.36
    set set_gate 6.70
    set tail 6.91
    set tail_gate 7.18
    set ground_d 7.39
    set out_gate 7.66
    set q 8.00

    # DIFFUSION
    # Diffusion reaches 0.25 um beyond every gate over its whole width
    # (poly.7) and stays 0.075 um from the poly of a narrower gate (poly.4),
    # so a 0.64 um p device and a 0.42 um one with a contact between them
    # stand 0.325 um apart. in_gate's p device sits 0.11 um right of its n
    # device for that, with data_n's p contact.
    pipit::diff n 0.145 4.355 0.36
    pipit::diff n 3.675 4.355 0.42
    pipit::diff p 0.565 4.465 0.42
    pipit::diff p 0.565 1.245 0.64
    pipit::diff p 2.835 3.485 0.64
    pipit::diff p 3.785 4.465 0.64
    foreach x [list $foot_gate $data_gate $hold_gate $master_n_gate $master_gate $hold_n_gate $d_gate] {
        pipit::fet n $x 0.36
    }
    pipit::fet n $in_gate 0.42
    foreach {x w} [list $data_gate 0.64 $master_n_gate 0.42 $master_gate 0.42 $d_gate 0.64 $head_gate 0.42 $in_gate_p 0.64] {
        pipit::fet p $x $w
    }

    pipit::diff n 4.625 8.145 0.42
    pipit::diff n 4.625 5.305 0.65
    pipit::diff n 6.17 8.145 0.65
    pipit::diff p 5.045 6.505 0.42
    pipit::diff p 5.695 6.505 0.64
    pipit::diff p 7.245 8.145 1.0 2.485
    foreach {x w} [list $reset_gate 0.65 $slave_n_gate 0.42 $slave_gate 0.42 $set_gate 0.65 $tail_gate 0.65 $out_gate 0.65] {
        pipit::fet n $x $w
    }
    foreach {x w} [list $slave_n_gate 0.42 $slave_gate 0.64] {
        pipit::fet p $x $w
    }
    pipit::fet p $out_gate 1.0 2.485

    # CONTACTS
    foreach x [list $master $master_n $slave $slave_n] {
        through $x
    }
    through $data_n $data_n_p
    foreach x [list $ground_a $ground_b $ground_c $ground_d] {
        ground $x
    }
    foreach x [list $foot $supply $ground_c] {
        power $x
    }
    power $ground_d 2.30
    foreach x [list $foot_end $foot $tail_end $tail] {
        pipit::dcont n $x 0.42
    }
    foreach x [list $ground_a $ground_b] {
        pipit::dcont p $x 2.26
    }
    pipit::dcont n $q 0.42
    foreach y {1.77 2.26} {
        pipit::dcont p $q $y
    }
    pipit::li_v $q 0.255 2.425

    # GATES
    gate $foot_gate 0.105 1.095
    pipit::pcont $foot_gate 0.93
    pipit::li_v $foot_gate 0.765 1.615

    gate $data_gate
    pipit::pcont $data_gate 1.48
    pipit::li_v $data_gate 0.765 1.645

    gate $hold_gate 0.105 1.005
    gate $master_n_gate
    pipit::poly_h 0.93 [expr {$hold_gate - 0.075}] $master_n_gate
    pipit::pcont $master_n_gate 0.93
    pipit::li_h 0.93 $master_n_gate $master_n

    gate $master_gate
    gate $hold_n_gate 0.105 1.575
    pipit::poly_h 1.50 $master_gate [expr {$hold_n_gate + 0.075}]
    pipit::pcont $master_gate 1.50
    pipit::li_h 1.50 $master $master_gate

    # D enters on a contact beside its gate, clear of the stack next to it.
    # in_gate steps right on the D strip, below head_gate's contact.
    gate $d_gate
    gate $in_gate 0.105 0.995
    pipit::poly_h 0.92 $d_gate [expr {$in_gate_p + 0.075}]
    gate $in_gate_p 0.845 2.60
    pipit::pcont 3.25 0.92 wide wide
    pipit::pin D$bit [dict get $ports D$bit] input 2.905 0.765 3.415 1.005

    gate $head_gate 1.285 2.60
    pipit::pcont $head_gate 1.45
    pipit::li_v $head_gate 1.285 1.615

    gate $reset_gate 0.105 1.865
    pipit::pcont [expr {$reset_gate - 0.13}] 1.70
    pipit::li_v [expr {$reset_gate - 0.13}] 1.535 1.955

    # The contact sits low enough for slave_gate's 0.64 um diffusion, 0.25 um
    # left of that gate (licon.9 with psdm.5a). Its li runs above slave_gate's
    # contact, and slave's li to slave_gate runs below.
    gate $slave_n_gate
    pipit::pcont $slave_n_gate 1.52
    pipit::li_h 1.60 $slave_n_gate $slave_n

    gate $slave_gate
    pipit::pcont $slave_gate 1.16
    pipit::li_h 1.08 $slave $slave_gate

    gate $set_gate 0.105 1.355
    pipit::pcont $set_gate 1.19

    # Both contacts sit in the 0.1 um between the 0.65 um n and 1 um p devices.
    gate $tail_gate 0.105 1.33
    pipit::pcont $tail_gate 1.165
    pipit::li_v $tail_gate 1.0 1.615

    gate $out_gate 0.105 2.615
    pipit::pcont $out_gate 1.165
    pipit::li_v $out_gate 1.0 1.955

    pipit::pin Q$bit [dict get $ports Q$bit] output [expr {$q - 0.085}] 0.765 8.135 0.935

    # MET1
    pipit::track 0.495 [list $foot_end $foot]
    pipit::track 0.495 [list $tail_end $tail]
    pipit::track 2.225 [list $ground_a $ground_b]
    pipit::track 1.19 [list $master $set_gate]
    pipit::track 1.87 [list $master_n [expr {$reset_gate - 0.13}]]
    pipit::track 1.87 [list $slave_n $out_gate]

    # data_n steps down under the master track to reach the n end of its row.
    pipit::mcon $data_n 0.495
    pipit::m1_h 0.495 2.38 $data_n
    pipit::rect metal1 2.38 0.425 2.52 0.92
    pipit::m1_h 0.85 $data_gate 2.52
    pipit::mcon $data_gate 0.85

    foreach x [list $foot_gate $head_gate $tail_gate] {
        pipit::mcon $x 1.53
    }
    return [list $foot_gate $head_gate $tail_gate]
}

# CLOCK DRIVER
# CLK to clkb, then clkb to ck with two or three p fingers, and optionally a
# column of well taps at the right. A 4-bit cell is over 29.44 um wide, so
# without taps of its own its middle would lie more than 15 um from the
# row's taps (LU.2, LU.3).
namespace eval pipit::multibit {
    variable driver_rows {
        2 {n {0.205 1.525} p {0.205 2.165}}
        2t {n {0.205 2.615} p {0.205 2.615}}
        3t {n {0.205 3.075} p {0.205 3.075}}
    }
    variable driver [dict create taps 0 \
        draw {pipit::multibit::driver_slice 2 0} rows [dict get $driver_rows 2]]
    variable driver_tapped [dict create taps 1 \
        draw {pipit::multibit::driver_slice 2 1} rows [dict get $driver_rows 2t]]
    variable driver3_tapped [dict create taps 1 \
        draw {pipit::multibit::driver_slice 3 1} rows [dict get $driver_rows 3t]]
}

proc pipit::multibit::driver_slice {fingers taps index ports} {
    if {$fingers ni {2 3}} {
        error "a driver has 2 or 3 p fingers on ck, not '$fingers'"
    }
    if {$taps ni {0 1}} {
        error "taps must be 0 or 1, not '$taps'"
    }
    set clkb 0.35
    set clk_gate 0.69
    set ground 0.90
    set clkb_gate 1.17
    set ck 1.38
    set finger 1.81
    set supply 2.02

    set last_finger 2.23
    set last_ck 2.44
    set p_end [expr {$fingers == 3 ? 2.585 : 2.165}]
    set tap [expr {$fingers == 3 ? 2.99 : 2.53}]

    pipit::diff n 0.205 1.525 0.65
    # The 1 um fingers' diffusion reaches 0.25 um left of clkb_gate (poly.7)
    # and 0.08 um right of clk_gate's poly (poly.4).
    pipit::diff p 0.205 $p_end 0.64
    pipit::diff p 0.845 $p_end 1.0 2.485
    foreach x [list $clk_gate $clkb_gate] {
        pipit::fet n $x 0.65
    }
    pipit::fet p $clk_gate 0.64
    set fingers_x [list $clkb_gate $finger]
    if {$fingers == 3} {
        lappend fingers_x $last_finger
    }
    foreach x $fingers_x {
        pipit::fet p $x 1.0 2.485
    }

    through $clkb
    through $ck
    ground $ground
    power $ground
    power $supply

    gate $clk_gate
    pipit::pcont $clk_gate 1.17
    pipit::pin CLK [dict get $ports CLK] input 0.605 0.765 0.775 1.365

    gate $clkb_gate 0.105 2.615
    gate $finger 1.0 2.615
    pipit::poly_h 1.165 $clkb_gate [lindex $fingers_x end]
    pipit::pcont $finger 1.165
    pipit::track 1.19 [list $clkb $finger]

    set clock [list $ck]
    pipit::mcon $ck 1.53
    if {$fingers == 3} {
        gate $last_finger 1.09 2.615
        pipit::dcont p $last_ck 2.26
        pipit::li_v $last_ck 1.445 2.425
        pipit::mcon $last_ck 1.53
        lappend clock $last_ck
    }

    if {!$taps} {
        return $clock
    }

    # TAPS
    pipit::implant_gap [expr {$tap - 0.23}] [expr {$tap + 0.23}]
    pipit::rect psubdiff [expr {$tap - 0.085}] 0.32 [expr {$tap + 0.085}] 0.765
    pipit::rect psubdiffcont [expr {$tap - 0.085}] 0.475 [expr {$tap + 0.085}] 0.645
    pipit::li_v $tap 0 0.725
    pipit::rect nsubdiff [expr {$tap - 0.085}] 1.92 [expr {$tap + 0.085}] 2.405
    pipit::rect nsubdiffcont [expr {$tap - 0.085}] 2.115 [expr {$tap + 0.085}] 2.285
    pipit::li_v $tap 2.035 2.72
    return $clock
}
