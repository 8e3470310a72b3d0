#!/usr/bin/env tclsh
# ==============================================================================
# sweep.tcl   Tuning curve and THD map of the filter model
# ==============================================================================
# Runs in folders that the model bench has characterised:
#   tclsh model/sweep.tcl tuning FOLDER ...   f0 against vtune, a column a folder
#   tclsh model/sweep.tcl thd FOLDER          lp THD against amplitude and frequency

source [file join [file dirname [file normalize [info script]]] characterise.tcl]

namespace eval sweep {
    variable amplitudes  {0.025 0.05 0.1 0.2}
    variable frequencies {100 200 500 1000 2000 5000}
}

# ------------------------------------------------------------------------------
# Reading a characterised folder
# ------------------------------------------------------------------------------

# Scalar parameters and the ln R0 column of khn_params.svh
proc sweep::parameters {folder} {
    set path [file join $folder khn_params.svh]
    if {![file readable $path]} {
        error "no file $path: run the model bench in this folder first"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach {whole name value} [regexp -all -inline -line {^localparam real\s+(\w+)\s*=\s*(\S+);$} $text] {
        dict set result $name $value
    }
    if {![regexp {function automatic real tune_log_r0.*?endfunction} $text body]} {
        error "$path has no ln R0 table"
    }
    set column {}
    foreach {whole index value} [regexp -all -inline -line {^\s*(\d+): return (\S+);$} $body] {
        lappend column $value
    }
    foreach name {VDD0 C_INT TUNE_STEP} {
        if {![dict exists $result $name]} {
            error "$path has no $name"
        }
    }
    if {[llength $column] != $characterise::tune_points} {
        error "$path: ln R0 table has [llength $column] rows"
    }
    dict set result log_r0 $column
    return $result
}

# The transistors' vtune for 1 kHz, as the bench printed it
proc sweep::tuned_vtune {folder} {
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^vtune_v = (\S+)$} $text -> value] || ![measure::is_number $value]} {
        error "$path has no vtune_v"
    }
    return $value
}

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

# f0 at every vtune of the grid, each search centred on 1 / (2 pi R0 C_int)
proc sweep::tuning {folder} {
    set values [parameters $folder]
    set curve {}
    set index 0
    foreach log_r0 [dict get $values log_r0] {
        set vtune [expr {$index * [dict get $values TUNE_STEP]}]
        set guess [expr {1.0 / (2.0 * acos(-1) * exp($log_r0) * [dict get $values C_INT])}]
        set f0 [characterise::model_f0 $folder $vtune [dict get $values VDD0] $guess {0.7 0.85 1.0 1.18 1.4} 250]
        lappend curve [list [format %.3f $vtune] $f0]
        incr index
    }
    return $curve
}

proc sweep::thd_map {folder} {
    variable amplitudes
    variable frequencies
    set values [parameters $folder]
    set vtune [tuned_vtune $folder]
    set map {}
    foreach frequency $frequencies {
        set row [list $frequency]
        foreach amplitude $amplitudes {
            lappend row [characterise::model_thd $folder $vtune [dict get $values VDD0] $amplitude $frequency]
        }
        lappend map $row
    }
    return $map
}

proc sweep::main {arguments} {
    variable amplitudes
    set mode [lindex $arguments 0]
    set folders [lrange $arguments 1 end]
    if {[llength $folders] == 0} {
        error "usage: sweep.tcl tuning|thd FOLDER ..."
    }
    switch -- $mode {
        tuning {
            set columns [lmap folder $folders {tuning $folder}]
            puts "# vtune_v [join [lmap folder $folders {format f0_hz_%s [file tail $folder]}] { }]"
            for {set index 0} {$index < $characterise::tune_points} {incr index} {
                set line [lindex $columns 0 $index 0]
                foreach column $columns {
                    append line [format " %.5g" [lindex $column $index 1]]
                }
                puts $line
            }
        }
        thd {
            if {[llength $folders] != 1} {
                error "the THD map takes one folder"
            }
            puts "# frequency_hz [join [lmap amplitude $amplitudes {format thd_pct_%.0fmv [expr {$amplitude * 1e3}]}] { }]"
            foreach row [thd_map [lindex $folders 0]] {
                puts [join [lmap value $row {format %.5g $value}] " "]
            }
        }
        default {
            error "unknown sweep $mode: tuning or thd"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sweep::main $argv} message]} {
        puts stderr "sweep: $message"
        exit 1
    }
}
