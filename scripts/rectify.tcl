#!/usr/bin/env tclsh
# ==============================================================================
# rectify.tcl   Steady-state QFG gate shift under a sustained tone
# ==============================================================================
# A released QFG gate keeps its charge only as long as the leak onto it has
# no mean. Under a sustained tone the gate settles, over seconds to hours,
# at the shift where the mean leak current over one period is zero. That
# takes far too long to simulate, so the bench splits it:
#   1. the whole filter, tuned to 1 kHz, runs a 100 mV peak 1 kHz tone after
#      release, and each gate's swing about vqfg is written over one period;
#   2. the leak onto one gate of a lone qfg_resistor is swept against
#      (gate - vqfg) with gmin at 1e-17 S, far below the junction leak, and
#      the resistor's sensitivity to its gate voltage is measured;
#   3. each gate's settling shift is the zero of its mean leak current, and
#      f0 moves as the product of the two resistors' new values.
# Run as a command bench: it reads SIGNOFF_HEADER, SIGNOFF_NETLIST and
# SIGNOFF_DIR and prints rect_shift_mv (six gates), rect_beta_per_mv and
# rect_f0_shift_pct.

source [file join [file dirname [file normalize [info script]]] table.tcl]

namespace eval rectify {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

proc rectify::read_columns {path columns} {
    return [table::read_columns $path $columns]
}

# ------------------------------------------------------------------------------
# Zero-mean shift
# ------------------------------------------------------------------------------

# Current of a table {{voltage current} ...} at a voltage, by linear
# interpolation. Outside the table is an error, not an extrapolation.
proc rectify::current_at {table voltage} {
    set low 0
    set high [expr {[llength $table] - 1}]
    if {$voltage < [lindex $table $low 0] || $voltage > [lindex $table $high 0]} {
        error "gate voltage [format %.4f $voltage] V is outside the leak sweep"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $table $middle 0] <= $voltage} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $table $low] v1 i1
    lassign [lindex $table $high] v2 i2
    return [expr {$i1 + ($voltage - $v1) * ($i2 - $i1) / ($v2 - $v1)}]
}

# Time-weighted mean leak current for a swing {{time voltage} ...} shifted by shift
proc rectify::mean_current {table swing shift} {
    set total 0.0
    set span 0.0
    set previous {}
    foreach point $swing {
        lassign $point time voltage
        set current [current_at $table [expr {$voltage + $shift}]]
        if {$previous ne {}} {
            lassign $previous last_time last_current
            set step [expr {$time - $last_time}]
            set total [expr {$total + 0.5 * $step * ($current + $last_current)}]
            set span [expr {$span + $step}]
        }
        set previous [list $time $current]
    }
    if {$span <= 0.0} {
        error "the swing covers no time"
    }
    return [expr {$total / $span}]
}

# Swing less its own time-weighted mean
proc rectify::centred {swing} {
    set total 0.0
    set span 0.0
    for {set index 1} {$index < [llength $swing]} {incr index} {
        lassign [lindex $swing $index-1] t1 v1
        lassign [lindex $swing $index] t2 v2
        set total [expr {$total + 0.5 * ($t2 - $t1) * ($v1 + $v2)}]
        set span [expr {$span + $t2 - $t1}]
    }
    if {$span <= 0.0} {
        error "the swing covers no time"
    }
    set mean [expr {$total / $span}]
    set result {}
    foreach point $swing {
        lassign $point time voltage
        lappend result [list $time [expr {$voltage - $mean}]]
    }
    return $result
}

