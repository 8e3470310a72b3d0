#!/usr/bin/env tclsh
# ==============================================================================
# characterise.tcl   Block runs that set the filter model's parameters
# ==============================================================================
# Run as the command bench model. Every parameter of model/khn_model.sv comes
# from a block simulated here at the bench's corner, and the model is then
# run in Icarus and set against the transistors' f0 at 1 kHz.

set model_root [file dirname [file normalize [info script]]]
source [file join [file dirname $model_root] scripts table.tcl]
source [file join $model_root measure.tcl]

namespace eval characterise {
    # tuning grid of the resistor table and its coarser swing grid
    variable tune_step   0.05
    variable tune_points 19
    variable swing_every 2
    # triangle across the resistor and the voltages of the swing table
    variable swing_peak  0.3
    variable swing_step  0.05
    # time scale of the triangle: one period of a filter tuned by R0
    variable c_int_scale 5e-12
    # below about 5 Hz the triangle would outlast the gates' own leak
    variable longest_period 0.2
}

# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

# A line that ngspice writes on any failure. The tuning search expects its
# measure to miss while f0 is off the sweep.
proc characterise::check_log {name log} {
    foreach line [split $log "\n"] {
        if {[regexp {measure\s+f0_search\M} $line]} {
            continue
        }
        if {[regexp {^\s*(Error|ERROR|Fatal)\M|simulation\(s\) aborted|Timestep too small|no such vector} $line]} {
            error "ngspice: $name: [string trim $line]"
        }
    }
}

# The deck's rows are read from stdout alone. With stderr in the same file,
# ngspice's notes land between two flushes of stdout and split a row.
proc characterise::run_deck {folder name text} {
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > [file join $folder $name.log] 2> [file join $folder $name.err]} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $name: $message"
    }
    set texts {}
    foreach suffix {log err} {
        set channel [open [file join $folder $name.$suffix]]
        lappend texts [read $channel]
        close $channel
    }
    lassign $texts log notes
    check_log $name $log
    check_log $name $notes
    return $log
}

# Rows 'key v1 v2 ...' that a deck echoed, each with exactly count numbers
proc characterise::rows {log key count} {
    set result {}
    foreach line [split $log "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $key} {
            continue
        }
        set values [lrange $words 1 end]
        if {[llength $values] != $count} {
            error "$key: expected $count values: [string trim $line]"
        }
        foreach value $values {
            if {![measure::is_number $value]} {
                error "$key: not a number: [string trim $line]"
            }
        }
        lappend result $values
    }
    if {[llength $result] == 0} {
        error "no $key line in the log"
    }
    return $result
}

proc characterise::one_row {log key count} {
    set found [rows $log $key $count]
    if {[llength $found] != 1} {
        error "$key: [llength $found] lines where one was expected"
    }
    return [lindex $found 0]
}

# ------------------------------------------------------------------------------
# Netlist pieces
# ------------------------------------------------------------------------------

# Lines of a subcircuit body that match a pattern
proc characterise::body_lines {path subckt pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    set found {}
    foreach line [split $text "\n"] {
        if {[regexp -nocase "^\\.subckt\\s+$subckt\\M" $line]} {
            set inside 1
            continue
        }
        if {$inside && [regexp -nocase {^\.ends} $line]} {
            break
        }
        if {$inside && [regexp -nocase $pattern $line]} {
            lappend found $line
        }
    }
    if {[llength $found] == 0} {
        error "$path: no line of $subckt matches $pattern"
    }
    return $found
}

# The summing network of khn_filter, and every capacitor between the first
# integrator's input and output in the core as simulated: its MIM units and,
# once drawn, the wiring between them (a twentieth of C_int)
proc characterise::passives_cells {root netlist} {
    set filter [file join $root netlist khn_filter.spice]
    set network [body_lines $filter khn_filter {^x\S+\s+\S+\s+\S+\s+vss\s+sky130_fd_pr__res_}]
    set units [body_lines $netlist khn_core {^[xc]\S*\s+(x1\s+bp|bp\s+x1)\s}]
    set text ".subckt summing_network vin sn hp lp bp sp vcm vss\n[join $network \n]\n.ends summing_network\n"
    append text ".subckt c_int x1 bp\n[join $units \n]\n.ends c_int\n"
    return $text
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

proc characterise::filter_deck {header netlist root} {
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {* model: whole filter tuned to 1 kHz
.include "@HEADER@"
.include "@NETLIST@"

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include "@ROOT@/bench/fixture.spice"

.control
let f0_target = 1000
.endc
.include "@ROOT@/bench/tune_f0.inc"
.include "@ROOT@/bench/tune_check.inc"

.control
echo filter_tuned $&vt_found $&f0_found
.endc
.end
}]
}

