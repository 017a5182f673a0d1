namespace eval pipit::models {
    variable devices {
        sky130_fd_pr__nfet_01v8
        sky130_fd_pr__special_nfet_01v8
        sky130_fd_pr__pfet_01v8_hvt
        sky130_fd_pr__pfet_01v8
    }
    variable processes {tt ss ff sf fs}
    variable identifier {(?:^|[^A-Za-z0-9_.])([A-Za-z_][A-Za-z0-9_]*)}
}

# READING
proc pipit::models::lines {path} {
    if {![file isfile $path]} {
        error "no such file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return [split [string trimright $text \n] \n]
}

proc pipit::models::comment {line} {
    set trimmed [string trim $line]
    return [expr {$trimmed eq "" || [string index $trimmed 0] eq "*"}]
}

# The lines of one .lib section of a library file, between '.lib NAME'
# and its '.endl', with the line number of the first.
proc pipit::models::section {path name} {
    set lines [lines $path]
    set found {}
    set number 0
    foreach line $lines {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> label] && [string equal -nocase $label $name]} {
            lappend found $number
        }
        incr number
    }
    if {![llength $found]} {
        error "$path has no section '$name'"
    }
    if {[llength $found] > 1} {
        error "$path holds section '$name' [llength $found] times"
    }
    set first [expr {[lindex $found 0] + 1}]
    for {set end $first} {$end < [llength $lines]} {incr end} {
        if {[regexp -nocase {^\s*\.endl\M} [lindex $lines $end]]} {
            return [list [expr {$first + 1}] [lrange $lines $first [expr {$end - 1}]]]
        }
        if {[regexp -nocase {^\s*\.lib\s+\S+\s*$} [lindex $lines $end]]} {
            break
        }
    }
    error "section '$name' of $path has no .endl"
}

# STATEMENTS
# A statement is a line and its '+' continuations. Comment lines between
# a statement and a continuation belong to the statement, as SPICE drops
# them before joining. Returns chunks {kind number lines}, kind being
# statement or comment.
proc pipit::models::chunks {path lines first} {
    set chunks {}
    set current {}
    set pending {}
    set number $first
    foreach line $lines {
        if {[comment $line]} {
            if {![llength $pending]} {
                set pending_number $number
            }
            lappend pending $line
        } elseif {[string index [string trimleft $line] 0] eq "+"} {
            if {![llength $current]} {
                error "$path line $number: continuation without a statement"
            }
            lset current 2 [concat [lindex $current 2] $pending [list $line]]
            set pending {}
        } else {
            if {[llength $current]} {
                lappend chunks $current
            }
            if {[llength $pending]} {
                lappend chunks [list comment $pending_number $pending]
                set pending {}
            }
            set current [list statement $number [list $line]]
        }
        incr number
    }
    if {[llength $current]} {
        lappend chunks $current
    }
    if {[llength $pending]} {
        lappend chunks [list comment $pending_number $pending]
    }
    return $chunks
}

# The text of a statement with every comment taken out.
proc pipit::models::code {lines} {
    set kept {}
    foreach line $lines {
        if {[comment $line]} continue
        regsub {;.*$} $line "" line
        regsub {\s\$.*$} $line "" line
        lappend kept $line
    }
    return [join $kept " "]
}

proc pipit::models::references {lines} {
    variable identifier
    set names [dict create]
    foreach {- name} [regexp -all -inline $identifier [code $lines]] {
        dict set names [string tolower $name] 1
    }
    return $names
}

# Names that a .param statement assigns; expressions in braces and quotes
# are taken out first so that a comparison inside one cannot count.
proc pipit::models::assigned {text} {
    regsub -all {\{[^\}]*\}|'[^']*'|"[^"]*"} $text " " text
    set names {}
    foreach {- name} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=(?!=)} $text] {
        lappend names [string tolower $name]
    }
    return $names
}

