#!/usr/bin/env tclsh
# Runs every tests/*.test file, or those matching the given globs, each in its own tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
set runner [file normalize [info script]]
cd $root

# child side
# A child runs one test file and appends one record per test to the results
# file as it goes, so a file that exits or crashes part way still reports.
namespace eval ::runner {}

proc ::runner::Record {record} {
    variable results
    set channel [open $results a]
    fconfigure $channel -encoding utf-8
    puts $channel [list $record]
    close $channel
}

# Each test's report is what tcltest adds to the output file while it runs.
proc ::runner::Output {} {
    variable output_file
    variable output_offset
    flush [tcltest::outputChannel]
    flush [tcltest::errorChannel]
    set channel [open $output_file r]
    fconfigure $channel -encoding utf-8
    seek $channel $output_offset
    set text [read $channel]
    set output_offset [tell $channel]
    close $channel
    return $text
}

proc ::runner::child {file results} {
    variable output_file [file normalize $results.out]
    variable output_offset 0
    set ::runner::results $results
    set ::argv {}
    set ::argc 0
    package require tcltest 2.5

    file mkdir build/tests/tcltest
    file delete -- $output_file
    tcltest::configure -tmpdir build/tests/tcltest -verbose {body error} \
        -outfile $output_file -errfile $output_file

    rename ::tcltest::test ::tcltest::RunnerTest
    proc ::tcltest::test {name args} {
        variable numTests
        set before [array get numTests]
        ::runner::Output
        set code [catch {uplevel 1 [list ::tcltest::RunnerTest $name {*}$args]} result options]
        set output [::runner::Output]
        set outcome ""
        foreach {counter word} {Failed fail Skipped skip Passed pass} {
            if {$numTests($counter) > [dict get $before $counter]} {
                set outcome $word
                break
            }
        }
        if {$code == 1 && $outcome eq ""} {
            set outcome fail
            append output "==== $name error in test command: $result\n"
        }
        if {$outcome ne ""} {
            ::runner::Record [list test $name $outcome $output]
        }
        return -options $options $result
    }

    set code [catch {uplevel #0 [list source -encoding utf-8 $file]} message options]
    if {$code == 1} {
        Record [list error [dict get $options -errorinfo]]
    } else {
        Record done
    }
    exit 0
}

if {[lindex $argv 0] eq "--child"} {
    ::runner::child {*}[lrange $argv 1 2]
}

# listed misses
proc ::runner::read_misses {path} {
    if {[catch {open $path r} channel]} {
        puts stderr "run.tcl: $path: cannot read the list of misses ($channel)"
        puts "0 passed, 1 failed"
        exit 2
    }
    set misses {}
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts stderr "run.tcl: $path line $number: expected a test name and a reason"
            puts "0 passed, 1 failed"
            exit 2
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# test files
set misses [::runner::read_misses tests/misses.txt]
# A pattern without glob characters is taken as a prefix, because the shell
# turns an unquoted sizes* into the sizes folder of the project root.
set patterns [expr {[llength $argv] ? $argv : {*}}]
set files {}
foreach pattern $patterns {
    regsub {^tests/} $pattern {} pattern
    regsub {\.test$} $pattern {} pattern
    set matches [glob -nocomplain -directory tests -- $pattern.test]
    if {[llength $matches] == 0 && ![regexp {[*?\[]} $pattern]} {
        set matches [glob -nocomplain -directory tests -- $pattern*.test]
    }
    foreach file $matches {
        if {$file ni $files} {
            lappend files $file
        }
    }
}
set files [lsort $files]
if {[llength $files] == 0} {
    puts stderr "run.tcl: no test file matches [join $patterns { or }] in tests/"
    puts "0 passed, 1 failed"
    exit 1
}

set scratch build/tests/runner
file mkdir $scratch
set passed 0
set failed 0
set skipped 0
set failures {}
set listed_failing {}
set listed_passing {}
set seen {}

foreach file $files {
    set results $scratch/[file rootname [file tail $file]].results
    set log $scratch/[file rootname [file tail $file]].log
    file delete -- $results
    set start [clock milliseconds]
    if {![catch {exec [info nameofexecutable] $runner --child $file $results >& $log} message]} {
        set message "exit status 0"
    }

    set records {}
    if {[file exists $results]} {
        set channel [open $results r]
        fconfigure $channel -encoding utf-8
        set text [read $channel]
        close $channel
        if {[catch {llength $text}]} {
            set text [list [list error "$results: garbled results file"]]
        }
        set records $text
    }

    set counts [dict create pass 0 fail 0 skip 0 miss 0]
    set finished 0
    foreach record $records {
        switch -- [lindex $record 0] {
            test {
                lassign $record kind name outcome output
                lappend seen $name
                set listed [dict exists $misses $name]
                if {$outcome eq "fail" && $listed} {
                    dict incr counts miss
                    lappend listed_failing "$name ($file): [dict get $misses $name]"
                    continue
                }
                if {$outcome eq "pass" && $listed} {
                    lappend listed_passing "$name ($file)"
                }
                dict incr counts $outcome
                if {$outcome eq "fail"} {
                    lappend failures "FAILED $name ($file)" $output
                }
            }
            error {
                dict incr counts fail
                lappend failures "FAILED $file (error while loading)" [lindex $record 1]
            }
            done {
                set finished 1
            }
        }
    }
    if {!$finished && ![string match {error *} [lindex $records end]]} {
        dict incr counts fail
        set text ""
        if {[file exists $log]} {
            set channel [open $log r]
            set text [string trim [read $channel]]
            close $channel
        }
        lappend failures "FAILED $file (the test process ended before the file finished: $message)" $text
    }

    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
    set line "$file: [dict get $counts pass] passed, [dict get $counts fail] failed"
    if {[dict get $counts skip]} {
        append line ", [dict get $counts skip] skipped"
    }
    if {[dict get $counts miss]} {
        append line ", [dict get $counts miss] listed misses"
    }
    puts "$line ($seconds s)"
    incr passed [dict get $counts pass]
    incr failed [dict get $counts fail]
    incr skipped [dict get $counts skip]
}

# report
foreach {heading text} $failures {
    puts "\n$heading"
    if {[string trim $text] ne ""} {
        puts [string trim $text \n]
    }
}
if {[llength $listed_failing]} {
    puts "\nListed misses (tests/misses.txt), failing as listed:"
    foreach entry $listed_failing {
        puts "  $entry"
    }
}
if {[llength $listed_passing]} {
    puts "\nListed misses that pass now and can be removed from tests/misses.txt:"
    foreach entry $listed_passing {
        puts "  $entry"
    }
}
if {[llength $argv] == 0} {
    set absent [lmap name [dict keys $misses] {
        if {$name in $seen} continue
        set name
    }]
    if {[llength $absent]} {
        puts "\nListed misses with no such test, to be removed from tests/misses.txt:"
        foreach name $absent {
            puts "  $name"
        }
    }
}

set ran [expr {$passed + $failed + [llength $listed_failing]}]
if {$ran == 0} {
    puts "\nrun.tcl: no test ran"
    incr failed
}
set summary "$passed passed, $failed failed"
if {$skipped} {
    append summary ", $skipped skipped"
}
puts \n$summary
exit [expr {$failed > 0}]
