#!/usr/bin/env tclsh
# ==============================================================================
# run.tcl   Runs the project's own tests and prints the totals
# ==============================================================================
# Every tests/test_*.tcl runs in its own interpreter. A failed test named in
# tests/known_misses.txt is counted as a listed miss and does not fail the run.

set here [file dirname [file normalize [info script]]]

set known {}
set misses_path [file join $here known_misses.txt]
if {[file exists $misses_path]} {
    set channel [open $misses_path]
    foreach line [split [read $channel] "\n"] {
        if {[regexp {^\s*(\S+)} $line -> name] && ![string match #* $name]} {
            lappend known $name
        }
    }
    close $channel
}

set passed 0
set failed 0
set listed 0
foreach path [lsort [glob -directory $here test_*.tcl]] {
    catch {exec [info nameofexecutable] $path << "" 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path]: no totals, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    foreach {whole name} [regexp -all -inline {==== (\S+) [^\n]* FAILED} $output] {
        if {$name in $known} {
            incr listed
            puts "listed miss: $name"
        } else {
            incr failed
        }
    }
}

if {$listed > 0} {
    puts "listed misses: $listed"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