# Shift (V) at which the mean leak current of a centred swing is zero. The
# leak pulls the gate back toward zero shift, so the mean current falls as
# the shift rises; the root is bracketed by the widest shifts that keep the
# swing inside the table.
proc rectify::zero_mean_shift {table swing} {
    set swing [centred $swing]
    set lowest 1e30
    set highest -1e30
    foreach point $swing {
        set voltage [lindex $point 1]
        if {$voltage < $lowest} { set lowest $voltage }
        if {$voltage > $highest} { set highest $voltage }
    }
    # a hair inside the table, so rounding never lands a point past its ends
    set low [expr {[lindex $table 0 0] - $lowest + 1e-9}]
    set high [expr {[lindex $table end 0] - $highest - 1e-9}]
    if {$low >= $high} {
        error "the swing is wider than the leak sweep"
    }
    set at_low [mean_current $table $swing $low]
    set at_high [mean_current $table $swing $high]
    if {($at_low > 0) == ($at_high > 0)} {
        error "the mean leak current does not change sign within the sweep"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set at_middle [mean_current $table $swing $middle]
        if {($at_middle > 0) == ($at_low > 0)} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# f0 ratio from the gate shifts of both resistors and the sensitivity beta
# (1/V): each unit's resistance scales as exp(beta shift), the three units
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

# The netlist's qfg_resistor with its three gates on ports of their own
proc rectify::gates_cell {netlist_path} {
    set channel [open $netlist_path]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line {^\.subckt\s+qfg_resistor\s+([^\n]*)$} $text -> ports]} {
        error "$netlist_path has no .subckt qfg_resistor"
    }
    set start [string first $ports $text]
    set body_start [expr {[string first "\n" $text $start] + 1}]
    if {![regexp -nocase -indices -start $body_start -line {^\.ends\M.*$} $text ends]} {
        error "$netlist_path: qfg_resistor has no .ends"
    }
    set body [string range $text $body_start [expr {[lindex $ends 0] - 1}]]
    foreach gate {g1 g2 g3} {
        if {![regexp "\\m$gate\\M" $body]} {
            error "$netlist_path: qfg_resistor has no gate net $gate"
        }
    }
    return ".subckt qfg_resistor_gates [string trim $ports] g1 g2 g3\n$body.ends qfg_resistor_gates\n"
}

proc rectify::main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set root [file dirname [file dirname [file normalize [info script]]]]
    set vref 0.9
    if {[info exists ::env(SIGNOFF_VREF)]} {
        set vref $::env(SIGNOFF_VREF)
    }

    # 1: whole filter, sustained tone after release
    run_deck $folder filter [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {* rectify: whole filter under a sustained tone
.include "@HEADER@"
.include "@NETLIST@"

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} 0.1 1k 0.5m)
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)

.include "@ROOT@/bench/fixture.spice"

.control
let f0_target = 1000
.endc
.include "@ROOT@/bench/tune_f0.inc"
.include "@ROOT@/bench/tune_check.inc"

