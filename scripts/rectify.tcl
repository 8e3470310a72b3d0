#!/usr/bin/env tclsh
# ==============================================================================
# rectify.tcl   Settled QFG gate shift under a sustained tone
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval rectify {
    # Times in seconds. The mains run lasts over ten of the loop's 32 ms time
    # constants (f0 = 10 Hz, Q = 1) before its window.
    variable modes {
        tone {
            prefix      rect
            f0_hz       1000
            tone_hz     1000
            stop_s      6.5e-3
            step_s      1e-6
            periods     2
        }
        mains {
            prefix      rect_mains
            f0_hz       10
            tone_hz     50
            stop_s      0.4
            step_s      20e-6
            periods     2
        }
    }

    variable release_s      200e-6
    variable before_s       199e-6
    variable tone_start_s   0.5e-3
    variable tone_peak_v    0.1

    # Leak table: error axis fine, guard axis coarse
    variable error_span_v   0.05
    variable error_step_v   0.5e-3
    variable guard_margin_v 0.02
    variable guard_step_v   0.005

    variable gmin_list      {1e-17 3e-18 3e-17 1e-18 5e-18 2e-17 5e-17 2e-18 1e-16}
    variable false_branch_a 1e-9
    variable resistors      {1 2}
    variable gates          {1 2 3}
}

# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

# Lines of a netlist with continuations joined
proc rectify::joined_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim $rest]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Ports and body lines of the first definition of a subcircuit, which is the
# one that ngspice keeps when a later file defines it again
proc rectify::subckt {path name} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set inside 0
    set body {}
    foreach line [joined_lines $text] {
        if {!$inside} {
            if {[regexp -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $line -> ports]} {
                set inside 1
                set ports [string tolower [regexp -all -inline {\S+} $ports]]
            }
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            return [list $ports $body]
        }
        lappend body $line
    }
    if {$inside} {
        error "$path: $name has no .ends"
    }
    error "$path has no .subckt $name"
}

# The netlist's qfg_resistor with its three gates on ports of their own
proc rectify::gates_cell {path} {
    lassign [subckt $path qfg_resistor] ports body
    set expected {a b vg1 vg2 vg3 close_b open_pulse dummy hold vdd vss}
    if {$ports ne $expected} {
        error "$path: qfg_resistor has ports {$ports}, expected {$expected}"
    }
    set text [join $body "\n"]
    foreach gate {g1 g2 g3} {
        if {![regexp -nocase "\\m$gate\\M" $text]} {
            error "$path: qfg_resistor has no gate net $gate"
        }
    }
    return ".subckt qfg_resistor_gates $ports g1 g2 g3\n$text\n.ends qfg_resistor_gates\n"
}

# Gate probes of the whole filter, from the khn_core that the netlist holds.
# The extracted core is flat, so its gates are nets named xr1_g1 and so on.
proc rectify::gate_probes {path} {
    lassign [subckt $path khn_core] ports body
    set text [join $body "\n"]

    set flat {}
    set nested {}
    foreach resistor $::rectify::resistors {
        foreach gate $::rectify::gates {
            if {[regexp -nocase "\\mxr${resistor}_g$gate\\M" $text]} {
                lappend flat xdut.xcore.xr${resistor}_g$gate
            }
            lappend nested xdut.xcore.xr$resistor.g$gate
        }
    }
    if {[llength $flat] == 6} {
        return $flat
    }
    if {[llength $flat] > 0} {
        error "$path: the extracted khn_core names only [llength $flat] of the six gates"
    }

    foreach resistor $::rectify::resistors {
        set found 0
        foreach line $body {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase [lindex $words 0] xr$resistor]
                    && [string equal -nocase [lindex $words end] qfg_resistor]} {
                set found 1
            }
        }
        if {!$found} {
            error "$path: khn_core has neither gate nets xr${resistor}_g1 to g3 nor an instance xr$resistor of qfg_resistor"
        }
    }
    return $nested
}

proc rectify::guard_probes {} {
    set probes {}
    foreach resistor $::rectify::resistors {
        foreach gate $::rectify::gates {
            lappend probes xdut.r${resistor}vg$gate
        }
    }
    return $probes
}

# ------------------------------------------------------------------------------
# Files written by ngspice
# ------------------------------------------------------------------------------