# One qfg_resistor with its own gate_bias, the OTA loop opened at AC, and
# the buffer, all biased from the bias mirror as in the filter. Terminal b
# is held at vcm and a at vcm plus the test voltage, as the integrator's
# virtual ground holds them, and the guard nodes follow a as they follow
# the integrator's input.
proc characterise::blocks_deck {header netlist triangles} {
    variable tune_step
    variable tune_points
    set steps {}
    for {set index 0} {$index < $tune_points} {incr index} {
        set vtune [format %.3f [expr {$index * $tune_step}]]
        append steps [string map [list @VT@ $vtune] {
alter vtune_src dc = @VT@
op
let vq = v(xgb.cq) - v(vcm)
echo row_tune @VT@ $&vq
destroy all
alter vtest acmag = 1
ac lin 1 1k 1k
let y = -i(vbm) / (v(a) - v(b))
let r0 = 1 / real(y)
let c_ft = imag(y) / (2 * pi * 1k)
echo row_r0 @VT@ $&r0 $&c_ft
destroy all
alter vtest acmag = 0
}]
    }
    # The gates float during the triangles, and ngspice integrates its Newton
    # residual onto them, so the triangles run last, at tolerances far below
    # the sign-off default that the operating points and AC runs keep.
    # precharge is high in each triangle's operating point, as at t = 0 of
    # vpre's waveform. At these tolerances that point needs more iterations
    # per gmin step than the default 50 (vtune = 0.1 V at ss_cold); without
    # them ngspice falls back to a transient operating point, from which the
    # gates drifted 60 mV after release. The triangles run on KLU: with the
    # Sparse solver the triangle at vtune = 0.4 V stopped at the release with
    # 'timestep too small' (tt), whatever the largest step, Gear integration
    # or the iteration limit, and KLU ran every triangle.
    set triangle_steps {}
    if {[llength $triangles] > 0} {
        append triangle_steps {
op
let supply = v(vdd)
alter vpre dc = $&supply
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18 itl1=500 itl2=500
option klu
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol
}
    }
    foreach {vtune period stop pwl} $triangles {
        append triangle_steps [string map [list @VT@ $vtune @PWL@ $pwl @STOP@ $stop @STEP@ [expr {$period / 2000.0}] @NAME@ [format triangle_%.3f.txt $vtune]] {
alter vtune_src dc = @VT@
alter @vtest[pwl] = [ @PWL@ ]
tran @STEP@ @STOP@ 0 @STEP@
let across = v(a) - v(b)
let current = -i(vbm)
wrdata @NAME@ across current
destroy all
}]
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @STEPS@ $steps @TRIANGLES@ $triangle_steps] {* model: gate bias, resistor, OTA and buffer
.include "@HEADER@"
.include "@NETLIST@"

* Each source reaches the blocks through an impedance, the fixture's where it
* has one. With ideal sources on capacitive nodes the triangles' transients
* stop at the release with 'timestep too small' under the tight tolerances.
vdd       vdd_src  0 dc {vdd} ac 0
rvdd      vdd_src  vdd 10
vref_src  vref_src 0 {vref}
rvref     vref_src vref 10k
ibias     0        ibias {ibias}
vtune_src tune_src 0 0.45
rvtune    tune_src vtune 10k
vpre      pre_src  0 dc 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
rpre      pre_src  pre 100

xbias vdd 0 ibias ib_sum ib_int1 ib_int2 ib_cm ib_gb1 ib_gb2 bias_mirror
xcm   vdd 0 vref vcm ib_cm cm_buffer

* resistor under test and its gate bias
eb    b_copy 0 vcm 0 1
rb    b_copy bh 100
vbm   bh b 0
ea    a_copy 0 vcm 0 1
ra    a_copy ah 100
vtest a ah dc 0 ac 0 pwl(0 0 1 0)
xgb   vdd 0 a vtune vcm ib_gb1 vg1 vg2 vg3 gate_bias
xpre  vdd 0 pre close_b open_pulse dummy hold precharge_driver
xr    a b vg1 vg2 vg3 close_b open_pulse dummy hold vdd 0 qfg_resistor

* The second resistor's gate bias puts its own replica on vcm, as in the
* filter. Its input is a copy of vcm, so that its replica's current stays
* off the buffer.
ea2   a2_copy 0 vcm 0 1
ra2   a2_copy a2 100
xgb2  vdd 0 a2 vtune vcm ib_gb2 vg21 vg22 vg23 gate_bias

* OTA under test, loop closed at DC only, into C_int
vinp  inp_src 0 dc {vref} ac 0
rinp  inp_src inp 100
xota  vdd 0 inp inn out ib_int1 miller_ota
rfb   out inn 1g
cfb   inn 0 1
cload out 0 5p

* the mirror's other outputs into followers
xsum  vdd 0 vref fs fs ib_sum miller_ota
xint  vdd 0 vref fi fi ib_int2 miller_ota

.control
@STEPS@
alter vtune_src dc = 0.45
op
let vos_ota = v(out) - v(inp)
let vos_cm = v(vcm) - v(vref)
echo row_offsets $&vos_ota $&vos_cm
let input = v(a) - v(vcm)
let tap_1 = v(vg1) - v(xgb.cq)
let tap_2 = v(vg2) - v(xgb.cq)
let tap_3 = v(vg3) - v(xgb.cq)
echo row_guard_low $&input $&tap_1 $&tap_2 $&tap_3
destroy all

alter vtest dc = 0.1
op
let input = v(a) - v(vcm)
let tap_1 = v(vg1) - v(xgb.cq)
let tap_2 = v(vg2) - v(xgb.cq)
let tap_3 = v(vg3) - v(xgb.cq)
echo row_guard_high $&input $&tap_1 $&tap_2 $&tap_3
destroy all
alter vtest dc = 0

alter vinp acmag = 1
ac dec 50 0.1 1e8
let gain_db = db(v(out))
meas ac a0_db find gain_db at=1
meas ac gbw_hz when gain_db=0 cross=1
echo row_ota $&a0_db $&gbw_hz
destroy all

alter vinp acmag = 0
alter vdd acmag = 1
ac lin 1 1k 1k
let a_dd = real(v(out))
let g_cm = real(v(vcm))
let g_q = real(v(xgb.cq) - v(vcm))
let g_gate = real((v(xr.g1) + v(xr.g2) + v(xr.g3)) / 3 - v(vcm))
echo row_supply $&a_dd $&g_cm $&g_q $&g_gate
destroy all
@TRIANGLES@
.endc
.end
}]
}

