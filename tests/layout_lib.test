package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] layout lib.tcl]

# ON_GRID

test layout_lib-on_grid-at-grid {a value on the 0.005 um grid comes back} -body {
    pipit::on_grid 0.005
} -result 0.005

test layout_lib-on_grid-negative {negative values are on the grid too} -body {
    pipit::on_grid -0.005
} -result -0.005

test layout_lib-on_grid-exponent {exponent notation is read as microns} -body {
    pipit::on_grid 5e-3
} -result 0.005

test layout_lib-on_grid-snaps {the returned value is the grid point} -body {
    expr {abs([pipit::on_grid 9.665] - 9.665) < 1e-9}
} -result 1

test layout_lib-on_grid-just-past-grid {0.001 um off a grid point is refused} -body {
    pipit::on_grid 0.361
} -returnCodes error -match glob -result {0.361 um is off the 0.005 um grid}

test layout_lib-on_grid-half-step {half a grid step is refused} -body {
    pipit::on_grid 0.0025
} -returnCodes error -match glob -result {*off the 0.005 um grid}

# Tcl reads an integer with a leading zero as octal, so 010 would become 8 um.
# Either 10 um or an error is acceptable.
test layout_lib-on_grid-leading-zero {010 is not read as 8 um} -body {
    set code [catch {pipit::on_grid 010} value]
    expr {$code == 1 || $value == 10}
} -result 1

test layout_lib-on_grid-empty {an empty value is refused} -body {
    pipit::on_grid ""
} -returnCodes error -match glob -result {not a number: ''}

test layout_lib-on_grid-word {a word is refused} -body {
    pipit::on_grid abc
} -returnCodes error -match glob -result {not a number: 'abc'}

test layout_lib-on_grid-two-points {1.0.0 is refused} -body {
    pipit::on_grid 1.0.0
} -returnCodes error -match glob -result {not a number: '1.0.0'}

test layout_lib-on_grid-list {a list of two values is refused} -body {
    pipit::on_grid {0.1 0.2}
} -returnCodes error -match glob -result {not a number: '0.1 0.2'}

test layout_lib-on_grid-infinite {Inf is refused} -body {
    pipit::on_grid Inf
} -returnCodes error -match glob -result *

test layout_lib-on_grid-not-a-number {NaN is refused} -body {
    pipit::on_grid NaN
} -returnCodes error -match glob -result *

