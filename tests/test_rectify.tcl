# ==============================================================================
# test_rectify.tcl   Known answers for the gate rectification script
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts rectify.tcl]

set thermal 0.025852

# Leak table {{v i} ...} from -span to +span in 0.5 mV steps
proc table_of {function span} {
    set table {}
    for {set step -2000} {$step <= 2000} {incr step} {
        set voltage [expr {$span * $step / 2000.0}]
        lappend table [list $voltage [$function $voltage]]
    }
    return $table
}

# Current out of the gate, positive when the gate is high
proc diode_into_gate {voltage} {
    # n+ on the gate, p-well on vqfg: conducts when the gate is low
    expr {-1e-15 * (exp(-$voltage / $::thermal) - 1.0)}
}
proc diode_out_of_gate {voltage} {
    expr {1e-15 * (exp($voltage / $::thermal) - 1.0)}
}
proc odd_pair {voltage} {
    expr {[diode_into_gate $voltage] + [diode_out_of_gate $voltage]}
}

# One period of a sine, 400 points, optional mean
proc sine {amplitude {mean 0.0}} {
    set swing {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {1e-3 * $index / 400.0}]
        lappend swing [list $time [expr {$mean + $amplitude * sin(2 * $pi * $index / 400.0)}]]
    }
    return $swing
}

# I0 by its series
proc bessel_i0 {x} {
    set sum 1.0
    set term 1.0
    for {set k 1} {$k < 40} {incr k} {
        set term [expr {$term * ($x / 2.0) * ($x / 2.0) / ($k * $k)}]
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# A lone junction that conducts on the low half-cycle lifts the gate by
# Ut ln I0(A / Ut): 35.0 mV for 70 mV peak
test junction_shift {one junction, 70 mV peak} -body {
    set shift [rectify::zero_mean_shift [table_of diode_into_gate 0.2] [sine 0.07]]
    set expected [expr {$::thermal * log([bessel_i0 [expr {0.07 / $::thermal}]])}]
    list [expr {abs($shift - $expected) < 0.3e-3}] [expr {$expected > 0.0345 && $expected < 0.0355}]
} -result {1 1}

test junction_sign {the opposite junction pulls the gate down by as much} -body {
    set shift [rectify::zero_mean_shift [table_of diode_out_of_gate 0.2] [sine 0.07]]
    set expected [expr {-$::thermal * log([bessel_i0 [expr {0.07 / $::thermal}]])}]
    expr {abs($shift - $expected) < 0.3e-3}
} -result 1

test odd_pair {an anti-parallel pair of equal junctions gives no shift} -body {
    set shift [rectify::zero_mean_shift [table_of odd_pair 0.2] [sine 0.07]]
    expr {abs($shift) < 0.05e-3}
} -result 1

test mean_removed {the swing's own mean does not move the answer} -body {
    set centred [rectify::zero_mean_shift [table_of diode_into_gate 0.2] [sine 0.05]]
    set offset [rectify::zero_mean_shift [table_of diode_into_gate 0.2] [sine 0.05 0.02]]
    expr {abs($centred - $offset) < 1e-6}
} -result 1

test too_wide {a swing wider than the sweep fails} -body {
    rectify::zero_mean_shift [table_of odd_pair 0.05] [sine 0.07]
} -returnCodes error -match glob -result {*wider than the leak sweep*}

test no_root {a leak of one sign everywhere fails} -body {
    set table {}
    foreach point [table_of diode_into_gate 0.2] {
        lappend table [list [lindex $point 0] 1e-15]
    }
    rectify::zero_mean_shift $table [sine 0.07]
} -returnCodes error -match glob -result {*does not change sign*}

# The bracket's ends put the swing's lowest point on the table's first
# voltage. For these two values rounding lands it just below, which must not
# read as outside the sweep.
test table_edges {a swing that reaches the table's ends by rounding} -body {
    set first -0.2000411
    set lowest -0.052640000000000006
    set table {}
    for {set step 0} {$step <= 1000} {incr step} {
        set voltage [expr {$first - 2.0 * $first * $step / 1000.0}]
        lappend table [list $voltage [odd_pair $voltage]]
    }
    lset table end 0 [expr {-$first}]
    set swing [list [list 0 [expr {-$lowest}]] [list 0.5e-3 $lowest] [list 1e-3 [expr {-$lowest}]]]
    set shift [rectify::zero_mean_shift $table $swing]
    expr {abs($shift) < 1e-4}
} -result 1

test log_unconverged {a DC point that did not converge fails a strict deck} -body {
    set channel [open [file join $::root tests cases leak_unconverged.txt]]
    set log [read $channel]
    close $channel
    rectify::check_log leak $log 1
} -returnCodes error -match glob -result {*did not converge*}

test log_unconverged_loose {the same log passes where the deck is not strict} -body {
    set channel [open [file join $::root tests cases leak_unconverged.txt]]
    set log [read $channel]
    close $channel
    rectify::check_log filter $log 0
} -result {}

test log_gmin_recovered {a gmin stepping that a later method completes passes a strict deck} -body {
    rectify::check_log leak "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n" 1
} -result {}

test log_error {an ngspice error fails either way} -body {
    rectify::check_log leak "Error: unknown subckt: xq\n" 0
} -returnCodes error -match glob -result {*unknown subckt*}

# f0 from the shifts: a 10 mV rise on every gate of both resistors with
# beta = 30 / V lowers f0 by exp(-0.3)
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

test gates_cell {the gates come out as ports and the next cell is left out} -body {
    set text [rectify::gates_cell [file join $root tests cases cells_gates.spice]]
    list [string match "*.subckt qfg_resistor_gates a b vqfg precharge vdd vss g1 g2 g3*" $text] \
         [string match "*other*" $text] [string match "*.ends qfg_resistor_gates*" $text]
} -result {1 0 1}

test gates_missing {a netlist without a gate net fails} -body {
    rectify::gates_cell [file join $root tests cases cells_no_gate.spice]
} -returnCodes error -match glob -result {*no gate net g3*}

test columns_garbled {a short line fails} -body {
    rectify::read_columns [file join $root tests cases leak_garbled.txt] 2
} -returnCodes error -match glob -result {*expected 2 columns*}

test columns_missing {a missing file fails} -body {
    rectify::read_columns [file join $root tests cases no_such_leak.txt] 2
} -returnCodes error -match glob -result {*no file*}

test value_empty {a printed value with no number fails} -body {
    rectify::read_columns_value [file join $root tests cases value_empty.txt]
} -returnCodes error -match glob -result {*no value*}

cleanupTests