proc characterise::passives_deck {header cells} {
    return [string map [list @HEADER@ $header @CELLS@ $cells] {* model: summing network and C_int
.include "@HEADER@"
.include "@CELLS@"

* every end 10 mV above its amplifier input, inputs at the common mode
vsn  sn  0 0.9
vsp  sp  0 0.9
vvin vin 0 0.91
vhp  hp  0 0.91
vlp  lp  0 0.91
vbp  bp  0 0.91
vvcm vcm 0 0.91
xnet vin sn hp lp bp sp vcm 0 summing_network

vc   top 0 dc 0.9 ac 1
xc   top 0 c_int

.control
op
let r_in = 0.01 / -i(vvin)
let r_fb = 0.01 / -i(vhp)
let r_lp = 0.01 / -i(vlp)
let r_bp = 0.01 / -i(vbp)
let r_cm = 0.01 / -i(vvcm)
echo row_network $&r_in $&r_fb $&r_lp $&r_bp $&r_cm
destroy all
ac lin 1 1k 1k
let c_int = -imag(i(vc)) / (2 * pi * 1k)
echo row_c_int $&c_int
.endc
.end
}]
}

# ------------------------------------------------------------------------------
# Triangle across the resistor
# ------------------------------------------------------------------------------

# Two periods of 0, +peak, -peak, 0 starting after the release. The period is
# that of a filter tuned by R0 with a 5 pF C_int, so the displacement current
# is the same fraction of the channel current at every vtune, up to 0.2 s.
proc characterise::triangle {r0} {
    variable swing_peak
    variable c_int_scale
    variable longest_period
    set period [expr {min(2.0 * acos(-1) * $r0 * $c_int_scale, $longest_period)}]
    set start 150e-6
    set points [list 0 0 $start 0]
    for {set cycle 0} {$cycle < 2} {incr cycle} {
        set base [expr {$start + $cycle * $period}]
        lappend points [expr {$base + 0.25 * $period}] $swing_peak
        lappend points [expr {$base + 0.75 * $period}] [expr {-$swing_peak}]
        lappend points [expr {$base + $period}] 0
    }
    set stop [expr {$start + 2.0 * $period}]
    return [list $period $stop [join [lmap value $points {format %.6g $value}] " "]]
}

