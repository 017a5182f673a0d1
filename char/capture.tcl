# SLEW GRID
# Shared by the hold and reset searches and the topology study's capture grid.
namespace eval pipit::capture {
    variable slews {0.01e-9 0.5e-9 1.5e-9}     ;# 20 to 80%
    variable ramp_share 0.6                     ;# 20 to 80% of a linear ramp
}

proc pipit::capture::ramp {slew} {
    variable ramp_share
    if {![string is double -strict $slew] || $slew <= 0} {
        error "a slew is a positive number, not '$slew'"
    }
    return [expr {$slew / $ramp_share}]
}

proc pipit::capture::slew_label {seconds} {
    return [format %dps [expr {round($seconds * 1e12)}]]
}
