namespace eval pipit::spice {
    variable processes 0
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable models reduced     ;# or full
    variable model_folder [file normalize [file join [file dirname [info script]] .. build models]]
}

# MODEL HEADER
# The reduced source is the cut of the combined library that
# char/models.tcl writes for the process corner, included by absolute
# path because every deck runs in a folder of its own. The full source is
# the same section of the combined library that signoff's own header
# includes.
proc pipit::spice::header {process vdd temp} {
    variable models
    variable model_folder
    if {$process ni {tt ss ff sf fs}} {
        error "unknown process corner '$process'"
    }
    foreach value [list $vdd $temp] {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    switch -- $models {
        reduced {
            set path [file join $model_folder $process.spice]
            if {![file isfile $path]} {
                error "no model file $path; `make build/models/$process.spice` writes it"
            }
            set source ".include $path"
        }
        full {
            if {![info exists ::env(PDK_ROOT)]} {
                error "PDK_ROOT is not set"
            }
            set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
            if {![file isfile $library]} {
                error "no model library at $library"
            }
            set source ".lib $library $process"
        }
        default {
            error "unknown model source '$models', not reduced or full"
        }
    }
    return [join [list \
        "* $process ${vdd} V ${temp} C" \
        $source \
        ".temp $temp" \
        ".param vdd=$vdd"] \n]
}

# CORNERS
# The corners of the locked limits, by name.
proc pipit::spice::corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)_(n?)([0-9]+)C_([0-9])v([0-9]+)$} $name -> process minus temp volts hundredths]} {
        error "corner name '$name' is not of the form tt_025C_1v80"
    }
    set temp [scan $temp %d]
    if {$minus eq "n"} {
        set temp [expr {-$temp}]
    }
    return [dict create name $name process $process vdd "$volts.$hundredths" temp $temp]
}

# FILES
proc pipit::spice::slurp {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    return $text
}

