namespace eval pipit {
    variable site 0.46
    variable height 2.72
    variable grid 0.005
    variable track_x0 0.23
    variable track_y0 0.17
    variable track_y 0.34
    variable layers {ndiff pdiff scnfet scpfethvt ndiffc pdiffc psubdiff nsubdiff psubdiffcont nsubdiffcont poly polycont locali viali metal1 nwell pwell}
    variable nfet_min_w 0.36
    variable pfet_min_w 0.42
    variable gate_l 0.15
    variable width 0
    variable cell ""
    variable origin 0            ;# x of the slice being drawn
    variable n_base 0.235        ;# n diffusion bottom
    variable p_top 2.47          ;# p diffusion top
    variable implant_gaps {}     ;# x spans of tap columns, kept out of the implant bands
}

# CHECKS

proc pipit::on_grid {value} {
    variable grid
    # Decimal only: expr would read 010 as octal and 0x10 as hex.
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        error "not a number: '$value'"
    }
    scan $value %f number
    set steps [expr {$number / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$value um is off the [format %g $grid] um grid"
    }
    return [expr {round($steps) * $grid}]
}

proc pipit::sites {width} {
    variable site
    set width [on_grid $width]
    set count [expr {$width / $site}]
    if {$width <= 0 || abs($count - round($count)) > 1e-6} {
        error "width $width um is not a whole number of [format %g $site] um sites"
    }
    return [expr {round($count)}]
}

proc pipit::check_fet {kind w l} {
    variable nfet_min_w
    variable pfet_min_w
    variable gate_l
    set w [on_grid $w]
    set l [on_grid $l]
    switch -- $kind {
        n { set least $nfet_min_w }
        p { set least $pfet_min_w }
        default { error "unknown device kind '$kind'" }
    }
    if {$w < $least - 1e-9} {
        error "$kind device width $w um is below $least um"
    }
    if {abs($l - $gate_l) > 1e-9} {
        error "gate length $l um is not $gate_l um"
    }
    return [list $w $l]
}

proc pipit::check_layer {layer} {
    variable layers
    if {$layer ni $layers} {
        error "layer '$layer' is not allowed in a cell"
    }
    return $layer
}

# A signal pin must hold a whole mcon centred on a routing track crossing.
proc pipit::pin_points {x1 y1 x2 y2} {
    variable site
    variable track_x0
    variable track_y0
    variable track_y
    foreach value [list $x1 $y1 $x2 $y2] { on_grid $value }
    if {$x2 < $x1} { lassign [list $x2 $x1] x1 x2 }
    if {$y2 < $y1} { lassign [list $y2 $y1] y1 y2 }
    if {$x2 == $x1 || $y2 == $y1} {
        error "pin box $x1 $y1 $x2 $y2 is empty"
    }
    set half 0.085
    set points {}
    for {set i 0} {$track_x0 + $i * $site < $x2} {incr i} {
        set x [expr {$track_x0 + $i * $site}]
        if {$x - $half < $x1 - 1e-9 || $x + $half > $x2 + 1e-9} continue
        for {set j 0} {$j < 8} {incr j} {
            set y [expr {$track_y0 + $j * $track_y}]
            if {$y - $half < $y1 - 1e-9 || $y + $half > $y2 + 1e-9} continue
            lappend points [list [format %.3f $x] [format %.3f $y]]
        }
    }
    if {![llength $points]} {
        error "pin box $x1 $y1 $x2 $y2 holds no track crossing"
    }
    return $points
}

# DRAWING

proc pipit::box {x1 y1 x2 y2} {
    variable origin
    set x1 [expr {$x1 + $origin}]
    set x2 [expr {$x2 + $origin}]
    foreach name {x1 y1 x2 y2} {
        set $name [format %.3fum [on_grid [set $name]]]
    }
    magic::box values $x1 $y1 $x2 $y2
}

