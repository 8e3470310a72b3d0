# ==============================================================================
# test_rectify.tcl   Known answers for the gate rectification bench
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root scripts rectify.tcl]

set thermal 0.025852
set pi [expr {acos(-1)}]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Leak table of function {e level} on the given axes
proc grid_of {function errors levels} {
    set currents {}
    foreach level $levels {
        set row {}
        foreach e $errors {
            lappend row [{*}$function $e $level]
        }
        lappend currents $row
    }
    return [dict create errors $errors levels $levels currents $currents]
}

proc axis {first last count} {
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {$first + ($last - $first) * $index / ($count - 1.0)}]
    }
    return $points
}

# Errors from -span to +span in 0.5 mV steps, two guard levels
proc flat_grid {function span} {
    set count [expr {int(round(2.0 * $span / 0.5e-3)) + 1}]
    return [grid_of $function [axis -$span $span $count] {0.2 0.4}]
}

# Leak currents into the gate, in A
proc junction_below {e level} {
    # n+ on the gate, p-well on the guard: conducts when the gate is low
    expr {1e-15 * (exp(-$e / $::thermal) - 1.0)}
}
proc junction_above {e level} {
    expr {-1e-15 * (exp($e / $::thermal) - 1.0)}
}
proc odd_pair {e level} {
    expr {[junction_below $e $level] + [junction_above $e $level]}
}
proc quadratic {conductance curvature e level} {
    expr {-($conductance * $e + $curvature * $e * $e)}
}
# Channel whose conductance follows the guard, twelvefold up at +76 mV
proc modulated {e level} {
    expr {-1e-12 * exp(($level - 0.3) / (0.076 / log(12.0))) * $e}
}
proc modulated_at_rest {e level} {
    modulated $e 0.3
}

# One period, 400 points, of {time gate guard}: the guard is a sine of
# guard_peak about guard_mean and the gate follows it with an in-phase error
proc samples {guard_mean guard_peak error_peak {gate_mean {}}} {
    if {$gate_mean eq {}} {
        set gate_mean $guard_mean
    }
    set result {}
    for {set index 0} {$index <= 400} {incr index} {
        set sine [expr {sin(2.0 * $::pi * $index / 400.0)}]
        lappend result [list [expr {1e-3 * $index / 400.0}] \
            [expr {$gate_mean + ($guard_peak + $error_peak) * $sine}] \
            [expr {$guard_mean + $guard_peak * $sine}]]
    }
    return $result
}

# Modified Bessel function of the first kind by its series
proc bessel {order x} {
    set term [expr {pow($x / 2.0, $order)}]
    for {set j 2} {$j <= $order} {incr j} {
        set term [expr {$term / $j}]
    }
    set sum $term
    for {set k 1} {$k < 40} {incr k} {
        set term [expr {$term * ($x / 2.0) * ($x / 2.0) / ($k * ($k + $order))}]
        set sum [expr {$sum + $term}]
    }
    return $sum
}

