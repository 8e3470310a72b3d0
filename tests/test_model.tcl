# ==============================================================================
# test_model.tcl   Known answers for the model's measurements
# ==============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model characterise.tcl]
set cases [file join $root tests cases]

set pi [expr {acos(-1)}]

# Samples of a sum of harmonics {{harmonic amplitude phase} ...} plus a mean
proc tone {frequency step count harmonics {mean 0.0}} {
    set samples {}
    for {set index 0} {$index < $count} {incr index} {
        set value $mean
        foreach term $harmonics {
            lassign $term harmonic amplitude phase
            set value [expr {$value + $amplitude * sin(2.0 * $::pi * $frequency * $harmonic * $index * $step + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Tone amplitude and THD
# ------------------------------------------------------------------------------

test amplitude-known {peak amplitude of a tone over four periods, mean ignored} -body {
    set samples [tone 1000 1e-6 4000 {{1 0.3 0.4}} 0.9]
    format %.6f [measure::amplitude $samples 1000 1e-6]
} -result 0.300000

test amplitude-short-window {a window a step short of four periods keeps the mean out} -body {
    set samples [tone 990 [expr {1.0 / 1.1e6}] 4444 {{1 0.01 0.2}} 0.9]
    format %.5f [measure::amplitude $samples 990 [expr {1.0 / 1.1e6}]]
} -result 0.01000

test amplitude-double {twice the tone reads twice the amplitude} -body {
    set samples [tone 1000 1e-6 4000 {{1 0.6 0.0}}]
    format %.6f [measure::amplitude $samples 1000 1e-6]
} -result 0.600000

test amplitude-other-bin {a tone at another bin does not leak into this one} -body {
    set samples [tone 2000 1e-6 4000 {{1 0.5 0.0}}]
    expr {[measure::amplitude $samples 1000 1e-6] < 1e-9}
} -result 1

test thd-known {ten per cent second and third harmonic} -body {
    set samples [tone 1000 1e-6 4000 {{1 0.1 0.0} {2 0.006 0.3} {3 0.008 1.1}}]
    format %.4f [measure::thd $samples 1000 1e-6]
} -result 10.0000

test thd-pure {a pure tone has no distortion} -body {
    set samples [tone 1000 1e-6 4000 {{1 0.1 0.0}}]
    expr {[measure::thd $samples 1000 1e-6] < 1e-6}
} -result 1

test window-partial {a window of three and a half periods is refused} -body {
    measure::amplitude [tone 1000 1e-6 3500 {{1 0.1 0.0}}] 1000 1e-6
} -returnCodes error -match glob -result {*not a whole number}

test window-short {too few samples are refused} -body {
    measure::amplitude {0.1 0.2 0.3} 1000 1e-6
} -returnCodes error -match glob -result {*too few*}

test window-garbled {a word in the samples is refused} -body {
    set samples [tone 1000 1e-5 400 {{1 0.1 0.0}}]
    lset samples 10 nan-ish
    measure::amplitude $samples 1000 1e-5
} -returnCodes error -match glob -result {sample is not a number*}

# ------------------------------------------------------------------------------
# Crossing
# ------------------------------------------------------------------------------

# |hp / lp| of an ideal KHN in dB is 40 log10(f / f0)
proc ideal_points {f0 ratios} {
    return [lmap ratio $ratios {list [expr {$f0 * $ratio}] [expr {40.0 * log10($ratio)}]}]
}

test crossing-known {f0 of an ideal response between two tones} -body {
    format %.2f [measure::crossing [ideal_points 1234.0 {0.5 0.8 1.1 2.0}]]
} -result 1234.00

test crossing-first {the first crossing is taken} -body {
    format %.1f [measure::crossing {{100 -3} {200 3} {300 -3} {400 3}}]
} -result 141.4

test crossing-none {a sweep that stays above zero is an error} -body {
    measure::crossing {{100 1} {200 2} {400 3}}
} -returnCodes error -match glob -result {*does not cross zero*}

test crossing-falling {frequencies out of order are an error} -body {
    measure::crossing {{200 -1} {100 1}}
} -returnCodes error -match glob -result {frequencies must rise*}

test crossing-garbled {a point that is no number is an error} -body {
    measure::crossing {{100 -1} {200 x}}
} -returnCodes error -match glob -result {point is not*}

# ------------------------------------------------------------------------------
# Band-pass Q
# ------------------------------------------------------------------------------

# |bp| of a band-pass of gain 1 at f0 = 1 kHz
proc bandpass_points {q ratios} {
    return [lmap ratio $ratios {
        list [expr {1000.0 * $ratio}] [expr {1.0 / sqrt(1.0 + $q * $q * ($ratio - 1.0 / $ratio) ** 2)}]
    }]
}

test q-known {Q of 0.7 from tones of a second-order band-pass} -body {
    format %.4f [measure::bandpass_q [bandpass_points 0.7 {0.5 0.63 0.9 1.6 2.0}] 1000.0 1.0]
} -result 0.7000

test q-double {Q of 1.4 reads twice Q of 0.7} -body {
    format %.4f [measure::bandpass_q [bandpass_points 1.4 {0.5 0.63 0.9 1.6 2.0}] 1000.0 1.0]
} -result 1.4000

test q-near-only {tones all close to f0 are refused} -body {
    measure::bandpass_q [bandpass_points 1.0 {0.9 1.1}] 1000.0 1.0
} -returnCodes error -match glob -result {fewer than two*}

test q-above-peak {a tone above the peak is refused} -body {
    measure::bandpass_q {{500 0.5} {2000 1.2}} 1000.0 1.0
} -returnCodes error -match glob -result {*above the peak*}

# ------------------------------------------------------------------------------
# Swing table from a triangle
# ------------------------------------------------------------------------------

# Rows {time voltage current} of two triangle periods across a resistor with
# a capacitor in parallel: current = v / (r (1 + k v^2)) + c dv/dt
proc triangle_rows {r c k period sign} {
    set peak $characterise::swing_peak
    set start 150e-6
    set rows {}
    set count 4000
    for {set index 0} {$index <= $count} {incr index} {
        set phase [expr {double($index) / 2000.0}]
        set within [expr {$phase - floor($phase)}]
        if {$within < 0.25} {
            set voltage [expr {4.0 * $peak * $within}]
            set slope [expr {4.0 * $peak / $period}]
        } elseif {$within < 0.75} {
            set voltage [expr {$peak - 4.0 * $peak * ($within - 0.25)}]
            set slope [expr {-4.0 * $peak / $period}]
        } else {
            set voltage [expr {-$peak + 4.0 * $peak * ($within - 0.75)}]
            set slope [expr {4.0 * $peak / $period}]
        }
        set time [expr {$start + $phase * $period}]
        set current [expr {$sign * $voltage / ($r * (1.0 + $k * $voltage * $voltage)) + $c * $slope}]
        lappend rows [list $time $voltage $current]
    }
    return $rows
}

test shape-linear {a linear resistor with a parallel capacitor has a flat shape} -body {
    set rows [triangle_rows 1e8 1e-13 0.0 1e-3 1]
    set shape [characterise::swing_shape [characterise::swing_currents $rows 150e-6 1e-3]]
    set worst 0.0
    foreach value $shape {
        set worst [expr {max($worst, abs($value - 1.0))}]
    }
    expr {$worst < 1e-3}
} -result 1

test shape-known {R rising as 1 + k v^2 reads 1 + k v^2 at the peak} -body {
    set rows [triangle_rows 1e8 1e-13 2.0 1e-3 1]
    set shape [characterise::swing_shape [characterise::swing_currents $rows 150e-6 1e-3]]
    # the slope is taken at +-50 mV, where R is already 1 + 2 (0.05)^2
    expr {abs([lindex $shape end] * (1.0 + 2.0 * 0.0025) - 1.18) < 0.002}
} -result 1

test shape-sign {a current of the wrong sign is refused} -body {
    set rows [triangle_rows 1e8 0.0 0.0 1e-3 -1]
    characterise::swing_shape [characterise::swing_currents $rows 150e-6 1e-3]
} -returnCodes error -match glob -result {*not positive*}

test shape-short {a triangle that stops short of its peak is refused} -body {
    set rows [lmap row [triangle_rows 1e8 0.0 0.0 1e-3 1] {
        lset row 1 [expr {0.5 * [lindex $row 1]}]
    }]
    characterise::swing_currents $rows 150e-6 1e-3
} -returnCodes error -match glob -result {*never reaches*}

test triangle-period {the triangle's period follows R0 and stops at 0.2 s} -body {
    list [format %.4g [lindex [characterise::triangle 1e8] 0]] [lindex [characterise::triangle 1e12] 0]
} -result {0.003142 0.2}

# ------------------------------------------------------------------------------
# Deck output
# ------------------------------------------------------------------------------

test rows-known {echoed rows are read with their values} -body {
    characterise::rows "x\nrow_ota 85.9 2.35e6\nmore" row_ota 2
} -result {{85.9 2.35e6}}

test rows-missing {a row that the deck never echoed is an error} -body {
    characterise::rows "row_ota 85.9 2.35e6" row_supply 4
} -returnCodes error -match glob -result {no row_supply line*}

test rows-garbled {a row with a word for a value is an error} -body {
    characterise::rows "row_ota 85.9 nan" row_ota 2
} -returnCodes error -match glob -result {row_ota: not a number*}

test rows-twice {one row echoed twice is an error where one is expected} -body {
    characterise::one_row "row_c_int 5e-12\nrow_c_int 5e-12" row_c_int 1
} -returnCodes error -match glob -result {*2 lines*}

test body-missing {a subcircuit with no matching line is an error} -body {
    characterise::body_lines [file join $cases cells_no_gate.spice] qfg_resistor {^xc1}
} -returnCodes error -match glob -result {*no line of qfg_resistor*}

# ------------------------------------------------------------------------------
# Tolerances of the block deck
# ------------------------------------------------------------------------------

# Text of the block deck with one triangle, and the offsets of its landmarks
proc triangle_deck {} {
    lassign [characterise::triangle 1e8] period stop pwl
    return [characterise::blocks_deck header.spice cells.spice [list 0.450 $period $stop $pwl]]
}

test deck-triangle-tight {the triangle follows every ac run, at the tight tolerances} -body {
    set text [triangle_deck]
    set option [string first "\noption reltol=1e-6 abstol=1e-15 chgtol=1e-18" $text]
    set tran [string first "\ntran " $text]
    list [expr {$option > 0 && $option < $tran}] [expr {$tran > [string last "\nac " $text]}]
} -result {1 1}

test deck-no-triangle {the first pass runs no transient and keeps the default tolerances} -body {
    set text [characterise::blocks_deck header.spice cells.spice {}]
    list [string first "\ntran " $text] [string first "option reltol" $text]
} -result {-1 -1}

# ------------------------------------------------------------------------------
# Model in Icarus
# ------------------------------------------------------------------------------

# Parameters of an ideal filter: R flat against swing, OTAs of high gain,
# no supply gain, unit summing weights and Q = 1
proc ideal_parameters {folder resistance} {
    set tune {}
    for {set index 0} {$index < $characterise::tune_points} {incr index} {
        set vtune [expr {$index * $characterise::tune_step}]
        lappend tune [list $vtune [expr {-0.4 - 0.4 * $vtune}] $resistance 0.0]
    }
    set flat [lrepeat 13 1.0]
    set shapes [lrepeat 10 $flat]
    set parameters [list VDD0 1.8 VOS_CM 0.0 G_CM 0.0 G_Q 0.0 G_GATE 0.0 \
        W_1 [expr {7.0 / 9.0}] W_2 [expr {4.0 / 9.0}] W_3 [expr {1.0 / 9.0}] \
        A0 1e7 GBW 1e12 VOS_OTA 0.0 A_DD 0.0 \
        R_IN 2e5 R_FB 2e5 R_LP 2e5 R_BP 6e5 R_CM 3e5 C_INT 5e-12]
    characterise::write_parameters [file join $folder khn_params.svh] $parameters $tune $shapes
}

test model-f0-known {the ideal model's f0 is 1 / (2 pi R C)} -body {
    set folder [makeDirectory model_ideal]
    ideal_parameters $folder 31.830989e6
    format %.0f [characterise::model_f0 $folder 0.45 1.8 1100.0]
} -result 1000

# The explicit step of the first integrator lags by half a step, which
# raises Q by about 0.3 % at a thousand steps a period
test model-q-known {the ideal model's Q is 1} -body {
    set folder [makeDirectory model_ideal_q]
    ideal_parameters $folder 31.830989e6
    expr {abs([lindex [characterise::model_response $folder 0.45 1.8 1100.0] 1] - 1.0) < 0.005}
} -result 1

test model-f0-double {twice R halves f0} -body {
    set folder [makeDirectory model_double]
    ideal_parameters $folder 63.661977e6
    format %.0f [characterise::model_f0 $folder 0.45 1.8 600.0]
} -result 500

test model-missing-parameters {a folder with no parameters fails to compile} -body {
    set folder [makeDirectory model_empty]
    characterise::model_f0 $folder 0.45 1.8 1000.0
} -returnCodes error -match glob -result {iverilog failed*}

# ------------------------------------------------------------------------------
# Precharge with a signal present
# ------------------------------------------------------------------------------

# Lines of tests/cases/guard_release_tb.sv run on the ideal model, each a list
# of its numbers
proc guard_release {name} {
    set folder [makeDirectory $name]
    ideal_parameters $folder 31.830989e6
    set binary [file join $folder guard_release.vvp]
    exec iverilog -g2012 -I $folder -o $binary [file join $::root model khn_model.sv] \
        [file join $::cases guard_release_tb.sv] 2>@1
    set output [exec vvp -n $binary 2>@1]
    if {![regexp -line {^guard_release: peak (\S+) held (\S+) (\S+) (\S+)$} $output -> peak g1 g2 g3]
            || ![regexp -line {^guard_release: half (\S+) gate (\S+)$} $output -> trough half]
            || ![regexp -line {^guard_release: period (\S+) gate (\S+)$} $output -> later whole]} {
        error "guard_release: $output"
    }
    return [list $peak [list $g1 $g2 $g3] $half $whole]
}

# The ideal parameters put the gates' level at vcm - 0.58 V for vtune = 0.45
test guard-release-peak {a release at hp's peak stores w_k times the peak on gate k} -body {
    lassign [guard_release guard_peak] peak held
    set ratios [lmap gate $held {format %.4f [expr {($gate - 0.32) / $peak}]}]
    list [expr {$peak > 0.04}] $ratios
} -result {1 {0.7778 0.4444 0.1111}}

test guard-release-hold {in hold, gate 1 swings with hp about the level and returns to its stored value} -body {
    lassign [guard_release guard_hold] peak held half whole
    set swing [expr {7.0 / 9.0 * $peak}]
    list [expr {abs($half - 0.32 + $swing) < 0.02 * $swing}] \
        [expr {abs($whole - [lindex $held 0]) < 0.01 * $swing}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

source [file join $root model sweep.tcl]

test sweep-parameters {parameters are read back from a written folder} -body {
    set folder [makeDirectory sweep_read]
    ideal_parameters $folder 2e7
    set values [sweep::parameters $folder]
    list [dict get $values C_INT] [llength [dict get $values log_r0]] \
        [format %.4g [expr {exp([lindex [dict get $values log_r0] 3])}]]
} -result {5.000000000e-12 19 2e+07}

test sweep-parameters-missing {a folder the bench never ran in is an error} -body {
    sweep::parameters [makeDirectory sweep_empty]
} -returnCodes error -match glob -result {no file*run the model bench*}

test sweep-vtune {the tuned vtune is read from the bench's log} -body {
    set folder [makeDirectory sweep_log]
    makeFile "vtune_v = 0.56887\nf0_transistors_hz = 999.20\n" command.log $folder
    sweep::tuned_vtune $folder
} -result 0.56887

test sweep-vtune-garbled {a log whose vtune is no number is an error} -body {
    set folder [makeDirectory sweep_garbled]
    makeFile "vtune_v = none\n" command.log $folder
    sweep::tuned_vtune $folder
} -returnCodes error -match glob -result {*has no vtune_v}

cleanupTests