proc rectify::read_columns {path columns} {
    return [table::read_columns $path $columns]
}

# Value of a one-line 'name = number' file written by ngspice's print
proc rectify::read_value {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [string trim [read $channel]]
    close $channel
    if {![regexp {=\s*(\S+)$} $text -> value] || ![string is double -strict $value]} {
        error "$path: no value in: $text"
    }
    return $value
}

# Leak table from rows {error level current}, one block of errors a level.
# Every level must carry exactly the same errors, both in rising order.
proc rectify::leak_grid {rows} {
    set errors {}
    set levels {}
    set currents {}
    set block_errors {}
    set block_currents {}
    foreach row $rows {
        lassign $row error level current
        if {[llength $levels] == 0 || abs($level - [lindex $levels end]) > 1e-9} {
            if {[llength $levels] > 0} {
                if {$level <= [lindex $levels end]} {
                    error "leak table: guard level $level after [lindex $levels end]"
                }
                lappend currents $block_currents
                if {[llength $errors] == 0} {
                    set errors $block_errors
                }
                check_axis $errors $block_errors [lindex $levels end]
            }
            lappend levels $level
            set block_errors {}
            set block_currents {}
        }
        if {[llength $block_errors] > 0 && $error <= [lindex $block_errors end]} {
            error "leak table: error $error after [lindex $block_errors end] at guard level $level"
        }
        lappend block_errors $error
        lappend block_currents $current
    }
    if {[llength $levels] < 2} {
        error "leak table: fewer than two guard levels"
    }
    lappend currents $block_currents
    check_axis $errors $block_errors [lindex $levels end]
    if {[llength $errors] < 2} {
        error "leak table: fewer than two errors a level"
    }
    return [dict create errors $errors levels $levels currents $currents]
}

proc rectify::check_axis {expected found level} {
    if {[llength $found] != [llength $expected]} {
        error "leak table: [llength $found] points at guard level $level, [llength $expected] at the first"
    }
    foreach a $expected b $found {
        if {abs($a - $b) > 1e-9} {
            error "leak table: error $b at guard level $level where the first level has $a"
        }
    }
}

proc rectify::read_leak_table {path} {
    return [leak_grid [read_columns $path 3]]
}

# ------------------------------------------------------------------------------
# Leak lookup and settled gate level
# ------------------------------------------------------------------------------