proc pipit::spice::spill {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# RUN
# One ngspice process per deck, on one thread, in its own folder.
proc pipit::spice::prepare {folder deck} {
    variable processes
    file mkdir $folder
    spill [file join $folder deck.sp] $deck
    spill [file join $folder .spiceinit] "set num_threads=1"
    incr processes
}

proc pipit::spice::run {folder deck} {
    prepare $folder $deck
    set here [pwd]
    cd $folder
    # stderr to a file of its own: written unbuffered into the same file as
    # the buffered stdout, it could land inside a figure line
    set code [catch {exec ngspice -b deck.sp > ngspice.txt 2> ngspice.err} message]
    cd $here

    set output ""
    foreach name {ngspice.txt ngspice.err} {
        set log [file join $folder $name]
        if {[file isfile $log]} {
            append output [slurp $log] \n
        }
    }
    if {$code} {
        error "ngspice failed in $folder: [string trim $message]"
    }
    return $output
}

# SESSION
# One ngspice process on a deck without a control block, driven a step at a
# time through a pipe, so that each step can follow the verdicts before it.
# Everything ngspice prints goes to ngspice.txt in the folder.
proc pipit::spice::open_session {folder deck} {
    prepare $folder $deck
    set here [pwd]
    cd $folder
    set code [catch {open "|ngspice -p deck.sp 2> ngspice.err" r+} channel]
    cd $here
    if {$code} {
        error "ngspice did not start in $folder: $channel"
    }
    fconfigure $channel -buffering line -translation lf
    set log [open [file join $folder ngspice.txt] w]
    return [dict create channel $channel log $log folder $folder count 0 checked 0]
}

# Sends a step's commands and returns what ngspice printed for them, up to
# an echoed mark. An ngspice that ends early, or an error on its stderr,
# fails the step.
proc pipit::spice::command {session_name lines} {
    upvar 1 $session_name session
    dict incr session count
    set mark "@@end[dict get $session count]"
    set channel [dict get $session channel]
    foreach line $lines {
        puts $channel $line
    }
    puts $channel "echo $mark"
    flush $channel

    set output {}
    set done 0
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
        if {$line eq $mark} {
            set done 1
            break
        }
        lappend output $line
    }
    flush [dict get $session log]
    set errors [file join [dict get $session folder] ngspice.err]
    set problems {}
    if {[file isfile $errors]} {
        set text [slurp $errors]
        set fresh [string range $text [dict get $session checked] end]
        dict set session checked [string length $text]
        foreach line [split $fresh \n] {
            if {[regexp {^\s*Error\M} $line] || [regexp -nocase {simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
                lappend problems "ngspice: [string trim $line]"
            }
        }
    }
    if {!$done} {
        lappend problems "ngspice ended before step [dict get $session count] was done in [dict get $session folder]"
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return [join $output \n]
}

proc pipit::spice::close_session {session} {
    set channel [dict get $session channel]
    catch {
        puts $channel quit
        flush $channel
    }
    while {[gets $channel line] >= 0} {
        puts [dict get $session log] $line
    }
    close [dict get $session log]
    if {[catch {close $channel} message]} {
        error "ngspice failed in [dict get $session folder]: [string trim $message]"
    }
}

# BLOCKS
# A block of a deck runs from its first line to the next blank line. A
# block whose first line ends in a tag in brackets, such as [dfxtp1], is
# kept only when that tag is wanted, so one deck can run a part of its cells
# or points. Every tag must be one of 'known'.
proc pipit::spice::blocks {text wanted known} {
    foreach tag $wanted {
        if {$tag ni $known} {
            error "unknown block '$tag', not one of: [join $known {, }]"
        }
    }
    set kept {}
    set keep 1
    set first 1
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            set keep 1
            set first 1
        } elseif {$first} {
            set first 0
            if {[regexp {\[([A-Za-z0-9_]+)\]\s*$} $line -> tag]} {
                if {$tag ni $known} {
                    error "the deck has a block for an unknown tag '$tag': $line"
                }
                set keep [expr {$tag in $wanted}]
            }
        }
        if {$keep} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

# ngspice prints one row count for each analysis it finishes.
proc pipit::spice::analyses {output} {
    return [regexp -all -line {^No\. of Data Rows} $output]
}

# Each measure followed by the echo that the reader looks for.
proc pipit::spice::echoed {commands} {
    set lines {}
    foreach command $commands {
        lappend lines $command
        set name [lindex $command 2]
        lappend lines "echo \"@ $name = \$&$name\""
    }
    return $lines
}

# READER
# Figures are echoed as '@ name = value'. ngspice exits 0 after a failed
# measure and echoes an empty value, so every expected name must be present
# and numeric, and any error line fails the run.
proc pipit::spice::parse {output names} {
    variable number
    if {[string trim $output] eq ""} {
        error "no ngspice output"
    }
    set values [dict create]
    set problems {}
    foreach line [split $output \n] {
        if {[regexp {^\s*Error\M} $line] || [regexp -nocase {simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
            lappend problems "ngspice: [string trim $line]"
            continue
        }
        if {![string match "@ *" $line]} continue
        if {![regexp "^@ (\[A-Za-z_\]\[A-Za-z0-9_\]*) = ($number)\\s*\$" $line -> name value]} {
            lappend problems "garbled line: $line"
            continue
        }
        if {[dict exists $values $name]} {
            lappend problems "figure printed twice: $name"
            continue
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            lappend problems "missing figure: $name"
        }
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $values
}

# OUTPUT
proc pipit::spice::figure {name value {format %.4g}} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "bad figure name '$name'"
    }
    if {![string is double -strict $value]} {
        error "figure $name is not a number: '$value'"
    }
    return "$name = [format $format $value]"
}

# Figures as our parts print them, one 'name = value' a line and nothing else.
proc pipit::spice::read_figures {text} {
    variable number
    set figures [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {![regexp "^(\[A-Za-z_\]\[A-Za-z0-9_\]*) = ($number)\$" $line -> name value]} {
            error "garbled figure line: $line"
        }
        if {[dict exists $figures $name]} {
            error "figure printed twice: $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc pipit::spice::need {figures name} {
    if {![dict exists $figures $name]} {
        error "missing figure $name"
    }
    return [dict get $figures $name]
}
