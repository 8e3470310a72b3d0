# ==============================================================================
# test_loop_gain.tcl   Known answers for the phase-margin script
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts loop_gain.tcl]

# Loop gain of poles and zeros (Hz), sampled 50 points a decade
proc sampled {gain poles {zeros {}} {start 1.0} {stop 1e9}} {
    set pi [expr {acos(-1)}]
    set points {}
    set steps [expr {int(50 * log10($stop / $start))}]
    for {set index 0} {$index <= $steps} {incr index} {
        set frequency [expr {$start * pow(10.0, $index / 50.0)}]
        set real $gain
        set imaginary 0.0
        foreach pole $poles {
            # divide by (1 + j f / pole)
            set b [expr {$frequency / $pole}]
            set denominator [expr {1.0 + $b * $b}]
            set new_real [expr {($real + $imaginary * $b) / $denominator}]
            set imaginary [expr {($imaginary - $real * $b) / $denominator}]
            set real $new_real
        }
        foreach zero $zeros {
            # multiply by j f / zero (a differentiator)
            set b [expr {$frequency / $zero}]
            set new_real [expr {-$imaginary * $b}]
            set imaginary [expr {$real * $b}]
            set real $new_real
        }
        lappend points [list $frequency $real $imaginary]
    }
    return $points
}

# Two poles: crossover near 786 kHz, margin 51.9 degrees
test two_pole {gain 1000, poles at 1 kHz and 1 MHz} -body {
    lassign [loop_gain::margin [sampled 1000.0 {1e3 1e6}]] margin crossover
    list [expr {abs($margin - 51.90) < 0.2}] [expr {abs($crossover / 786.1e3 - 1) < 0.01}]
} -result {1 1}

# Same loop with a third pole: the margin falls
test three_pole {a third pole at 2 MHz lowers the margin to 32.6 degrees} -body {
    lassign [loop_gain::margin [sampled 1000.0 {1e3 1e6 2e6}]] margin crossover
    expr {abs($margin - 32.6) < 0.3}
} -result 1

# Integrator-like loop: rises through 1 at low frequency, falls through 1 at high
test last_crossing {the margin is read at the last downward crossing} -body {
    lassign [loop_gain::margin [sampled 100.0 {10.0 1e3 1e6} {1.0}]] margin crossover
    list [expr {abs($crossover / 786.1e3 - 1) < 0.01}] [expr {abs($margin - 51.9) < 0.3}]
} -result {1 1}

# Sign: an inverted loop gain gives a margin 180 degrees away
test swapped_sign {a loop gain of the wrong sign has no margin} -body {
    set points {}
    foreach point [sampled 1000.0 {1e3 1e6}] {
        lassign $point frequency real imaginary
        lappend points [list $frequency [expr {-$real}] [expr {-$imaginary}]]
    }
    lassign [loop_gain::margin $points] margin crossover
    expr {$margin < 0.0}
} -result 1

test no_crossing {a loop gain that never reaches 1 fails} -body {
    loop_gain::margin [sampled 0.5 {1e3}]
} -returnCodes error -match glob -result {*never falls*}

test still_high {a loop gain above 1 at the last point fails} -body {
    loop_gain::margin [sampled 1e6 {1.0} {} 1.0 1e3]
} -returnCodes error -match glob -result {*still above 1*}

test missing_file {a missing file fails} -body {
    loop_gain::read_loop [file join $root tests cases no_such_loop.txt]
} -returnCodes error -match glob -result {*no file*}

test garbled_columns {a short line fails} -body {
    loop_gain::read_loop [file join $root tests cases loop_garbled.txt]
} -returnCodes error -match glob -result {*expected 3 columns*}

test garbled_number {a word that is no number fails} -body {
    loop_gain::read_loop [file join $root tests cases loop_text.txt]
} -returnCodes error -match glob -result {*not a number*}

# ------------------------------------------------------------------------------
# Folder of loops
# ------------------------------------------------------------------------------

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] test_loop_gain_[pid]]

# Writes points as ngspice's wrdata does, one complex vector
proc write_loop {folder name points} {
    file mkdir $folder
    set channel [open [file join $folder ${name}_loop.txt] w]
    foreach point $points {
        puts $channel [format " %.8e  %.8e %.8e" {*}$point]
    }
    close $channel
}

# Figure of one name from report lines
proc figure {lines name} {
    set values {}
    foreach line $lines {
        if {[regexp "^$name = (\\S+)\$" $line -> value]} {
            lappend values $value
        }
    }
    return $values
}

test default_loops {without names, the four amplifier loops and the sixteen gate_bias loops are read} -body {
    lrange $loop_gain::names 0 end
} -result {hp bp lp cm gb1a_0v9_precharged gb1c_0v9_precharged gb2a_0v9_precharged gb2c_0v9_precharged gb1a_0v9_released gb1c_0v9_released gb2a_0v9_released gb2c_0v9_released gb1a_10hz_precharged gb1c_10hz_precharged gb2a_10hz_precharged gb2c_10hz_precharged gb1a_10hz_released gb1c_10hz_released gb2a_10hz_released gb2c_10hz_released}

# Two unequal loops in both orders: each figure follows its own file
test each_loop_its_own {every loop is printed under its own name, in both orders} -setup {
    file delete -force $scratch
} -body {
    set two [sampled 1000.0 {1e3 1e6}]
    set three [sampled 1000.0 {1e3 1e6 2e6}]
    set result {}
    foreach {first second} [list $two $three $three $two] {
        set index 0
        foreach name $loop_gain::names {
            write_loop $scratch $name [expr {$index % 2 == 0 ? $first : $second}]
            incr index
        }
        set lines [loop_gain::report $scratch $loop_gain::names]
        set margins [figure $lines pm_deg]
        lappend result [llength $margins]
        lappend result [format %.1f [lindex [figure $lines pm_gb1a_0v9_precharged_deg] 0]]
        lappend result [format %.1f [lindex [figure $lines pm_gb2c_10hz_released_deg] 0]]
        lappend result [format %.1f [lindex $margins 4]] [format %.1f [lindex $margins 19]]
    }
    set result
} -cleanup {
    file delete -force $scratch
} -result {20 51.9 32.7 51.9 32.7 20 32.7 51.9 32.7 51.9}

test missing_tuning_loop {a folder without one gate_bias loop fails} -setup {
    file delete -force $scratch
} -body {
    foreach name [lrange $loop_gain::names 0 end-1] {
        write_loop $scratch $name [sampled 1000.0 {1e3 1e6}]
    }
    loop_gain::report $scratch $loop_gain::names
} -cleanup {
    file delete -force $scratch
} -returnCodes error -match glob -result {*no file*gb2c_10hz_released_loop.txt}

cleanupTests