proc pipit::rect {layer x1 y1 x2 y2} {
    check_layer $layer
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

proc pipit::poly_v {x y1 y2} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

proc pipit::poly_h {y x1 x2} {
    rect poly $x1 [expr {$y - 0.075}] $x2 [expr {$y + 0.075}]
}

proc pipit::li_v {x y1 y2} {
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc pipit::li_h {y x1 x2} {
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

proc pipit::m1_h {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
}

# A met1 track from the first via to the last, with an mcon at each x.
proc pipit::track {y xs} {
    m1_h $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    foreach x $xs { mcon $x $y }
}

# Diffusion strip with its gates; gates is a list of centre x values.
proc pipit::strip {kind x1 x2 y1 y2 gates} {
    variable gate_l
    check_fet $kind [expr {$y2 - $y1}] $gate_l
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set fet [expr {$kind eq "n" ? "scnfet" : "scpfethvt"}]
    rect $diff $x1 $y1 $x2 $y2
    foreach x $gates {
        rect $fet [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
    }
}

# Draws a slice with its left edge at x.
proc pipit::at {x script} {
    variable origin
    set saved $origin
    set origin [expr {$saved + [on_grid $x]}]
    catch {uplevel 1 $script} result options
    set origin $saved
    return -options $options $result
}

# Diffusion of one device width, from the n row's bottom or the p row's top.
# A p device of 1 um sits higher, to keep 0.18 um inside the well.
proc pipit::diff {kind x1 x2 w {top ""}} {
    variable n_base
    variable p_top
    if {$top eq ""} { set top $p_top }
    switch -- $kind {
        n { rect ndiff $x1 $n_base $x2 [expr {$n_base + $w}] }
        p { rect pdiff $x1 [expr {$top - $w}] $x2 $top }
        default { error "unknown device kind '$kind'" }
    }
}

# Gate of width w centred on x, on the same row edge as diff.
proc pipit::fet {kind x w {top ""}} {
    variable gate_l
    variable n_base
    variable p_top
    if {$top eq ""} { set top $p_top }
    check_fet $kind $w $gate_l
    set half [expr {$gate_l / 2.0}]
    if {$kind eq "n"} {
        rect scnfet [expr {$x - $half}] $n_base [expr {$x + $half}] [expr {$n_base + $w}]
    } else {
        rect scpfethvt [expr {$x - $half}] [expr {$top - $w}] [expr {$x + $half}] $top
    }
}

# Diffusion contact with its li stripe, overlapping 0.08 above and below.
proc pipit::dcont {kind x y} {
    set cut [expr {$kind eq "n" ? "ndiffc" : "pdiffc"}]
    rect $cut [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    li_v $x [expr {$y - 0.165}] [expr {$y + 0.165}]
}

# Poly contact. A tall pad of poly or li overlaps the cut by 0.08 above and below,
# a wide one at the sides.
proc pipit::pcont {x y {pad tall} {li tall}} {
    set poly_half {tall {0.135 0.165} wide {0.165 0.135}}
    set li_half {tall {0.085 0.165} wide {0.165 0.085}}
    foreach {name table shape} [list poly $poly_half $pad locali $li_half $li] {
        if {![dict exists $table $shape]} {
            error "unknown pad shape '$shape'"
        }
        lassign [dict get $table $shape] dx dy
        rect $name [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
    }
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to met1 via; met1 overlaps 0.06 at the sides and 0.03 above and below.
proc pipit::mcon {x y} {
    rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

proc pipit::port {name index class use x1 y1 x2 y2 layer} {
    if {$class ni {input output inout}} {
        error "unknown port class '$class'"
    }
    box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    magic::port make $index
    magic::port class $class
    magic::port use $use
}

proc pipit::pin {name index class x1 y1 x2 y2} {
    variable origin
    pin_points [expr {$x1 + $origin}] $y1 [expr {$x2 + $origin}] $y2
    rect locali $x1 $y1 $x2 $y2
    port $name $index $class signal $x1 $y1 $x2 $y2 locali
}

# Microns to Magic's lambda of 0.01 um, which the cell properties take.
proc pipit::lambda {args} {
    set out {}
    foreach value $args {
        set hundredths [expr {[on_grid $value] * 100}]
        if {abs($hundredths - round($hundredths)) > 1e-6} {
            error "$value um is not a whole number of 0.01 um lambda"
        }
        lappend out [expr {round($hundredths)}]
    }
    return [join $out]
}

# Template: rails on li and met1 with mcons on every track, wells, implant bands.
proc pipit::begin {name cell_width ports} {
    variable height
    variable site
    variable track_x0
    variable cell $name
    variable width
    sites $cell_width
    set width $cell_width

    magic::tech unlock *
    magic::cellname rename (UNNAMED) $name
    magic::load $name
    magic::property FIXED_BBOX [lambda 0 0 $width $height]
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y"

    rect locali 0 -0.085 $width 0.085
    rect locali 0 [expr {$height - 0.085}] $width [expr {$height + 0.085}]
    rect metal1 0 -0.24 $width 0.24
    rect metal1 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}]
    for {set x $track_x0} {$x < $width} {set x [expr {$x + $site}]} {
        foreach y [list 0 $height] {
            rect viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        }
    }

    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.91
    rect pwell 0 0 $width 1.0

    # A cell whose taps tie the wells to the rails has no VPB and VNB ports.
    array set index $ports
    port VGND $index(VGND) inout ground 0 -0.24 $width 0.24 metal1
    port VPWR $index(VPWR) inout power 0 [expr {$height - 0.24}] $width [expr {$height + 0.24}] metal1
    if {[info exists index(VPB)]} {
        port VPB $index(VPB) inout power 0 1.5 $width 2.7 nwell
    }
    if {[info exists index(VNB)]} {
        port VNB $index(VNB) inout ground 0 0.05 $width 0.9 pwell
    }
}

# Implant bands over the whole width, broken at each tap column.
proc pipit::implant_gap {x1 x2} {
    variable origin
    variable implant_gaps
    lappend implant_gaps [list [expr {$x1 + $origin}] [expr {$x2 + $origin}]]
}

proc pipit::band_spans {width gaps} {
    set spans {}
    set from 0
    foreach gap $gaps {
        if {[llength $gap] != 2 || ![string is double -strict [lindex $gap 0]] || ![string is double -strict [lindex $gap 1]]} {
            error "implant gap '$gap' is not two x values"
        }
    }
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap x1 x2
        if {$x1 < $from - 1e-9 || $x2 <= $x1 || $x2 > $width + 1e-9} {
            error "implant gap $x1 to $x2 overlaps another or leaves the cell"
        }
        if {$x1 > $from + 1e-9} {
            lappend spans [list $from $x1]
        }
        set from $x2
    }
    if {$from < $width - 1e-9} {
        lappend spans [list $from $width]
    }
    return $spans
}

# A tap column keeps the bands' strips along the rails and takes the other
# implant over each tap, 0.38 um clear of the bands at the corners.
proc pipit::implants {} {
    variable width
    variable implant_gaps
    set bands {NSDM {{-0.19 1.01}} PSDM {{1.36 2.91}} HVTP {{1.25 2.72}}}
    set taps {NSDM {{-0.19 0.19} {1.40 2.53}} PSDM {{0.19 0.97} {2.53 2.91}} HVTP {{1.25 2.72}}}
    foreach layer {NSDM PSDM HVTP} {
        set boxes {}
        foreach span [band_spans $width $implant_gaps] {
            lassign $span x1 x2
            foreach rows [dict get $bands $layer] {
                lassign $rows y1 y2
                lappend boxes [lambda $x1 $y1 $x2 $y2]
            }
        }
        foreach gap $implant_gaps {
            lassign $gap x1 x2
            foreach rows [dict get $taps $layer] {
                lassign $rows y1 y2
                lappend boxes [lambda $x1 $y1 $x2 $y2]
            }
        }
        magic::property MASKHINTS_$layer [join $boxes]
    }
}

# One box of nitride poly cut that joins the contacts' own, where they would
# otherwise leave slivers under the 0.27 um width and spacing.
proc pipit::npc {x1 y1 x2 y2} {
    magic::property MASKHINTS_NPC [lambda $x1 $y1 $x2 $y2]
}

proc pipit::drc_report {} {
    magic::select top cell
    magic::drc check
    magic::drc catchup
    set count [lindex [magic::drc list count total] 0]
    if {$count eq ""} { set count 0 }
    puts "drc $count"
    foreach {why boxes} [magic::drc listall why] {
        foreach item $boxes {
            set um {}
            foreach value $item { lappend um [format %.3f [expr {$value * 0.005}]] }
            puts "  $why at $um"
        }
    }
    return $count
}

# Writes the .mag, the GDS and the LEF under build.
proc pipit::finish {build} {
    variable cell
    set build [file normalize $build]
    foreach dir {mag gds lef} { file mkdir [file join $build $dir] }
    set here [pwd]
    cd [file join $build mag]
    magic::select top cell
    magic::save $cell
    cd $here
    magic::gds write [file join $build gds $cell.gds]
    magic::lef write [file join $build lef $cell.lef]
}