.control
destroy all
tran 1u 6.5m 0 1u
let swing_11 = v(xdut.xcore.xr1_g1) - v(xdut.vqfg)
let swing_12 = v(xdut.xcore.xr1_g2) - v(xdut.vqfg)
let swing_13 = v(xdut.xcore.xr1_g3) - v(xdut.vqfg)
let swing_21 = v(xdut.xcore.xr2_g1) - v(xdut.vqfg)
let swing_22 = v(xdut.xcore.xr2_g2) - v(xdut.vqfg)
let swing_23 = v(xdut.xcore.xr2_g3) - v(xdut.vqfg)
wrdata swing_11.txt swing_11
wrdata swing_12.txt swing_12
wrdata swing_13.txt swing_13
wrdata swing_21.txt swing_21
wrdata swing_22.txt swing_22
wrdata swing_23.txt swing_23
meas tran vqfg_tuned avg v(xdut.vqfg) from=5.5m to=6.5m
print vqfg_tuned > vqfg.txt
.endc
.end
}]
    set vqfg [lindex [read_columns_value [file join $folder vqfg.txt]] 0]

    # 2: leak onto one gate, and the gate sensitivity of one resistor
    set channel [open [file join $folder gates.spice] w]
    puts $channel [gates_cell $netlist]
    close $channel
    set low [expr {$vqfg - 0.25}]
    set high [expr {$vqfg + 0.25}]
    # At a gmin this far below the leak, a few sweep points can fail to
    # converge whatever the stepping, and which ones moves with gmin. The
    # sweep is repeated at the next gmin of a fixed list until one run has no
    # failed point. At ss_cold, 1e-16 S moved the leak by under 3 % against
    # 1e-18 S, and every gmin of the list is lower.
    set swept 0
    foreach gmin {1e-17 3e-18 3e-17 1e-18} {
        set deck [string map [list @HEADER@ $header @NETLIST@ $netlist @VQFG@ $vqfg @VREF@ $vref @LOW@ $low @HIGH@ $high @GMIN@ $gmin] {* rectify: leak onto one QFG gate
.include "@HEADER@"
.include "gates.spice"

vdd   vdd  0 {vdd}
vq    vqfg 0 @VQFG@
va    a    0 @VREF@
vb    b    0 @VREF@
vpre  pre  0 0
vg1   g1   0 @VQFG@
vg2   g2   0 @VQFG@
vg3   g3   0 @VQFG@
x1 a b vqfg pre vdd 0 g1 g2 g3 qfg_resistor_gates

* gmin far below the junction and channel leak of the gate
.option gmin=@GMIN@ abstol=1e-18 itl1=500 itl2=500

.control
dc vg1 @LOW@ @HIGH@ 0.001
let leak = -i(vg1)
wrdata leak.txt leak
destroy all

dc va 0.899 0.901 0.002
let r_held = (v(a)[1] - v(a)[0]) / (i(vb)[1] - i(vb)[0])
print r_held > r_held.txt
destroy all
alter vg1 dc = @VQFG@ + 0.001
alter vg2 dc = @VQFG@ + 0.001
alter vg3 dc = @VQFG@ + 0.001
dc va 0.899 0.901 0.002
let r_raised = (v(a)[1] - v(a)[0]) / (i(vb)[1] - i(vb)[0])
print r_raised > r_raised.txt
.endc
.end
}]
        if {[catch {run_deck $folder leak $deck 1} message]} {
            if {![string match "*did not converge*" $message]} {
                error $message
            }
            puts "rectify: leak sweep at gmin $gmin did not converge, next gmin"
            continue
        }
        set swept 1
        puts [format "rect_gmin_s = %g" $gmin]
        break
    }
    if {!$swept} {
        error "the leak sweep did not converge at any gmin of the list"
    }

    # 3: shifts and f0
    set table {}
    foreach row [read_columns [file join $folder leak.txt] 2] {
        lassign $row voltage current
        lappend table [list [expr {$voltage - $vqfg}] $current]
    }
    set held [lindex [read_columns_value [file join $folder r_held.txt]] 0]
    set raised [lindex [read_columns_value [file join $folder r_raised.txt]] 0]
    if {$held <= 0 || $raised <= 0} {
        error "resistance not positive: $held, $raised"
    }
    set beta [expr {log($raised / $held) / 0.001}]

    set shifts {}
    foreach resistor {1 2} {
        set list {}
        foreach gate {1 2 3} {
            set rows [read_columns [file join $folder swing_$resistor$gate.txt] 2]
            set end [lindex $rows end 0]
            set swing {}
            foreach row $rows {
                if {[lindex $row 0] >= $end - 1e-3} {
                    lappend swing $row
                }
            }
            set shift [zero_mean_shift $table $swing]
            lappend list $shift
            puts [format "rect_shift_mv = %.4f" [expr {$shift * 1e3}]]
        }
        lappend shifts $list
    }
    set ratio [f0_ratio [lindex $shifts 0] [lindex $shifts 1] $beta]
    puts [format "rect_vqfg_v = %.5f" $vqfg]
    puts [format "rect_beta_per_mv = %.5f" [expr {$beta / 1e3}]]
    puts [format "rect_f0_shift_pct = %.3f" [expr {100.0 * ($ratio - 1.0)}]]
}

# Value of a one-line 'name = number' file written by ngspice's print
proc rectify::read_columns_value {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {=\s*([-+0-9.eE]+)\s*$} [string trim $text] -> value] || ![string is double -strict $value]} {
        error "$path: no value in: [string trim $text]"
    }
    return [list $value]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rectify::main} message]} {
        puts stderr "rectify: $message"
        exit 1
    }
}