proc characterise::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Channel current against voltage from the second period: the rising and
# falling branches are read at each voltage of the grid and averaged, so the
# displacement current, odd in dv/dt, cancels.
proc characterise::swing_currents {rows start period} {
    variable swing_peak
    variable swing_step
    set from [expr {$start + $period}]
    set count [expr {int(round($swing_peak / $swing_step))}]
    set result {}
    for {set index -$count} {$index <= $count} {incr index} {
        set target [expr {$index * $swing_step}]
        set rising {}
        set falling {}
        for {set row 1} {$row < [llength $rows]} {incr row} {
            lassign [lindex $rows $row-1] t1 v1 i1
            lassign [lindex $rows $row] t2 v2 i2
            # rounding leaves the ends of the pwl a hair off zero
            set v1 [expr {round($v1 * 1e9) / 1e9}]
            set v2 [expr {round($v2 * 1e9) / 1e9}]
            if {$t2 < $from || $v1 == $v2} {
                continue
            }
            if {($v1 - $target) * ($v2 - $target) > 0} {
                continue
            }
            set current [expr {$i1 + ($target - $v1) * ($i2 - $i1) / ($v2 - $v1)}]
            if {$v2 > $v1} {
                lappend rising $current
            } else {
                lappend falling $current
            }
        }
        # The peaks are turning points, where the displacement current jumps.
        # They are read from the samples on either side of the one nearest to
        # the peak, each scaled from its own voltage to the peak's.
        if {abs($index) == $count} {
            set nearest -1
            for {set row 1} {$row < [llength $rows] - 1} {incr row} {
                lassign [lindex $rows $row] time voltage
                if {$time < $from} {
                    continue
                }
                if {$nearest < 0 || abs($voltage - $target) < abs([lindex $rows $nearest 1] - $target)} {
                    set nearest $row
                }
            }
            if {$nearest < 0 || abs([lindex $rows $nearest 1] - $target) > 0.01 * $swing_peak} {
                error "the triangle never reaches [format %.3f $target] V"
            }
            set rising {}
            set falling {}
            foreach side {-1 1} {
                lassign [lindex $rows $nearest+$side] time voltage current
                if {$voltage * $target <= 0} {
                    error "the triangle turns at [format %.3f $voltage] V, not at its peak"
                }
                lappend [expr {$side < 0 ? "rising" : "falling"}] [expr {$current * $target / $voltage}]
            }
        }
        if {[llength $rising] == 0 || [llength $falling] == 0} {
            error "the triangle crosses [format %.3f $target] V on one branch only"
        }
        set up [mean $rising]
        set down [mean $falling]
        lappend result [list $target [expr {0.5 * ($up + $down)}]]
    }
    return $result
}

# R at each grid voltage relative to the small-signal slope of the same curve,
# taken from the two points next to zero. At zero the ratio is 1.
proc characterise::swing_shape {currents} {
    set middle [expr {[llength $currents] / 2}]
    lassign [lindex $currents $middle-1] v_low i_low
    lassign [lindex $currents $middle+1] v_high i_high
    set slope [expr {($i_high - $i_low) / ($v_high - $v_low)}]
    if {$slope <= 0} {
        error "the resistor's small-signal conductance is not positive"
    }
    set shape {}
    foreach point $currents {
        lassign $point voltage current
        if {$voltage == 0} {
            lappend shape 1.0
            continue
        }
        if {$current * $voltage <= 0} {
            error "current against [format %.3f $voltage] V has the wrong sign"
        }
        lappend shape [expr {($voltage / $current) * $slope}]
    }
    return $shape
}