# Index of the interval of a rising axis that holds x
proc rectify::interval {axis x what} {
    set last [expr {[llength $axis] - 1}]
    if {$x < [lindex $axis 0] || $x > [lindex $axis $last]} {
        error [format "%s %.4f V is outside the leak table (%.4f to %.4f V)" \
            $what $x [lindex $axis 0] [lindex $axis $last]]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $axis $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Leak current into the gate at error e and guard level, bilinear
proc rectify::leak_at {grid e level} {
    set errors [dict get $grid errors]
    set levels [dict get $grid levels]
    set currents [dict get $grid currents]
    set i [interval $errors $e "gate error"]
    set j [interval $levels $level "guard level"]

    set u [expr {($e - [lindex $errors $i]) / ([lindex $errors $i+1] - [lindex $errors $i])}]
    set w [expr {($level - [lindex $levels $j]) / ([lindex $levels $j+1] - [lindex $levels $j])}]
    set below [expr {(1.0 - $u) * [lindex $currents $j $i] + $u * [lindex $currents $j $i+1]}]
    set above [expr {(1.0 - $u) * [lindex $currents $j+1 $i] + $u * [lindex $currents $j+1 $i+1]}]
    return [expr {(1.0 - $w) * $below + $w * $above}]
}

# Time-weighted mean of one column of rows {time value ...}
proc rectify::time_mean {rows column} {
    set total 0.0
    set span 0.0
    for {set index 1} {$index < [llength $rows]} {incr index} {
        set t1 [lindex $rows $index-1 0]
        set t2 [lindex $rows $index 0]
        set v1 [lindex $rows $index-1 $column]
        set v2 [lindex $rows $index $column]
        set total [expr {$total + 0.5 * ($t2 - $t1) * ($v1 + $v2)}]
        set span [expr {$span + $t2 - $t1}]
    }
    if {$span <= 0.0} {
        error "the waveform covers no time"
    }
    return [expr {$total / $span}]
}

# Rows {time offset guard}, where offset is the gate less its own mean and
# less its guard, so that the gate's error is the settled level plus offset
proc rectify::offsets {samples} {
    set mean [time_mean $samples 1]
    set result {}
    foreach sample $samples {
        lassign $sample time gate guard
        lappend result [list $time [expr {$gate - $mean - $guard}] $guard]
    }
    return $result
}

# Time-weighted mean leak into the gate if its mean sits at level
proc rectify::mean_leak {grid offsets level} {
    set total 0.0
    set span 0.0
    set previous {}
    foreach row $offsets {
        lassign $row time offset guard
        set current [leak_at $grid [expr {$level + $offset}] $guard]
        if {$previous ne {}} {
            lassign $previous last_time last_current
            set total [expr {$total + 0.5 * ($time - $last_time) * ($current + $last_current)}]
            set span [expr {$span + $time - $last_time}]
        }
        set previous [list $time $current]
    }
    if {$span <= 0.0} {
        error "the waveform covers no time"
    }
    return [expr {$total / $span}]
}

# Mean gate level at which the mean leak over samples {time gate guard} is
# zero. The search is bracketed by the widest levels that keep every error
# inside the table.
proc rectify::settled_level {grid samples} {
    set offsets [offsets $samples]
    set lowest 1e30
    set highest -1e30
    foreach row $offsets {
        set offset [lindex $row 1]
        if {$offset < $lowest} { set lowest $offset }
        if {$offset > $highest} { set highest $offset }
    }

    # a hair inside the table, so rounding never lands a point past its ends
    set errors [dict get $grid errors]
    set low [expr {[lindex $errors 0] - $lowest + 1e-9}]
    set high [expr {[lindex $errors end] - $highest - 1e-9}]
    if {$low >= $high} {
        error "the gate's error swings wider than the leak table"
    }

    set at_low [mean_leak $grid $offsets $low]
    set at_high [mean_leak $grid $offsets $high]
    if {($at_low > 0) == ($at_high > 0)} {
        error "the mean leak does not change sign within the leak table"
    }
    for {set step 0} {$step < 100 && $high - $low > 1e-9} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set at_middle [mean_leak $grid $offsets $middle]
        if {($at_middle > 0) == ($at_low > 0)} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# Peak of the gate's swing less its guard's swing
proc rectify::tracking_error {samples} {
    set gate_mean [time_mean $samples 1]
    set guard_mean [time_mean $samples 2]
    set peak 0.0
    foreach sample $samples {
        lassign $sample time gate guard
        set error [expr {abs(($gate - $gate_mean) - ($guard - $guard_mean))}]
        if {$error > $peak} { set peak $error }
    }
    return $peak
}

# f0 ratio from the gate shifts of both resistors and the sensitivity beta
# (1/V). Each unit's resistance scales as exp(beta shift), the three units
# of a resistor are in series, and f0 goes as 1 / sqrt(R1 R2).
proc rectify::f0_ratio {shifts_1 shifts_2 beta} {
    set product 1.0
    foreach shifts [list $shifts_1 $shifts_2] {
        if {[llength $shifts] == 0} {
            error "a resistor with no gate shifts"
        }
        set sum 0.0
        foreach shift $shifts {
            set sum [expr {$sum + exp($beta * $shift)}]
        }
        set product [expr {$product * $sum / [llength $shifts]}]
    }
    return [expr {1.0 / sqrt($product)}]
}

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

# Columns of rows {time ...} at one time, interpolated
proc rectify::row_at {rows time} {
    if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
        error [format "time %.6g s is outside the waveform (%.6g to %.6g s)" \
            $time [lindex $rows 0 0] [lindex $rows end 0]]
    }
    set low 0
    set high [expr {[llength $rows] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set first [lindex $rows $low]
    set second [lindex $rows $high]
    set t1 [lindex $first 0]
    set t2 [lindex $second 0]
    set weight [expr {$t2 > $t1 ? ($time - $t1) / ($t2 - $t1) : 0.0}]
    set row {}
    foreach a $first b $second {
        lappend row [expr {$a + $weight * ($b - $a)}]
    }
    return $row
}

# Rows from start to the end, with an interpolated row at start
proc rectify::window {rows start} {
    set result [list [row_at $rows $start]]
    foreach row $rows {
        if {[lindex $row 0] > $start} {
            lappend result $row
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

# Errors in an ngspice log. With strict set, a DC point that did not
# converge also fails: once source stepping has failed too, ngspice falls
# back on a transient operating point and keeps a garbage value for it. A
# gmin stepping that fails before a later method succeeds is no failure.
proc rectify::check_log {name log strict} {
    foreach line [split $log "\n"] {
        # the vtune search expects its measure to miss while f0 is off the sweep
        if {[regexp {measure\s+f0_search\M} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\M|simulation\(s\) aborted|Timestep too small} $line]} {
            error "ngspice: $name: [string trim $line]"
        }
        if {$strict && [regexp {source stepping failed} $line]} {
            error "ngspice: $name: a sweep point did not converge: [string trim $line]"
        }
    }
}

proc rectify::run_deck {folder name text {strict 0}} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > [file join $folder $name.log] 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set channel [open [file join $folder $name.log]]
    set log [read $channel]
    close $channel
    check_log $name $log $strict
    return $log
}

# Names that the .param lines of a deck declare
proc rectify::deck_params {path} {
    if {![file readable $path]} {
        error "no deck $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set names {}
    foreach line [joined_lines $text] {
        if {[regexp -nocase {^\.param\s+(.*)$} $line -> rest]} {
            foreach {whole name} [regexp -all -inline {(\w+)\s*=} $rest] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# Deck in the run folder that runs one of the bench decks. The cells come
# first, because ngspice keeps the first definition of a subcircuit, and the
# header and the settings come last, because it keeps the last definition of
# a parameter. Control variables are set ahead of the deck's own blocks.
proc rectify::wrapper {title deck cells header params variables} {
    set declared [deck_params $deck]
    set text "* $title\n"
    if {[dict size $variables] > 0} {
        append text ".control\n"
        dict for {name value} $variables {
            append text "set $name = $value\n"
        }
        append text ".endc\n"
    }
    foreach path [list $cells $deck $header] {
        if {$path ne ""} {
            append text ".include \"$path\"\n"
        }
    }
    dict for {name value} $params {
        if {![string is double -strict $value]} {
            error "setting $name of [file tail $deck] is no number: $value"
        }
        if {$name ni $declared} {
            error "[file tail $deck] has no parameter $name"
        }
        append text [format ".param %s=%.9g\n" $name $value]
    }
    append text ".end\n"
    return $text
}

# Tone peak in volts from an argument in millivolts
proc rectify::tone_peak {argument} {
    if {![string is double -strict $argument]} {
        error "tone peak '$argument' is no number of millivolts"
    }
    if {$argument < 1 || $argument > 900} {
        error "tone peak $argument mV is outside 1 to 900 mV"
    }
    return [expr {$argument / 1e3}]
}

# True where a level's sweep holds a current that no held gate can carry.
# The leak of a gate in hold is femtoamperes to picoamperes, so a current of
# 1 nA or more means that ngspice followed a false operating point (seen at
# ss_cold: 6 uA, as if the switch were on) without any warning.
proc rectify::false_branch {path} {
    foreach row [read_columns $path 3] {
        if {abs([lindex $row 2]) >= $::rectify::false_branch_a} {
            return 1
        }
    }
    return 0
}

# Sections of a leak deck's log, one for each guard level, keyed by the
# level's index
proc rectify::level_sections {log} {
    set sections {}
    set index ""
    foreach line [split $log "\n"] {
        if {[regexp {^level_mark (\d+)\s*$} $line -> found]} {
            set index $found
            dict set sections $index ""
        } elseif {$index ne ""} {
            dict append sections $index "$line\n"
        }
    }
    return $sections
}

# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

proc rectify::main {mode {peak_mv {}}} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "unknown mode $mode: [join [dict keys $modes] {, }]"
    }
    set settings [dict get $modes $mode]
    set prefix [dict get $settings prefix]
    set peak $::rectify::tone_peak_v
    if {$peak_mv ne ""} {
        set peak [tone_peak $peak_mv]
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set root [file dirname [file dirname [file normalize [info script]]]]
    set benches [file join $root bench]

    # One thread a run. signoff's start-up file sets it; outside signoff a
    # start-up file in the run folder does.
    if {![info exists ::env(SPICE_USERINIT_DIR)]} {
        set channel [open [file join $folder .spiceinit] w]
        puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
        close $channel
    }

    # Whole filter
    set probes {}
    set index 0
    foreach gate [gate_probes $netlist] guard [guard_probes] {
        set resistor [lindex $::rectify::resistors [expr {$index / 3}]]
        set unit [lindex $::rectify::gates [expr {$index % 3}]]
        dict set probes gate_${resistor}_$unit $gate
        dict set probes guard_${resistor}_$unit $guard
        incr index
    }
    set params [dict create \
        f0           [dict get $settings f0_hz] \
        f_tone       [dict get $settings tone_hz] \
        tone_peak    $peak \
        tone_start   $::rectify::tone_start_s \
        release_time $::rectify::release_s \
        step_time    [dict get $settings step_s] \
        stop_time    [dict get $settings stop_s]]
    file delete [file join $folder waves.txt]
    run_deck $folder filter [wrapper "rectify filter run, $mode" \
        [file join $benches rectify_filter.sp] $netlist $header $params $probes]
    set rows [read_columns [file join $folder waves.txt] 13]
    set stop [dict get $settings stop_s]
    if {[lindex $rows end 0] < $stop * (1.0 - 1e-9)} {
        error "the transient ended at [lindex $rows end 0] s, before $stop s"
    }
    set before [lrange [row_at $rows $::rectify::before_s] 1 end]
    set start [expr {$stop - [dict get $settings periods] / double([dict get $settings tone_hz])}]
    set window [window $rows $start]

    # Guard range of each gate unit over both resistors
    set ranges {}
    foreach unit $::rectify::gates {
        set lowest 1e30
        set highest -1e30
        foreach resistor $::rectify::resistors {
            set column [expr {2 * (3 * ($resistor - 1) + $unit)}]
            foreach row $window {
                set level [lindex $row $column]
                if {$level < $lowest} { set lowest $level }
                if {$level > $highest} { set highest $level }
            }
        }
        set step $::rectify::guard_step_v
        set first [expr {int(floor(($lowest - $::rectify::guard_margin_v) / $step))}]
        set last [expr {int(ceil(($highest + $::rectify::guard_margin_v) / $step))}]
        set levels {}
        for {set index $first} {$index <= $last} {incr index} {
            lappend levels [expr {$index * $step}]
        }
        dict set ranges $unit $levels
    }

    # Leak tables of the lone cell
    set channel [open [file join $folder gates.spice] w]
    puts $channel [gates_cell $netlist]
    close $channel

    # At a gmin this far below the leak, the operating point at the start of
    # a few guard levels can fail to converge whatever the stepping, and
    # which ones moves with gmin. Each level that failed is swept again at
    # the next gmin of a fixed list until every level has one clean sweep.
    # At ss_cold, 1e-16 S moved the leak by under 3 % against 1e-18 S, and
    # every gmin of the list is that or lower.
    set tables {}
    foreach unit $::rectify::gates {
        set levels [dict get $ranges $unit]
        set left {}
        for {set index 0} {$index < [llength $levels]} {incr index} {
            lappend left $index
            file delete [file join $folder leak_${unit}_$index.txt]
        }
        set used {}
        foreach gmin $::rectify::gmin_list {
            if {[llength $left] == 0} {
                break
            }
            set params [dict create \
                gmin        $gmin \
                error_span  $::rectify::error_span_v \
                error_step  $::rectify::error_step_v \
                level_first [lindex $levels 0] \
                level_step  $::rectify::guard_step_v]
            set variables [dict create unit $unit levels "( $left )"]
            set deck [wrapper "rectify leak sweep, gate $unit" \
                [file join $benches rectify_leak.sp] "" $header $params $variables]
            set log [run_deck $folder leak_$unit $deck 0]
            set sections [level_sections $log]
            set failed {}
            foreach index $left {
                set path [file join $folder leak_${unit}_$index.txt]
                if {![dict exists $sections $index]
                        || [catch {check_log leak_$unit [dict get $sections $index] 1}]
                        || ![file exists $path] || [false_branch $path]} {
                    lappend failed $index
                    file delete [file join $folder leak_${unit}_$index.txt]
                }
            }
            if {[llength $failed] < [llength $left]} {
                lappend used $gmin
            }
            if {[llength $failed] > 0} {
                puts "rectify: leak sweep of gate $unit at gmin $gmin: [llength $failed] guard levels did not converge, next gmin"
            }
            set left $failed
        }
        if {[llength $left] > 0} {
            error "the leak sweep of gate $unit did not converge at any gmin of the list ([llength $left] guard levels)"
        }
        foreach gmin $used {
            puts [format "${prefix}_gmin_s = %g" $gmin]
        }
        set channel [open [file join $folder leak_$unit.txt] w]
        for {set index 0} {$index < [llength $levels]} {incr index} {
            set part [open [file join $folder leak_${unit}_$index.txt]]
            puts -nonewline $channel [read $part]
            close $part
        }
        close $channel
        set table [read_leak_table [file join $folder leak_$unit.txt]]
        set expected [expr {int(round(2.0 * $::rectify::error_span_v / $::rectify::error_step_v)) + 1}]
        if {[llength [dict get $table errors]] != $expected
                || [llength [dict get $table levels]] != [llength [dict get $ranges $unit]]} {
            error "leak table of gate $unit is [llength [dict get $table errors]] by\
                [llength [dict get $table levels]], expected $expected by [llength [dict get $ranges $unit]]"
        }
        dict set tables $unit $table
    }

    # Gate sensitivity at the gates' levels before release
    set levels {}
    foreach unit $::rectify::gates {
        lappend levels [expr {0.5 * ([lindex $before [expr {2 * ($unit - 1)}]]
                                    + [lindex $before [expr {2 * ($unit + 2)}]])}]
    }
    set params [dict create gate_raise 0.001]
    foreach unit $::rectify::gates level $levels {
        dict set params gate$unit $level
    }
    file delete [file join $folder r_held.txt] [file join $folder r_raised.txt]
    run_deck $folder beta [wrapper "rectify sensitivity run" \
        [file join $benches rectify_beta.sp] "" $header $params {}]
    set held [read_value [file join $folder r_held.txt]]
    set raised [read_value [file join $folder r_raised.txt]]
    if {$held <= 0 || $raised <= 0} {
        error "resistance not positive: $held, $raised"
    }
    set beta [expr {log($raised / $held) / 0.001}]

    # Settled shifts and f0
    set shifts {}
    set tracking {}
    set moves {}
    foreach resistor $::rectify::resistors {
        set list {}
        foreach unit $::rectify::gates {
            set column [expr {2 * (3 * ($resistor - 1) + $unit) - 1}]
            set samples {}
            foreach row $window {
                lappend samples [list [lindex $row 0] [lindex $row $column] [lindex $row $column+1]]
            }
            set level [settled_level [dict get $tables $unit] $samples]
            lappend list [expr {$level - [lindex $before $column-1]}]
            lappend tracking [tracking_error $samples]
            lappend moves [expr {[time_mean $samples 2] - [lindex $before $column]}]
        }
        lappend shifts $list
    }

    # The guard's own move from release is printed beside the shift, because
    # the gate follows its guard's mean whatever the leak.
    foreach shift [concat {*}$shifts] {
        puts [format "${prefix}_shift_mv = %.4f" [expr {$shift * 1e3}]]
    }
    foreach move $moves {
        puts [format "${prefix}_guard_move_mv = %.4f" [expr {$move * 1e3}]]
    }
    foreach error $tracking {
        puts [format "${prefix}_track_mv = %.4f" [expr {$error * 1e3}]]
    }
    set ratio [f0_ratio [lindex $shifts 0] [lindex $shifts 1] $beta]
    puts [format "${prefix}_tone_peak_mv = %.1f" [expr {$peak * 1e3}]]
    puts [format "${prefix}_beta_per_mv = %.5f" [expr {$beta / 1e3}]]
    puts [format "${prefix}_f0_shift_pct = %.3f" [expr {100.0 * ($ratio - 1.0)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 2} {
        puts stderr "usage: tclsh scripts/rectify.tcl ?tone|mains? ?tone peak in mV?"
        exit 1
    }
    set mode [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tone"}]
    if {[catch {rectify::main $mode [lindex $argv 1]} message]} {
        puts stderr "rectify: $message"
        exit 1
    }
}
