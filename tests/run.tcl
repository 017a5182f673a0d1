set test_dir [file dirname [file normalize [info script]]]
set misses_file [file join $test_dir known-misses]
set status 0

# KNOWN MISSES
set known_misses {}
if {![file isfile $misses_file]} {
    puts "missing $misses_file"
    set status 1
} else {
    set handle [open $misses_file r]
    set line_number 0
    while {[gets $handle line] >= 0} {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {\s} $line]} {
            puts "known-misses line $line_number is not a single test name: $line"
            set status 1
            continue
        }
        lappend known_misses $line
    }
    close $handle
}

# ACCOUNTING
# Every test is classed by which tcltest counter moved while it ran, so a test
# that is skipped for a constraint is caught rather than lost from the totals.
array set outcome {}
set test_order {}

proc note_start {child} {
    set ::counts_before [$child eval {array get ::tcltest::numTests}]
}

proc note_end {child name} {
    array set before $::counts_before
    array set after [$child eval {array get ::tcltest::numTests}]
    foreach counter {Failed Skipped Passed} {
        if {$after($counter) > $before($counter)} {
            if {[info exists ::outcome($name)]} {
                puts "test name used twice: $name"
                set ::status 1
            }
            lappend ::test_order [list $name $counter]
            set ::outcome($name) $counter
            return
        }
    }
}

proc refuse_exit {args} {
    error "a test file called exit"
}

# RUN EACH FILE
set test_files [lsort [glob -nocomplain -directory $test_dir -types f *.test]]
if {![llength $test_files]} {
    puts "no test files in $test_dir"
    set status 1
}

foreach path $test_files {
    set before_file [llength $test_order]
    set child [interp create]
    $child eval {rename exit {}}
    interp alias $child exit {} refuse_exit
    interp alias $child ::note_start {} note_start $child
    interp alias $child ::note_end {} note_end $child
    $child eval {
        set argv {}
        set argc 0
        package require tcltest 2.5
        tcltest::configure -verbose {body error}
        # Hold back the per-file summary and counter reset in cleanupTests,
        # as runAllTests does, so the counters still hold after the file.
        set ::tcltest::testSingleFile false
        trace add execution ::tcltest::test enter {apply {{command op} {
            note_start
        }}}
        trace add execution ::tcltest::test leave {apply {{command code result op} {
            note_end [lindex $command 1]
        }}}
    }

    set name [file tail $path]
    if {[catch {$child eval [list source $path]} message]} {
        puts "$name did not run to the end: $message"
        set status 1
    }

    array set totals [$child eval {array get ::tcltest::numTests}]
    set noted [expr {[llength $test_order] - $before_file}]
    if {$totals(Total) != $noted} {
        puts "$name: tcltest counted $totals(Total) tests, the runner saw $noted"
        set status 1
    }
    if {$noted == 0} {
        puts "$name ran no tests"
        set status 1
    }
    interp delete $child
}

# REPORT
set passed 0
set failed 0
set listed_failures {}
foreach entry $test_order {
    lassign $entry test counter
    switch -- $counter {
        Passed {
            incr passed
        }
        Skipped {
            incr failed
            puts "skipped: $test"
            set status 1
        }
        Failed {
            incr failed
            if {$test in $known_misses} {
                lappend listed_failures $test
            } else {
                puts "failed: $test"
                set status 1
            }
        }
    }
}

foreach test $listed_failures {
    puts "known miss: $test"
}
foreach test $known_misses {
    if {![info exists outcome($test)]} {
        puts "known miss did not run: $test"
        set status 1
    } elseif {$outcome($test) eq "Passed"} {
        puts "fixed: $test"
    }
}

if {$passed + $failed == 0} {
    set status 1
}
puts "$passed passed, $failed failed"
exit $status