# ------------------------------------------------------------------------------
# Parameters of the model
# ------------------------------------------------------------------------------

proc characterise::sv_real {value} {
    return [format %.9e $value]
}

proc characterise::write_parameters {path parameters tune shapes} {
    variable swing_peak
    variable swing_step
    variable tune_step
    variable swing_every
    set channel [open $path w]
    puts $channel "// Generated by model/characterise.tcl from the block runs of this folder."
    puts $channel "// Do not edit. Every value is a figure of this corner's simulations."
    foreach {name value} $parameters {
        puts $channel [format "localparam real %-10s = %s;" $name [sv_real $value]]
    }
    puts $channel [format "localparam int  %-10s = %d;" TUNE_N [llength $tune]]
    puts $channel [format "localparam real %-10s = %s;" TUNE_STEP [sv_real $tune_step]]
    puts $channel [format "localparam int  %-10s = %d;" SHAPE_N [llength $shapes]]
    puts $channel [format "localparam int  %-10s = %d;" SHAPE_EVERY $swing_every]
    puts $channel [format "localparam int  %-10s = %d;" SWING_N [llength [lindex $shapes 0]]]
    puts $channel [format "localparam real %-10s = %s;" SWING_STEP [sv_real $swing_step]]
    puts $channel [format "localparam real %-10s = %s;" SWING_PEAK [sv_real $swing_peak]]

    puts $channel "\nfunction automatic real tune_vq(input int index);\n  case (index)"
    set index 0
    foreach row $tune {
        puts $channel "    $index: return [sv_real [lindex $row 1]];"
        incr index
    }
    puts $channel "    default: return 0.0;\n  endcase\nendfunction"

    puts $channel "\nfunction automatic real tune_log_r0(input int index);\n  case (index)"
    set index 0
    foreach row $tune {
        puts $channel "    $index: return [sv_real [expr {log([lindex $row 2])}]];"
        incr index
    }
    puts $channel "    default: return 0.0;\n  endcase\nendfunction"

    puts $channel "\nfunction automatic real tune_c_ft(input int index);\n  case (index)"
    set index 0
    foreach row $tune {
        puts $channel "    $index: return [sv_real [lindex $row 3]];"
        incr index
    }
    puts $channel "    default: return 0.0;\n  endcase\nendfunction"

    puts $channel "\nfunction automatic real swing_shape(input int row, input int column);\n  case (row * SWING_N + column)"
    set row 0
    foreach shape $shapes {
        set column 0
        foreach value $shape {
            puts $channel "    [expr {$row * [llength $shape] + $column}]: return [sv_real $value];"
            incr column
        }
        incr row
    }
    puts $channel "    default: return 1.0;\n  endcase\nendfunction"
    close $channel
}

# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

