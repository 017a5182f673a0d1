namespace eval pipit::feol {
    variable required {poly.4 poly.7 poly.8}   ;# declared only when the front-end section runs
}

# DECK
# The kit's sky130A.lydrc sets FEOL to false. Its front-end section holds
# poly.7, which signoff's sky130A_mr.drc lacks, so a copy with the switch on
# is run from a temporary folder outside the project and removed after.
proc pipit::feol::switched_on {text} {
    set count [regsub -all -line {^FEOL(\s*)=(\s*)false\M} $text {FEOL\1=\2true} text]
    if {$count != 1} {
        error "the deck has $count lines 'FEOL = false', not one"
    }
    return $text
}

# REPORT
# Top cell, declared categories, and the category and first value of each
# item of a KLayout report database.
proc pipit::feol::read_report {text} {
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>(.*)</report-database>\s*$} $text -> body]} {
        error "not a KLayout report database"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> top]} {
        error "the report names no top cell"
    }
    if {![regexp {<categories>(.*)</categories>\s*<cells>} $body -> categories_text]} {
        error "the report has no categories section"
    }
    set categories [regexp -all -inline {<name>([^<]*)</name>} $categories_text]
    set declared {}
    foreach {- name} $categories {
        lappend declared $name
    }
    if {[regexp {<items/>} $body]} {
        set items_text ""
    } elseif {![regexp {<items>(.*)</items>} $body -> items_text]} {
        error "the report has no items section"
    }
    set opened [regexp -all {<item>} $items_text]
    set closed [regexp -all {</item>} $items_text]
    if {$opened != $closed} {
        error "the report's items section is cut off ($opened items opened, $closed closed)"
    }
    set found {}
    foreach item [regexp -all -inline {<item>.*?</item>} $items_text] {
        if {![regexp {<category>'?([^<']+)'?</category>} $item -> category]} {
            error "an item of the report has no category"
        }
        if {$category ni $declared} {
            error "an item of the report is in category '$category', which the report does not declare"
        }
        if {![regexp {<value>([^<]*)</value>} $item -> value]} {
            error "an item of the report in category '$category' has no value"
        }
        lappend found [list $category $value]
    }
    if {[llength $found] != $opened} {
        error "the report's items could not all be read"
    }
    return [dict create top $top declared $declared items $found]
}

# Count of items a category, in the order first met, and the verdict lines
# for one cell.
proc pipit::feol::judge {report cell} {
    variable required
    if {[dict get $report top] ne $cell} {
        error "the report is of cell '[dict get $report top]', not '$cell'"
    }
    foreach name $required {
        if {$name ni [dict get $report declared]} {
            error "the report declares no category $name, so the front-end rules did not run"
        }
    }
    set counts [dict create]
    set first [dict create]
    foreach item [dict get $report items] {
        lassign $item category value
        dict incr counts $category
        if {![dict exists $first $category]} {
            dict set first $category $value
        }
    }
    set lines {}
    dict for {category count} $counts {
        lappend lines "$cell $category: $count, first at [dict get $first $category]"
    }
    set total [llength [dict get $report items]]
    if {$total} {
        lappend lines "FAIL $cell: $total items in the kit's deck with front-end rules"
    } else {
        lappend lines "PASS $cell: no item in [llength [dict get $report declared]] categories of the kit's deck with front-end rules"
    }
    return [list [expr {$total == 0}] $lines]
}

proc pipit::feol::read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# RUN
proc pipit::feol::check {deck report_dir gds} {
    foreach path [list $deck $gds] {
        if {![file isfile $path]} {
            error "no file $path"
        }
    }
    if {[auto_execok klayout] eq ""} {
        error "klayout is not installed"
    }
    set cell [file rootname [file tail $gds]]
    file mkdir $report_dir
    set report [file join $report_dir $cell.lyrdb]
    file delete -force $report
    set copy_channel [file tempfile copy [file join [pipit::feol::temp_dir] pipit_feol_XXXXXX.lydrc]]
    try {
        puts -nonewline $copy_channel [switched_on [read_file $deck]]
        close $copy_channel
        set log [file join $report_dir $cell.klayout.txt]
        if {[catch {exec klayout -b -rd input=[file normalize $gds] -rd report=[file normalize $report] -r $copy > $log 2>@1} message]} {
            error "klayout stopped on $gds: $message (log $log)"
        }
    } finally {
        catch {close $copy_channel}
        file delete -force $copy
    }
    if {![file isfile $report]} {
        error "klayout wrote no report for $gds"
    }
    return [judge [read_report [read_file $report]] $cell]
}

proc pipit::feol::temp_dir {} {
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        return $::env(TMPDIR)
    }
    return /tmp
}

# tclsh layout/feol_check.tcl DECK REPORT_DIR CELL.gds
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh layout/feol_check.tcl DECK REPORT_DIR CELL.gds"
        exit 2
    }
    lassign $argv deck report_dir gds
    if {[catch {pipit::feol::check $deck $report_dir $gds} result]} {
        puts "front-end check failed: $result"
        exit 1
    }
    lassign $result passed lines
    puts [join $lines \n]
    if {!$passed} {
        puts "front-end check failed"
        exit 1
    }
}