proc pipit::models::include_path {from text} {
    if {![regexp {^\s*\S+\s+(?:"([^"]+)"|'([^']+)'|(\S+))} $text -> quoted single bare]} {
        error "unreadable include: $text"
    }
    set name [string cat $quoted $single $bare]
    return [file normalize [file join [file dirname $from] $name]]
}

# ITEMS
# Every definition that a section brings in, includes followed, in the
# order SPICE reads them: {kind names file number lines}, kind being
# param, model, subckt, func or option. Subcircuits are kept whole,
# comments and all; comments between top-level statements are dropped.
proc pipit::models::items {path {section ""} {depth 0}} {
    if {$depth > 20} {
        error "includes nested deeper than 20 at $path"
    }
    if {$section eq ""} {
        set first 1
        set lines [lines $path]
    } else {
        lassign [section $path $section] first lines
    }
    set items {}
    set block {}
    set level 0
    foreach chunk [chunks $path $lines $first] {
        lassign $chunk kind number text
        set where "$path line $number"
        if {$kind eq "comment"} {
            if {$level} {
                lappend block {*}$text
            }
            continue
        }
        set words [regexp -all -inline {\S+} [code $text]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {[llength $words] < 2} {
                error "$where: .subckt without a name"
            }
            if {!$level} {
                set block_name [string tolower [lindex $words 1]]
                set block_number $number
                set block {}
            }
            incr level
            lappend block {*}$text
            continue
        }
        if {$keyword eq ".ends"} {
            if {!$level} {
                error "$where: .ends without .subckt"
            }
            lappend block {*}$text
            incr level -1
            if {!$level} {
                lappend items [list subckt [list $block_name] $path $block_number $block]
            }
            continue
        }
        if {$level} {
            if {$keyword in {.include .inc .lib}} {
                error "$where: $keyword inside subcircuit $block_name"
            }
            lappend block {*}$text
            continue
        }
        switch -- $keyword {
            .param {
                set names [assigned [code $text]]
                if {![llength $names]} {
                    error "$where: .param that assigns nothing"
                }
                lappend items [list param $names $path $number $text]
            }
            .model {
                if {[llength $words] < 3} {
                    error "$where: unreadable .model"
                }
                regsub {\.[0-9]+$} [string tolower [lindex $words 1]] "" name
                lappend items [list model [list $name] $path $number $text]
            }
            .func {
                if {![regexp {^\s*\.func\s+([A-Za-z_][A-Za-z0-9_]*)} [code $text] -> name]} {
                    error "$where: unreadable .func"
                }
                lappend items [list func [list [string tolower $name]] $path $number $text]
            }
            .option - .options - .opt {
                lappend items [list option {} $path $number $text]
            }
            .include - .inc {
                set target [include_path $path [code $text]]
                if {![file isfile $target]} {
                    error "$where: include of a missing file $target"
                }
                lappend items {*}[items $target "" [expr {$depth + 1}]]
            }
            .lib {
                if {[llength $words] != 3} {
                    error "$where: a .lib section definition inside an included file"
                }
                set target [include_path $path [code $text]]
                if {![file isfile $target]} {
                    error "$where: .lib of a missing file $target"
                }
                lappend items {*}[items $target [lindex $words 2] [expr {$depth + 1}]]
            }
            default {
                error "$where: unknown statement '[lindex $words 0]'"
            }
        }
    }
    if {$level} {
        error "$path: subcircuit $block_name from line $block_number has no .ends"
    }
    return $items
}

# CUT
# The subcircuits of the devices, and every parameter, model, function
# and subcircuit whose name the kept text uses, to closure. Every
# option is kept. Returns the indices of the kept items in order.
proc pipit::models::keep {items devices} {
    set kept [dict create]
    set used [dict create]
    foreach device $devices {
        set found 0
        set index 0
        foreach item $items {
            lassign $item kind names
            if {$kind eq "subckt" && [lindex $names 0] eq [string tolower $device]} {
                dict set kept $index 1
                incr found
            }
            incr index
        }
        if {!$found} {
            error "device $device is not a subcircuit of the section"
        }
    }
    set index 0
    foreach item $items {
        if {[lindex $item 0] eq "option"} {
            dict set kept $index 1
        }
        incr index
    }
    set open [dict keys $kept]
    while {[llength $open]} {
        foreach index $open {
            set used [dict merge $used [references [lindex $items $index 4]]]
        }
        set open {}
        set index 0
        foreach item $items {
            if {![dict exists $kept $index]} {
                foreach name [lindex $item 1] {
                    if {[dict exists $used $name]} {
                        dict set kept $index 1
                        lappend open $index
                        break
                    }
                }
            }
            incr index
        }
    }
    return [lsort -integer [dict keys $kept]]
}

# The model file text. Each run of items from one file is headed by that
# file's name.
proc pipit::models::cut {library section devices} {
    set library [file normalize $library]
    set items [items $library $section]
    set root [file dirname [file dirname [file dirname $library]]]
    set lines [list \
        "* written by char/models.tcl from $library, section $section" \
        "* devices: [join $devices {, }]"]
    set last ""
    foreach index [keep $items $devices] {
        lassign [lindex $items $index] kind names path number text
        if {$path ne $last} {
            set name $path
            if {[string first $root/ $path] == 0} {
                set name [string range $path [string length $root/] end]
            }
            lappend lines "" "* $name"
            set last $path
        }
        lappend lines {*}$text
    }
    return "[join $lines \n]\n"
}

proc pipit::models::write {process output} {
    variable processes
    variable devices
    if {$process ni $processes} {
        error "unknown process corner '$process', not one of [join $processes {, }]"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [cut $library $process $devices]
    file mkdir [file dirname $output]
    set handle [open $output.part w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $output.part $output
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/models.tcl PROCESS OUTPUT"
        exit 1
    }
    if {[catch {pipit::models::write {*}$argv} message]} {
        puts stderr "char/models.tcl: $message"
        exit 1
    }
}
