#!/usr/bin/env tclsh
# ==============================================================================
# loop_gain.tcl   Phase margin from written loop gains
# ==============================================================================
# Reads NAME_loop.txt (frequency, real, imaginary per line, as ngspice's
# wrdata writes one complex vector) for each loop and prints its crossover
# and phase margin, and pm_deg once per loop. The margin is taken at the last
# frequency where |T| falls through 1, with the phase there wrapped into
# (-360, 0] degrees. Any missing file, unreadable line or missing crossover
# ends the script with an error. Without names, every loop that
# bench/stability.sp writes is read.
#
#   tclsh scripts/loop_gain.tcl [DIR] [NAME ...]     (DIR defaults to $SIGNOFF_DIR)

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval loop_gain {}

proc loop_gain::read_loop {path} {
    return [table::read_columns $path 3]
}

# Phase margin and crossover of a list of {frequency real imaginary}
proc loop_gain::margin {points} {
    set pi [expr {acos(-1)}]
    set phases {}
    set magnitudes {}
    set previous ""
    set turns 0.0
    foreach point $points {
        lassign $point frequency real imaginary
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + $turns - $previous > 180.0} { set turns [expr {$turns - 360.0}] }
            while {$phase + $turns - $previous < -180.0} { set turns [expr {$turns + 360.0}] }
        }
        set previous [expr {$phase + $turns}]
        lappend phases $previous
        lappend magnitudes [expr {hypot($real, $imaginary)}]
    }

    # last downward crossing of |T| = 1
    if {[lindex $magnitudes end] >= 1.0} {
        error "the loop gain is still above 1 at the last frequency"
    }
    set found -1
    for {set index [expr {[llength $points] - 2}]} {$index >= 0} {incr index -1} {
        if {[lindex $magnitudes $index] >= 1.0 && [lindex $magnitudes $index+1] < 1.0} {
            set found $index
            break
        }
    }
    if {$found < 0} {
        error "the loop gain never falls through 1"
    }

    set f1 [lindex $points $found 0]
    set f2 [lindex $points $found+1 0]
    set m1 [expr {log([lindex $magnitudes $found])}]
    set m2 [expr {log([lindex $magnitudes $found+1])}]
    set share [expr {$m1 / ($m1 - $m2)}]
    set crossover [expr {exp(log($f1) + $share * (log($f2) - log($f1)))}]
    set phase [expr {[lindex $phases $found] + $share * ([lindex $phases $found+1] - [lindex $phases $found])}]
    set wrapped [expr {$phase - 360.0 * ceil($phase / 360.0)}]
    return [list [expr {180.0 + $wrapped}] $crossover]
}

# Amplifier loops at 1 kHz, then the four gate_bias loops at both ends of
# the range and in both precharge states
set loop_gain::names {hp bp lp cm}
foreach tuning {0v9 10hz} {
    foreach state {precharged released} {
        foreach probe {gb1a gb1c gb2a gb2c} {
            lappend loop_gain::names ${probe}_${tuning}_$state
        }
    }
}

# Figure lines for the loops of a folder
proc loop_gain::report {folder names} {
    set lines {}
    foreach name $names {
        lassign [margin [read_loop [file join $folder ${name}_loop.txt]]] margin crossover
        lappend lines [format "pm_%s_deg = %.3f" $name $margin]
        lappend lines [format "crossover_%s_hz = %.6g" $name $crossover]
        lappend lines [format "pm_deg = %.3f" $margin]
    }
    return $lines
}

proc loop_gain::main {arguments} {
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "no folder given and SIGNOFF_DIR is not set"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    set names [lrange $arguments 1 end]
    if {[llength $names] == 0} {
        set names $loop_gain::names
    }
    puts [join [report $folder $names] "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {loop_gain::main $argv} message]} {
        puts stderr "loop_gain: $message"
        exit 1
    }
}