proc characterise::compile_model {folder step} {
    global model_root
    set binary [file join $folder khn_tb_[string map {. p - m} [format %g $step]].vvp]
    if {[catch {exec iverilog -g2012 -Wall -I $folder -P khn_tb.T_STEP=$step -o $binary \
            [file join $model_root khn_model.sv] [file join $model_root khn_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }
    return $binary
}

# One run of the model's testbench: writes samples of hp, bp and lp over
# the window into file and returns its rows
proc characterise::run_model {binary folder name arguments} {
    set path [file join $folder $name.txt]
    set plus [list +out=$path]
    foreach {key value} $arguments {
        lappend plus +$key=$value
    }
    if {[catch {exec vvp -n $binary {*}$plus 2>@1} message]} {
        error "vvp failed on $name: $message"
    }
    if {![regexp {khn_tb: done} $message]} {
        error "the model's testbench did not finish $name: $message"
    }
    return [table::read_columns $path 4]
}

# f0 and Q of the model. f0 is where |hp| = |lp|, from tones at fixed ratios
# around a guess. Q comes from |bp| at those tones against |bp| at f0. The
# step is a thousandth of the guess's period, and six periods settle a Q of
# 1 to well under a part in a million. Returns {f0 Q}.
proc characterise::model_response {folder vtune vdd guess {sweep {0.5 0.63 0.8 0.9 1.0 1.11 1.25 1.6 2.0}} {per_period 1000}} {
    set step [expr {1.0 / ($guess * $per_period)}]
    set binary [compile_model $folder $step]
    set tone [list $binary $folder $vtune $vdd $guess $step]
    set ratios {}
    set bands {}
    foreach ratio $sweep {
        lassign [model_tone {*}$tone [expr {$guess * $ratio}]] hp bp lp
        lappend ratios [list [expr {$guess * $ratio}] [expr {20.0 * log10($hp / $lp)}]]
        lappend bands [list [expr {$guess * $ratio}] $bp]
    }
    set f0 [measure::crossing $ratios]
    set peak [lindex [model_tone {*}$tone $f0] 1]
    return [list $f0 [measure::bandpass_q $bands $f0 $peak]]
}

# f0 alone, from fewer and coarser tones when the guess is close
proc characterise::model_f0 {folder vtune vdd guess {sweep {0.5 0.63 0.8 0.9 1.0 1.11 1.25 1.6 2.0}} {per_period 1000}} {
    set step [expr {1.0 / ($guess * $per_period)}]
    set binary [compile_model $folder $step]
    set ratios {}
    foreach ratio $sweep {
        set frequency [expr {$guess * $ratio}]
        lassign [model_tone $binary $folder $vtune $vdd $guess $step $frequency] hp bp lp
        lappend ratios [list $frequency [expr {20.0 * log10($hp / $lp)}]]
    }
    return [measure::crossing $ratios]
}

# Amplitudes {hp bp lp} of the model's outputs for a 10 mV tone
proc characterise::model_tone {binary folder vtune vdd guess step frequency} {
    set rows [run_model $binary $folder [format tone_%.1f $frequency] [list vtune $vtune \
        vdd $vdd amplitude 0.01 frequency $frequency settle [expr {250e-6 + 6.0 / $guess}] \
        window [expr {4.0 / $frequency}]]]
    return [lmap column {1 2 3} {measure::amplitude [measure::column $rows $column] $frequency $step}]
}

# lp THD of the model for a tone of amplitude at frequency
proc characterise::model_thd {folder vtune vdd amplitude frequency} {
    set step [expr {1.0 / ($frequency * 1000.0)}]
    set binary [compile_model $folder $step]
    set rows [run_model $binary $folder [format thd_%.0f_%.0f [expr {$amplitude * 1e3}] $frequency] \
        [list vtune $vtune vdd $vdd amplitude $amplitude frequency $frequency \
            settle [expr {max(6e-3, 6.0 / $frequency)}] window [expr {4.0 / $frequency}]]]
    return [measure::thd [measure::column $rows 3] $frequency $step]
}

# VDD to lp rejection of the model in dB for a 10 mV ripple, vin at vref
proc characterise::model_psrr {folder vtune vdd frequency} {
    set ripple 0.01
    set step [expr {min(1e-6, 1.0 / ($frequency * 200.0))}]
    set binary [compile_model $folder $step]
    set periods [expr {max(4, int($frequency / 250.0))}]
    set rows [run_model $binary $folder [format psrr_%.0f $frequency] \
        [list vtune $vtune vdd $vdd amplitude 0 frequency $frequency ripple $ripple \
            ripple_frequency $frequency settle 3.5e-3 window [expr {$periods / $frequency}]]]
    set lp [measure::amplitude [measure::column $rows 3] $frequency $step]
    return [expr {-20.0 * log10($lp / $ripple)}]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

proc characterise::main {} {
    variable tune_step
    variable tune_points
    variable swing_every
    global model_root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    set root [file dirname $model_root]
    foreach name {SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set vdd $::env(SIGNOFF_VDD)
    set vref 0.9
    if {[info exists ::env(SIGNOFF_VREF)]} {
        set vref $::env(SIGNOFF_VREF)
    }

    # transistors' f0 at 1 kHz
    set log [run_deck $folder filter [filter_deck $header $netlist $root]]
    lassign [one_row $log filter_tuned 2] vt_found f0_found
    puts [format "vtune_v = %.5f" $vt_found]
    puts [format "f0_transistors_hz = %.2f" $f0_found]

    # first pass: tuning table, which sets each triangle's period
    set log [run_deck $folder blocks [blocks_deck $header $netlist {}]]
    set tune {}
    foreach vq [rows $log row_tune 2] r0 [rows $log row_r0 3] {
        if {$vq eq {} || $r0 eq {}} {
            error "the tuning table is short"
        }
        lassign $vq vtune value
        lassign $r0 vtune_r resistance c_ft
        if {$vtune != $vtune_r} {
            error "tuning table: gate level at vtune $vtune against R0 at $vtune_r"
        }
        if {$resistance <= 0} {
            error "tuning table: R0 $resistance at vtune $vtune"
        }
        lappend tune [list $vtune $value $resistance $c_ft]
    }
    if {[llength $tune] != $tune_points} {
        error "tuning table has [llength $tune] rows, not $tune_points"
    }

    # second pass: triangles at every swing_every-th vtune
    set triangles {}
    set timing {}
    for {set index 0} {$index < $tune_points} {incr index $swing_every} {
        lassign [lindex $tune $index] vtune value resistance
        lassign [triangle $resistance] period stop pwl
        lappend triangles $vtune $period $stop $pwl
        lappend timing [list $vtune $period]
    }
    set log [run_deck $folder blocks [blocks_deck $header $netlist $triangles]]
    lassign [one_row $log row_offsets 2] vos_ota vos_cm
    lassign [one_row $log row_ota 2] a0_db gbw_hz
    lassign [one_row $log row_supply 4] a_dd g_cm g_q g_gate

    # Each guard's share of the input is read from a 0.1 V step, because a
    # ratio at one point would take in the guard's own offset from cq.
    lassign [one_row $log row_guard_low 4] input_low tap_low(1) tap_low(2) tap_low(3)
    lassign [one_row $log row_guard_high 4] input_high tap_high(1) tap_high(2) tap_high(3)
    if {abs($input_high - $input_low - 0.1) > 1e-3} {
        error "the input moved [expr {$input_high - $input_low}] V, not 0.1 V"
    }
    foreach k {1 2 3} {
        set w_$k [expr {($tap_high($k) - $tap_low($k)) / ($input_high - $input_low)}]
    }
    if {!(0 < $w_3 && $w_3 < $w_2 && $w_2 < $w_1 && $w_1 < 1)} {
        error "guard taps out of order: $w_1 $w_2 $w_3"
    }
    set shapes {}
    foreach point $timing {
        lassign $point vtune period
        set rows [table::read_columns [file join $folder [format triangle_%.3f.txt $vtune]] 4]
        set rows [lmap row $rows {list [lindex $row 0] [lindex $row 1] [lindex $row 3]}]
        lappend shapes [swing_shape [swing_currents $rows 150e-6 $period]]
    }

    # summing network and C_int
    set channel [open [file join $folder passives_cells.spice] w]
    puts $channel [passives_cells $root $netlist]
    close $channel
    set log [run_deck $folder passives [passives_deck $header [file join $folder passives_cells.spice]]]
    lassign [one_row $log row_network 5] r_in r_fb r_lp r_bp r_cm
    lassign [one_row $log row_c_int 1] c_int

    set a0 [expr {pow(10.0, $a0_db / 20.0)}]
    set parameters [list \
        VDD0 $vdd VOS_CM $vos_cm G_CM $g_cm G_Q $g_q G_GATE $g_gate \
        W_1 $w_1 W_2 $w_2 W_3 $w_3 \
        A0 $a0 GBW $gbw_hz VOS_OTA $vos_ota A_DD $a_dd \
        R_IN $r_in R_FB $r_fb R_LP $r_lp R_BP $r_bp R_CM $r_cm C_INT $c_int]
    write_parameters [file join $folder khn_params.svh] $parameters $tune $shapes
    foreach {name value} $parameters {
        puts [format "[string tolower $name] = %.6g" $value]
    }

    # the model at the transistors' vtune
    lassign [model_response $folder $vt_found $vdd $f0_found] f0_model q_model
    puts [format "f0_model_hz = %.2f" $f0_model]
    puts [format "q = %.4f" $q_model]
    puts [format "f0_error_pct = %.3f" [expr {100.0 * abs($f0_model / $f0_found - 1.0)}]]

    # figures set against the transistors' benches in the datasheet
    puts [format "thd_pct = %.3f" [model_thd $folder $vt_found $vdd 0.1 1000.0]]
    puts [format "psrr_1k_db = %.2f" [model_psrr $folder $vt_found $vdd 1000.0]]
    puts [format "psrr_100k_db = %.2f" [model_psrr $folder $vt_found $vdd 100000.0]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