test layout_lib-on_grid-missing {a missing value is refused} -body {
    pipit::on_grid
} -returnCodes error -match glob -result {wrong # args*}

# SITES

test layout_lib-sites-at-limit {9.66 um is 21 sites} -body {
    pipit::sites 9.66
} -result 21

test layout_lib-sites-just-past-limit {9.665 um is not a whole number of sites} -body {
    pipit::sites 9.665
} -returnCodes error -match glob -result {width 9.665* um is not a whole number of 0.46 um sites}

test layout_lib-sites-at-lower-limit {9.20 um is 20 sites} -body {
    pipit::sites 9.20
} -result 20

test layout_lib-sites-just-past-lower-limit {9.205 um is not a whole number of sites} -body {
    pipit::sites 9.205
} -returnCodes error -match glob -result {width 9.205* um is not a whole number of 0.46 um sites}

test layout_lib-sites-one {one site is the smallest cell} -body {
    pipit::sites 0.46
} -result 1

test layout_lib-sites-half {half a site is refused} -body {
    pipit::sites 0.23
} -returnCodes error -match glob -result {*not a whole number of 0.46 um sites}

test layout_lib-sites-zero {a zero width is refused} -body {
    pipit::sites 0
} -returnCodes error -match glob -result {*not a whole number of 0.46 um sites}

test layout_lib-sites-negative {a negative whole number of sites is refused} -body {
    pipit::sites -0.46
} -returnCodes error -match glob -result {*not a whole number of 0.46 um sites}

test layout_lib-sites-off-grid {an off-grid width is refused} -body {
    pipit::sites 9.661
} -returnCodes error -match glob -result {9.661 um is off the 0.005 um grid}

test layout_lib-sites-empty {an empty width is refused} -body {
    pipit::sites ""
} -returnCodes error -match glob -result {not a number: ''}

test layout_lib-sites-word {a word is refused} -body {
    pipit::sites abc
} -returnCodes error -match glob -result {not a number: 'abc'}

test layout_lib-sites-two-points {1.0.0 is refused} -body {
    pipit::sites 1.0.0
} -returnCodes error -match glob -result {not a number: '1.0.0'}

test layout_lib-sites-list {a list of two widths is refused} -body {
    pipit::sites {9.66 9.20}
} -returnCodes error -match glob -result {not a number: '9.66 9.20'}

# CHECK_FET

test layout_lib-check_fet-n-at-limit {an n device of 0.36 um passes} -body {
    pipit::check_fet n 0.36 0.15
} -result {0.36 0.15}

test layout_lib-check_fet-n-just-past-limit {an n device of 0.355 um is refused} -body {
    pipit::check_fet n 0.355 0.15
} -returnCodes error -match glob -result {n device width 0.355* um is below 0.36 um}

test layout_lib-check_fet-p-at-limit {a p device of 0.42 um passes} -body {
    pipit::check_fet p 0.42 0.15
} -result {0.42 0.15}

test layout_lib-check_fet-p-just-past-limit {a p device of 0.415 um is refused} -body {
    pipit::check_fet p 0.415 0.15
} -returnCodes error -match glob -result {p device width 0.415* um is below 0.42 um}

test layout_lib-check_fet-p-at-n-limit {a p device is held to its own limit} -body {
    pipit::check_fet p 0.36 0.15
} -returnCodes error -match glob -result {p device width 0.36* um is below 0.42 um}

test layout_lib-check_fet-long-gate {a gate of 0.155 um is refused} -body {
    pipit::check_fet n 0.36 0.155
} -returnCodes error -match glob -result {gate length 0.155* um is not 0.15 um}

test layout_lib-check_fet-short-gate {a gate of 0.145 um is refused} -body {
    pipit::check_fet p 0.42 0.145
} -returnCodes error -match glob -result {gate length 0.145* um is not 0.15 um}

test layout_lib-check_fet-unknown-kind {an unknown kind is refused} -body {
    pipit::check_fet x 0.36 0.15
} -returnCodes error -match glob -result {unknown device kind 'x'}

test layout_lib-check_fet-capital-kind {kinds are lower case} -body {
    pipit::check_fet N 0.36 0.15
} -returnCodes error -match glob -result {unknown device kind 'N'}

test layout_lib-check_fet-empty-kind {an empty kind is refused} -body {
    pipit::check_fet "" 0.36 0.15
} -returnCodes error -match glob -result {unknown device kind ''}

test layout_lib-check_fet-off-grid {an off-grid width is refused} -body {
    pipit::check_fet n 0.361 0.15
} -returnCodes error -match glob -result {0.361 um is off the 0.005 um grid}

test layout_lib-check_fet-empty-width {an empty width is refused} -body {
    pipit::check_fet n "" 0.15
} -returnCodes error -match glob -result {not a number: ''}

test layout_lib-check_fet-word-width {a word for the width is refused} -body {
    pipit::check_fet p abc 0.15
} -returnCodes error -match glob -result {not a number: 'abc'}

test layout_lib-check_fet-garbled-length {1.0.0 for the length is refused} -body {
    pipit::check_fet n 0.36 1.0.0
} -returnCodes error -match glob -result {not a number: '1.0.0'}

test layout_lib-check_fet-missing-length {a call without the length is refused} -body {
    pipit::check_fet n 0.36
} -returnCodes error -match glob -result {wrong # args*}

test layout_lib-check_fet-one-list {the three values as one list are refused} -body {
    pipit::check_fet {n 0.36 0.15}
} -returnCodes error -match glob -result {wrong # args*}

# CHECK_LAYER

test layout_lib-check_layer-allowed {every cell layer passes} -body {
    lmap layer {ndiff pdiff scnfet scpfethvt ndiffc pdiffc poly polycont locali viali metal1 nwell pwell} {
        pipit::check_layer $layer
    }
} -result {ndiff pdiff scnfet scpfethvt ndiffc pdiffc poly polycont locali viali metal1 nwell pwell}

test layout_lib-check_layer-metal2 {metal2 is refused} -body {
    pipit::check_layer metal2
} -returnCodes error -match glob -result {layer 'metal2' is not allowed in a cell}

test layout_lib-check_layer-via1 {via1 is refused} -body {
    pipit::check_layer via1
} -returnCodes error -match glob -result {layer 'via1' is not allowed in a cell}

test layout_lib-check_layer-short-name {the short name met1 is refused} -body {
    pipit::check_layer met1
} -returnCodes error -match glob -result {layer 'met1' is not allowed in a cell}

test layout_lib-check_layer-capital {layer names are lower case} -body {
    pipit::check_layer Metal1
} -returnCodes error -match glob -result {layer 'Metal1' is not allowed in a cell}

test layout_lib-check_layer-empty {an empty layer is refused} -body {
    pipit::check_layer ""
} -returnCodes error -match glob -result {layer '' is not allowed in a cell}

test layout_lib-check_layer-list {two layers as one list are refused} -body {
    pipit::check_layer {metal1 poly}
} -returnCodes error -match glob -result {layer 'metal1 poly' is not allowed in a cell}

test layout_lib-check_layer-missing {a missing layer is refused} -body {
    pipit::check_layer
} -returnCodes error -match glob -result {wrong # args*}

# PIN_POINTS
# The box 0.145 0.085 0.315 0.255 holds the mcon on the crossing at 0.23 0.17
# with no margin, so each test below moves one edge in by 0.005.

test layout_lib-pin_points-at-limit {an mcon that exactly fills the box passes} -body {
    pipit::pin_points 0.145 0.085 0.315 0.255
} -result {{0.230 0.170}}

test layout_lib-pin_points-left-just-past-limit {left edge 0.005 short} -body {
    pipit::pin_points 0.15 0.085 0.315 0.255
} -returnCodes error -match glob -result {pin box 0.15 0.085 0.315 0.255 holds no track crossing}

test layout_lib-pin_points-right-just-past-limit {right edge 0.005 short} -body {
    pipit::pin_points 0.145 0.085 0.31 0.255
} -returnCodes error -match glob -result {*holds no track crossing}

test layout_lib-pin_points-bottom-just-past-limit {bottom edge 0.005 short} -body {
    pipit::pin_points 0.145 0.09 0.315 0.255
} -returnCodes error -match glob -result {*holds no track crossing}

test layout_lib-pin_points-top-just-past-limit {top edge 0.005 short} -body {
    pipit::pin_points 0.145 0.085 0.315 0.25
} -returnCodes error -match glob -result {*holds no track crossing}

test layout_lib-pin_points-two-columns {a box across two x tracks} -body {
    pipit::pin_points 0.145 0.085 0.775 0.255
} -result {{0.230 0.170} {0.690 0.170}}

test layout_lib-pin_points-reversed-corners {the same box from its other corners} -body {
    pipit::pin_points 0.775 0.255 0.145 0.085
} -result {{0.230 0.170} {0.690 0.170}}

test layout_lib-pin_points-two-by-two {a box across two tracks each way} -body {
    pipit::pin_points 0.145 0.085 0.775 0.595
} -result {{0.230 0.170} {0.230 0.510} {0.690 0.170} {0.690 0.510}}

test layout_lib-pin_points-column {the D pin of pipit_dedff_1} -body {
    pipit::pin_points 1.985 0.255 2.155 2.425
} -result {{2.070 0.510} {2.070 0.850} {2.070 1.190} {2.070 1.530} {2.070 1.870} {2.070 2.210}}

test layout_lib-pin_points-between-tracks {a box between crossings is refused} -body {
    pipit::pin_points 0.3 0.3 0.6 0.4
} -returnCodes error -match glob -result {*holds no track crossing}

test layout_lib-pin_points-zero-width {a box of zero width is empty} -body {
    pipit::pin_points 0.145 0.085 0.145 0.255
} -returnCodes error -match glob -result {pin box 0.145 0.085 0.145 0.255 is empty}

test layout_lib-pin_points-zero-height {a box of zero height is empty} -body {
    pipit::pin_points 0.145 0.255 0.315 0.255
} -returnCodes error -match glob -result {*is empty}

test layout_lib-pin_points-off-grid {an off-grid edge is refused} -body {
    pipit::pin_points 0.146 0.085 0.315 0.255
} -returnCodes error -match glob -result {0.146 um is off the 0.005 um grid}

test layout_lib-pin_points-empty {an empty coordinate is refused} -body {
    pipit::pin_points 0.145 "" 0.315 0.255
} -returnCodes error -match glob -result {not a number: ''}

test layout_lib-pin_points-word {a word for a coordinate is refused} -body {
    pipit::pin_points 0.145 0.085 abc 0.255
} -returnCodes error -match glob -result {not a number: 'abc'}

test layout_lib-pin_points-two-points {1.0.0 for a coordinate is refused} -body {
    pipit::pin_points 0.145 0.085 0.315 1.0.0
} -returnCodes error -match glob -result {not a number: '1.0.0'}

test layout_lib-pin_points-three-values {a box of three values is refused} -body {
    pipit::pin_points 0.145 0.085 0.315
} -returnCodes error -match glob -result {wrong # args*}

test layout_lib-pin_points-one-list {the box as one list is refused} -body {
    pipit::pin_points {0.145 0.085 0.315 0.255}
} -returnCodes error -match glob -result {wrong # args*}

# LAMBDA

test layout_lib-lambda-at-unit {0.01 um is one unit} -body {
    pipit::lambda 0.01
} -result 1

test layout_lib-lambda-box {a whole cell box converts in order} -body {
    pipit::lambda 0 -0.19 9.66 2.72
} -result {0 -19 966 272}

test layout_lib-lambda-just-past-grid {0.001 um off the grid is refused} -body {
    pipit::lambda 0.011
} -returnCodes error -match glob -result {0.011 um is off the 0.005 um grid}

test layout_lib-lambda-one-bad-value {one off-grid value fails the whole call} -body {
    pipit::lambda 0 0 9.663 2.72
} -returnCodes error -match glob -result {9.663 um is off the 0.005 um grid}

# 0.005 um is on the layout grid but is half a 0.01 um unit, so a silent
# round here moves the edge by 0.005 um.
test layout_lib-lambda-half-unit {half a unit is refused} -body {
    pipit::lambda 0.685
} -returnCodes error -match glob -result *

test layout_lib-lambda-empty {an empty value is refused} -body {
    pipit::lambda ""
} -returnCodes error -match glob -result {not a number: ''}

test layout_lib-lambda-word {a word is refused} -body {
    pipit::lambda abc
} -returnCodes error -match glob -result {not a number: 'abc'}

test layout_lib-lambda-two-points {1.0.0 is refused} -body {
    pipit::lambda 0 1.0.0
} -returnCodes error -match glob -result {not a number: '1.0.0'}

test layout_lib-lambda-list {a box passed as one list is refused} -body {
    pipit::lambda {0 0 9.66 2.72}
} -returnCodes error -match glob -result {not a number: '0 0 9.66 2.72'}

# IMPLANT BANDS

test layout_lib-band_spans-none {no tap column leaves one band} -body {
    pipit::band_spans 9.2 {}
} -result {{0 9.2}}

test layout_lib-band_spans-one {a tap column splits the band} -body {
    pipit::band_spans 6.0 {{2.30 2.76}}
} -result {{0 2.30} {2.76 6.0}}

test layout_lib-band_spans-two-in-order {two columns given left first} -body {
    pipit::band_spans 6.0 {{1.0 1.46} {3.0 3.46}}
} -result {{0 1.0} {1.46 3.0} {3.46 6.0}}

test layout_lib-band_spans-two-reversed {two columns given right first give the same bands} -body {
    pipit::band_spans 6.0 {{3.0 3.46} {1.0 1.46}}
} -result {{0 1.0} {1.46 3.0} {3.46 6.0}}

test layout_lib-band_spans-at-edge {a column at the right edge leaves no band after it} -body {
    pipit::band_spans 2.76 {{2.30 2.76}}
} -result {{0 2.30}}

test layout_lib-band_spans-just-past-edge {a column 0.005 um past the cell is refused} -body {
    pipit::band_spans 2.76 {{2.305 2.765}}
} -returnCodes error -match glob -result {implant gap 2.305 to 2.765 overlaps another or leaves the cell}

test layout_lib-band_spans-overlap {overlapping columns are refused} -body {
    pipit::band_spans 6.0 {{1.0 1.46} {1.40 1.86}}
} -returnCodes error -match glob -result {implant gap 1.40 to 1.86 overlaps another*}

test layout_lib-band_spans-reversed-gap {a column that ends before it starts is refused} -body {
    pipit::band_spans 6.0 {{1.46 1.0}}
} -returnCodes error -match glob -result {implant gap 1.46 to 1.0*}

test layout_lib-band_spans-garbled {a column of one value is refused} -body {
    pipit::band_spans 6.0 {{1.0}}
} -returnCodes error -result {implant gap '1.0' is not two x values}

test layout_lib-band_spans-word {a column with a word for an edge is refused} -body {
    pipit::band_spans 6.0 {{1.0 wide}}
} -returnCodes error -result {implant gap '1.0 wide' is not two x values}

test layout_lib-diff-unknown-kind {a diffusion of an unknown kind is refused} -body {
    pipit::diff q 0 1 0.42
} -returnCodes error -result {unknown device kind 'q'}

cleanupTests
