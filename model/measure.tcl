# ==============================================================================
# measure.tcl   Tone amplitude, THD and f0 from model samples
# ==============================================================================

namespace eval measure {}

# A decimal number as ngspice and Icarus write it, never nan or inf
proc measure::is_number {word} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $word]
}

# One column of rows read by table::read_columns
proc measure::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# Samples at a fixed step must span whole periods of the tone, within one
# step, or the transform leaks into the harmonics.
proc measure::check_window {samples frequency step} {
    set count [llength $samples]
    if {$count < 16} {
        error "$count samples are too few for a tone"
    }
    foreach value $samples {
        if {![is_number $value]} {
            error "sample is not a number: $value"
        }
    }
    if {$frequency <= 0 || $step <= 0} {
        error "frequency and step must be positive"
    }
    set periods [expr {$count * $step * $frequency}]
    if {$periods < 1.0 - 1e-9 || abs($periods - round($periods)) * (1.0 / $frequency) > $step * 1.01} {
        error [format "the window holds %.4f periods, not a whole number" $periods]
    }
    return [expr {int(round($periods))}]
}

# Peak amplitude of the component at harmonic of frequency, by a single-bin
# transform over the whole window. The mean is taken out first, because a
# window up to a step short of whole periods leaks the 0.9 V common mode
# into the bin at about a per cent of a 10 mV tone.
proc measure::component {samples frequency step {harmonic 1}} {
    check_window $samples $frequency $step
    set mean 0.0
    foreach value $samples {
        set mean [expr {$mean + $value}]
    }
    set mean [expr {$mean / [llength $samples]}]
    set omega [expr {2.0 * acos(-1) * $frequency * $harmonic * $step}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach sample $samples {
        set value [expr {$sample - $mean}]
        set real [expr {$real + $value * cos($omega * $index)}]
        set imaginary [expr {$imaginary + $value * sin($omega * $index)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / [llength $samples]}]
}

proc measure::amplitude {samples frequency step} {
    return [component $samples $frequency $step 1]
}

# THD in per cent from harmonics 2 to last
proc measure::thd {samples frequency step {last 9}} {
    set fundamental [component $samples $frequency $step 1]
    if {$fundamental <= 0} {
        error "no fundamental at $frequency Hz"
    }
    set sum 0.0
    for {set harmonic 2} {$harmonic <= $last} {incr harmonic} {
        set value [component $samples $frequency $step $harmonic]
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {100.0 * sqrt($sum) / $fundamental}]
}

# Frequency where a ratio in dB, {{frequency dB} ...} in rising frequency,
# first crosses zero, interpolated on a log frequency axis. A sweep that
# never crosses is an error.
proc measure::crossing {points} {
    if {[llength $points] < 2} {
        error "a crossing needs two points or more"
    }
    set previous {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "point is not {frequency dB}: $point"
        }
        lassign $point frequency ratio
        if {![is_number $frequency] || ![is_number $ratio] || $frequency <= 0} {
            error "point is not {frequency dB}: $point"
        }
        if {$previous ne {}} {
            lassign $previous last_frequency last_ratio
            if {$frequency <= $last_frequency} {
                error "frequencies must rise: $last_frequency then $frequency"
            }
            if {$ratio == 0} {
                return $frequency
            }
            if {($last_ratio < 0) != ($ratio < 0)} {
                set fraction [expr {-double($last_ratio) / ($ratio - $last_ratio)}]
                set low [expr {log($last_frequency)}]
                set high [expr {log($frequency)}]
                return [expr {exp($low + $fraction * ($high - $low))}]
            }
        } elseif {$ratio == 0} {
            return $frequency
        }
        set previous $point
    }
    error "the ratio does not cross zero between [lindex $points 0 0] and [lindex $points end 0] Hz"
}

# Q of a second-order band-pass from its amplitude at tones {{frequency
# amplitude} ...} and its peak at f0: each tone at least a fifth of f0 away
# gives Q = sqrt((peak / amplitude)^2 - 1) / |f / f0 - f0 / f|, and the
# result is their mean
proc measure::bandpass_q {points f0 peak} {
    if {![is_number $f0] || ![is_number $peak] || $f0 <= 0 || $peak <= 0} {
        error "f0 and the peak must be positive numbers"
    }
    set values {}
    foreach point $points {
        lassign $point frequency amplitude
        if {![is_number $frequency] || ![is_number $amplitude] || $frequency <= 0 || $amplitude <= 0} {
            error "point is not {frequency amplitude}: $point"
        }
        set detuning [expr {abs($frequency / $f0 - $f0 / $frequency)}]
        if {$detuning < 0.4} {
            continue
        }
        if {$amplitude >= $peak} {
            error "a tone off f0 is above the peak: $point"
        }
        lappend values [expr {sqrt(($peak / $amplitude) ** 2 - 1.0) / $detuning}]
    }
    if {[llength $values] < 2} {
        error "fewer than two tones lie off f0"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}