proc read_case {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Bilinear lookup
# ------------------------------------------------------------------------------

proc plane {e level} {
    expr {2e-15 - 3e-12 * $e + 4e-14 * $level}
}

test bilinear_plane {a plane is read back exactly off the grid, along both axes} -body {
    set grid [grid_of plane {-0.02 -0.005 0.0 0.01 0.03} {0.1 0.15 0.3}]
    set worst 0.0
    foreach {e level} {0.0123 0.217 -0.0177 0.1 0.03 0.299 0.0 0.15 -0.002 0.11} {
        set error [expr {abs([rectify::leak_at $grid $e $level] - [plane $e $level])}]
        if {$error > $worst} { set worst $error }
    }
    set along_error [expr {[rectify::leak_at $grid 0.02 0.15] - [rectify::leak_at $grid -0.02 0.15]}]
    set along_level [expr {[rectify::leak_at $grid 0.0 0.3] - [rectify::leak_at $grid 0.0 0.1]}]
    list [expr {$worst < 1e-25}] [expr {abs($along_error + 1.2e-13) < 1e-25}] \
         [expr {abs($along_level - 8e-15) < 1e-25}]
} -result {1 1 1}

test bilinear_cell {the four corners of one cell weigh as the distances} -body {
    set grid [dict create errors {0.0 0.001} levels {0.2 0.21} currents {{0.0 1.0} {2.0 7.0}}]
    set expected [expr {0.25 * (0.75 * 0.0 + 0.25 * 1.0) + 0.75 * (0.75 * 2.0 + 0.25 * 7.0)}]
    expr {abs([rectify::leak_at $grid 0.00025 0.2075] - $expected) < 1e-12}
} -result 1

test outside_error {an error past the table fails} -body {
    rectify::leak_at [grid_of plane {-0.02 0.0 0.02} {0.1 0.2}] 0.0201 0.15
} -returnCodes error -match glob -result {*gate error*outside the leak table*}

test outside_level {a guard level past the table fails} -body {
    rectify::leak_at [grid_of plane {-0.02 0.0 0.02} {0.1 0.2}] 0.0 0.0999
} -returnCodes error -match glob -result {*guard level*outside the leak table*}

test outside_guard_swing {a guard that swings past the table's levels fails} -body {
    set grid [grid_of odd_pair [axis -0.1 0.1 401] {0.25 0.3 0.35}]
    rectify::settled_level $grid [samples 0.3 0.07 0.0]
} -returnCodes error -match glob -result {*guard level*outside the leak table*}

# ------------------------------------------------------------------------------
# Settled level
# ------------------------------------------------------------------------------

# A lone junction that conducts on the low half-cycle lifts the gate by
# Ut ln I0(A / Ut): 35.0 mV for 70 mV peak
test junction_shift {one junction, 70 mV peak of error} -body {
    set level [rectify::settled_level [flat_grid junction_below 0.2] [samples 0.3 0.0 0.07]]
    set expected [expr {$::thermal * log([bessel 0 [expr {0.07 / $::thermal}]])}]
    list [expr {abs($level - 0.3 - $expected) < 0.3e-3}] [expr {$expected > 0.0345 && $expected < 0.0355}]
} -result {1 1}

test junction_sign {the opposite junction pulls the gate down by as much} -body {
    set level [rectify::settled_level [flat_grid junction_above 0.2] [samples 0.3 0.0 0.07]]
    set expected [expr {-$::thermal * log([bessel 0 [expr {0.07 / $::thermal}]])}]
    expr {abs($level - 0.3 - $expected) < 0.3e-3}
} -result 1

test odd_zero_shift {a leak odd in e leaves the gate on its guard's mean} -body {
    set grid [grid_of odd_pair [axis -0.05 0.05 201] [axis 0.2 0.4 21]]
    set level [rectify::settled_level $grid [samples 0.3 0.07 0.005 0.3123]]
    expr {abs($level - 0.3) < 1e-6}
} -result 1

test gate_mean_removed {the gate's own mean does not move the answer} -body {
    set grid [flat_grid junction_below 0.2]
    set centred [rectify::settled_level $grid [samples 0.3 0.0 0.05]]
    set offset [rectify::settled_level $grid [samples 0.3 0.0 0.05 0.32]]
    expr {abs($centred - $offset) < 1e-9}
} -result 1

# G e + K <e^2> = 0 with e = x + E sin: G x + K (x^2 + E^2 / 2) = 0. For
# G = 1 pS, K = 5 pS/V and E = 20 mV, x = -1.005 mV, about -K E^2 / 2 G.
test quadratic_known {a leak with a known quadratic term} -body {
    set grid [grid_of {quadratic 1e-12 5e-12} [axis -0.05 0.05 201] [axis 0.2 0.4 41]]
    set level [rectify::settled_level $grid [samples 0.3 0.07 0.02]]
    set expected [expr {(-1e-12 + sqrt(1e-24 - 2.0 * 25e-24 * 0.02 * 0.02)) / (2.0 * 5e-12)}]
    list [expr {abs($level - 0.3 - $expected) < 2e-6}] [expr {$expected < -1.0e-3 && $expected > -1.01e-3}]
} -result {1 1}

test quadratic_sign {the opposite curvature lifts the gate as much} -body {
    set grid [grid_of {quadratic 1e-12 -5e-12} [axis -0.05 0.05 201] [axis 0.2 0.4 41]]
    set level [rectify::settled_level $grid [samples 0.3 0.07 0.02]]
    expr {abs($level - 0.3 - 1.00505e-3) < 2e-6}
} -result 1

# A channel whose conductance the guard's 76 mV swing modulates twelvefold
# settles an in-phase error E at -E I1(a) / I0(a), a = ln 12: -0.77 E. A
# sweep at the guard's mean alone gives no shift.
test guard_dependence {a guard-level dependence that a sweep at one level misses} -body {
    set errors [axis -0.05 0.05 201]
    set levels [axis 0.2 0.4 201]
    set wave [samples 0.3 0.076 0.002]
    set level [rectify::settled_level [grid_of modulated $errors $levels] $wave]
    set rest [rectify::settled_level [grid_of modulated_at_rest $errors $levels] $wave]
    set a [expr {log(12.0)}]
    set expected [expr {-0.002 * [bessel 1 $a] / [bessel 0 $a]}]
    list [expr {abs($level - 0.3 - $expected) < 0.01 * abs($expected)}] \
         [expr {$expected < -1.5e-3 && $expected > -1.6e-3}] [expr {abs($rest - 0.3) < 1e-6}]
} -result {1 1 1}

test too_wide {an error swing wider than the table fails} -body {
    rectify::settled_level [flat_grid odd_pair 0.05] [samples 0.3 0.0 0.07]
} -returnCodes error -match glob -result {*wider than the leak table*}

test no_root {a leak of one sign everywhere fails} -body {
    set grid [grid_of {apply {{e level} {expr {1e-15}}}} [axis -0.2 0.2 81] {0.2 0.4}]
    rectify::settled_level $grid [samples 0.3 0.0 0.07]
} -returnCodes error -match glob -result {*does not change sign*}

# The bracket's ends put the error's lowest point on the table's first
# value. For these two values rounding lands it just below, which must not
# read as outside the table.
test table_edges {an error that reaches the table's ends by rounding} -body {
    set first -0.2000411
    set lowest -0.052640000000000006
    set errors [axis $first [expr {-$first}] 1001]
    lset errors end [expr {-$first}]
    set grid [grid_of odd_pair $errors {0.2 0.4}]
    set wave [list [list 0 [expr {0.3 - $lowest}] 0.3] [list 0.5e-3 [expr {0.3 + $lowest}] 0.3] \
                   [list 1e-3 [expr {0.3 - $lowest}] 0.3]]
    set level [rectify::settled_level $grid $wave]
    expr {abs($level - 0.3) < 1e-4}
} -result 1

test tracking_error {peak of the gate's swing less the guard's} -body {
    set peak [rectify::tracking_error [samples 0.3 0.07 0.004 0.31]]
    expr {abs($peak - 0.004) < 1e-9}
} -result 1

# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------

test row_at {columns at a time between points are interpolated} -body {
    rectify::row_at {{0.0 1.0 2.0} {1e-3 3.0 2.0} {2e-3 5.0 0.0}} 1.5e-3
} -result {0.0015 4.0 1.0}

test row_outside {a time past the waveform fails} -body {
    rectify::row_at {{0.0 1.0} {1e-3 3.0}} 1.1e-3
} -returnCodes error -match glob -result {*outside the waveform*}

test window_start {the window starts on an interpolated row} -body {
    rectify::window {{0.0 1.0} {1e-3 3.0} {2e-3 5.0} {3e-3 7.0}} 1.25e-3
} -result {{0.00125 3.5} {2e-3 5.0} {3e-3 7.0}}

# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

test log_unconverged {a DC point that did not converge fails a strict deck} -body {
    rectify::check_log leak [read_case leak_unconverged.txt] 1
} -returnCodes error -match glob -result {*did not converge*}

test log_unconverged_loose {the same log passes where the deck is not strict} -body {
    rectify::check_log filter [read_case leak_unconverged.txt] 0
} -result {}

test log_gmin_recovered {a gmin stepping that a later method completes passes a strict deck} -body {
    rectify::check_log leak "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n" 1
} -result {}

test log_error {an ngspice error fails either way} -body {
    rectify::check_log leak "Error: unknown subckt: xq\n" 0
} -returnCodes error -match glob -result {*unknown subckt*}

test log_probe {a probe that names no vector fails} -body {
    rectify::check_log filter "Error: no such vector gate_1_1\n" 0
} -returnCodes error -match glob -result {*no such vector*}

# ------------------------------------------------------------------------------
# f0 from the shifts
# ------------------------------------------------------------------------------

# a 10 mV rise on every gate of both resistors with beta = 30 / V lowers f0
# by exp(-0.3)
test f0_all_gates {every gate raised by 10 mV} -body {
    set ratio [rectify::f0_ratio {0.01 0.01 0.01} {0.01 0.01 0.01} 30.0]
    expr {abs($ratio - exp(-0.3)) < 1e-9}
} -result 1

test f0_one_gate {one gate of one resistor raised, in both orders} -body {
    set first [rectify::f0_ratio {0.01 0 0} {0 0 0} 30.0]
    set second [rectify::f0_ratio {0 0 0} {0 0 0.01} 30.0]
    set expected [expr {1.0 / sqrt((exp(0.3) + 2.0) / 3.0)}]
    list [expr {abs($first - $expected) < 1e-9}] [expr {abs($second - $expected) < 1e-9}]
} -result {1 1}

test f0_sign {a lowered gate raises f0} -body {
    expr {[rectify::f0_ratio {-0.01 0 0} {0 0 0} 30.0] > 1.0}
} -result 1

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

test gates_cell {the gates come out as ports and the next cell is left out} -body {
    set text [rectify::gates_cell [file join $cases cells_guarded.spice]]
    list [string match "*.subckt qfg_resistor_gates a b vg1 vg2 vg3 close_b open_pulse dummy hold vdd vss g1 g2 g3\n*" $text] \
         [string match "*other*" $text] [string match "*.ends qfg_resistor_gates*" $text] \
         [string match "*w=0.42 nf=1\n*" $text]
} -result {1 0 1 1}

test gates_old_ports {a qfg_resistor with the old port list fails} -body {
    rectify::gates_cell [file join $cases cells_gates.spice]
} -returnCodes error -match glob -result {*ports {a b vqfg precharge vdd vss}*}

test gates_missing {a netlist without a gate net fails} -body {
    rectify::gates_cell [file join $cases cells_guarded_no_gate.spice]
} -returnCodes error -match glob -result {*no gate net g3*}

test probes_extracted {an extracted core gives the flat gate names} -body {
    rectify::gate_probes [file join $cases core_extracted.spice]
} -result {xdut.xcore.xr1_g1 xdut.xcore.xr1_g2 xdut.xcore.xr1_g3 xdut.xcore.xr2_g1 xdut.xcore.xr2_g2 xdut.xcore.xr2_g3}

test probes_schematic {a schematic core gives the nested gate names} -body {
    rectify::gate_probes [file join $cases core_schematic.spice]
} -result {xdut.xcore.xr1.g1 xdut.xcore.xr1.g2 xdut.xcore.xr1.g3 xdut.xcore.xr2.g1 xdut.xcore.xr2.g2 xdut.xcore.xr2.g3}

test probes_neither {a core with neither form fails} -body {
    rectify::gate_probes [file join $cases core_unnamed.spice]
} -returnCodes error -match glob -result {*neither gate nets xr1_g1*}

test probes_partial {an extracted core that lost a gate net fails} -body {
    rectify::gate_probes [file join $cases core_partial.spice]
} -returnCodes error -match glob -result {*only 5 of the six gates*}

test probes_no_core {a netlist without khn_core fails} -body {
    rectify::gate_probes [file join $cases cells_guarded.spice]
} -returnCodes error -match glob -result {*no .subckt khn_core*}

test guard_probes {the guards are filter nets on both forms} -body {
    rectify::guard_probes
} -result {xdut.r1vg1 xdut.r1vg2 xdut.r1vg3 xdut.r2vg1 xdut.r2vg2 xdut.r2vg3}

# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

test table_read {a whole table is read as its grid} -body {
    set grid [rectify::read_leak_table [file join $cases leak_table.txt]]
    list [dict get $grid errors] [dict get $grid levels] [lindex [dict get $grid currents] 1 2]
} -result {{-1.0000000000e-03 0.0000000000e+00 1.0000000000e-03} {2.0000000000e-01 2.1000000000e-01} -2.2000000000e-15}

test table_gap {a table with a point missing fails} -body {
    rectify::read_leak_table [file join $cases leak_table_gap.txt]
} -returnCodes error -match glob -result {*2 points at guard level*3 at the first*}

test table_nan {a table with a word that is no number fails} -body {
    rectify::read_leak_table [file join $cases leak_table_nan.txt]
} -returnCodes error -match glob -result {*not a number: nan*}

test table_order {a table with its levels out of order fails} -body {
    rectify::read_leak_table [file join $cases leak_table_order.txt]
} -returnCodes error -match glob -result {*guard level*after*}

test table_garbled {a table with a short line fails} -body {
    rectify::read_leak_table [file join $cases leak_garbled.txt]
} -returnCodes error -match glob -result {*expected 3 columns*}

test table_missing {a missing table fails} -body {
    rectify::read_leak_table [file join $cases no_such_leak.txt]
} -returnCodes error -match glob -result {*no file*}

test table_one_level {a table of one guard level fails} -body {
    rectify::leak_grid {{-0.001 0.2 1e-15} {0.0 0.2 0.0} {0.001 0.2 -1e-15}}
} -returnCodes error -match glob -result {*fewer than two guard levels*}

test value_empty {a printed value with no number fails} -body {
    rectify::read_value [file join $cases value_empty.txt]
} -returnCodes error -match glob -result {*no value*}

test mode_unknown {a mode other than the tone and mains fails} -body {
    rectify::main hum
} -returnCodes error -match glob -result {*unknown mode hum*}

test level_sections {a leak log splits into one section a guard level, and only the failed level fails the strict check} -body {
    set log "Note: header\nlevel_mark 0\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\nlevel_mark 1\nWarning: source stepping failed\nNote: Transient op started\nlevel_mark 2\n"
    set sections [rectify::level_sections $log]
    set failed {}
    foreach index [dict keys $sections] {
        if {[catch {rectify::check_log leak [dict get $sections $index] 1}]} {
            lappend failed $index
        }
    }
    list [dict keys $sections] $failed
} -result {{0 1 2} 1}

test level_sections_none {a log with no level marks has no sections} -body {
    dict size [rectify::level_sections "Warning: source stepping failed\n"]
} -result 0

test false_branch {a sweep with a microampere on a held gate is a false operating point, a picoampere one is not} -body {
    set path [file join [pwd] false_branch_case.txt]
    set channel [open $path w]
    puts $channel " 0.0 0.3 1e-15\n 0.001 0.3 6.5e-6"
    close $channel
    set first [rectify::false_branch $path]
    set channel [open $path w]
    puts $channel " 0.0 0.3 1e-15\n 0.001 0.3 -2e-12"
    close $channel
    set second [rectify::false_branch $path]
    file delete $path
    list $first $second
} -result {1 0}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

test wrapper_order {cells ahead of the deck, header and settings after it, variables first} -body {
    set text [rectify::wrapper "filter run" [file join $root bench rectify_filter.sp] \
        /run/cells.spice /run/header.spice {tone_peak 0.175 f0 1000} {gate_1_1 xdut.xcore.xr1_g1}]
    set lines [split [string trim $text] "\n"]
    list [lindex $lines 0] [lindex $lines 2] [lrange $lines 4 end]
} -result [list {* filter run} {set gate_1_1 = xdut.xcore.xr1_g1} \
    [list {.include "/run/cells.spice"} ".include \"[file join $root bench rectify_filter.sp]\"" \
        {.include "/run/header.spice"} {.param tone_peak=0.175} {.param f0=1000} .end]]

test wrapper_no_cells {a deck that includes its own cell file gets no cells line} -body {
    set text [rectify::wrapper "leak" [file join $root bench rectify_leak.sp] "" /run/header.spice {gmin 1e-17} {}]
    list [regexp -all {\.include} $text] [string match "*.control*" $text] [string match "*.param gmin=1e-17\n*" $text]
} -result {2 0 1}

test wrapper_unknown_setting {a setting that the deck does not declare fails} -body {
    rectify::wrapper "beta" [file join $root bench rectify_beta.sp] "" /run/header.spice {gate4 0.3} {}
} -returnCodes error -match glob -result {*rectify_beta.sp has no parameter gate4*}

test wrapper_garbled_setting {a setting that is no number fails} -body {
    rectify::wrapper "beta" [file join $root bench rectify_beta.sp] "" /run/header.spice {gate1 0.3V} {}
} -returnCodes error -match glob -result {*gate1*no number: 0.3V*}

test wrapper_missing_deck {a deck that is not there fails} -body {
    rectify::wrapper "filter" [file join $root bench no_such_deck.sp] "" /run/header.spice {} {}
} -returnCodes error -match glob -result {*no deck*no_such_deck.sp*}

test deck_settings {every setting that the bench passes is declared by its deck} -body {
    list [expr {[llength [lsearch -all -inline -exact [rectify::deck_params [file join $root bench rectify_filter.sp]] tone_peak]] == 1}] \
         [lsort [rectify::deck_params [file join $root bench rectify_beta.sp]]]
} -result {1 {gate1 gate2 gate3 gate_raise vdd vref}}

test tone_peak_mv {the tone peak is given in millivolts} -body {
    list [rectify::tone_peak 175] [rectify::tone_peak 62.5]
} -result {0.175 0.0625}

test tone_peak_garbled {a tone peak that is no number fails} -body {
    rectify::tone_peak 175mV
} -returnCodes error -match glob -result {*no number of millivolts*}

test tone_peak_negative {a tone peak of zero or below fails} -body {
    rectify::tone_peak -50
} -returnCodes error -match glob -result {*outside 1 to 900 mV*}

test tone_peak_in_volts {a tone peak written in volts fails} -body {
    rectify::tone_peak 0.2
} -returnCodes error -match glob -result {*outside*}

test main_bad_peak {the bench stops on a garbled tone peak before it runs anything} -body {
    rectify::main tone abc
} -returnCodes error -match glob -result {*no number of millivolts*}

cleanupTests
