* swing.sp   Swing limits of the guard nodes and refresh during a tone
* ==============================================================================
* Swing limits: the lone gate_bias and qfg_resistor of tracking.sp at the
* vtune for f0 = 1 kHz and for 10 kHz, with a sine at f0 of rising
* amplitude. guard_swing_limit_1k_mv and guard_swing_limit_10k_mv are the
* largest amplitudes at which every gate's error stays within 7 mV, which
* fails where the guards clip near vss. They are judged nowhere and stated as
* operating limits.
*
* Refresh: the whole filter at f0 = 1 kHz with a 50 mV tone at f0, and a
* 100 us precharge pulse that ends at the tone's peak or at its zero
* crossing. refresh_peak_pct and refresh_zero_pct are f0 after the pulse
* against f0 before it, from the tone itself. Judged nowhere.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param f_track=1k a_track=0.1

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} 0 1k 1m)
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 0 1 0)

.include fixture.spice
.include lone_pair.inc
.save v(lp) v(hp)

* ------------------------------------------------------------------------------
* Settings for 1 kHz and 10 kHz
* ------------------------------------------------------------------------------

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
set tune_1k = $&vt_found
alter vtune_src dc = 0.45
let f0_target = 10000
.endc
.include tune_f0.inc
.include tune_check.inc

* ------------------------------------------------------------------------------
* Swing limits
* ------------------------------------------------------------------------------
* Amplitudes rise in 50 mV steps to the first failure, and the step of 25 mV
* below it is tried last (the entry 9 of the list), so an amplitude above a
* failing one is never counted. Shell variables carry the loop, because
* vectors made by let belong to a plot that destroy removes.
.control
set tune_10k = $&vt_found
foreach frequency 1000 10000
  if $frequency = 1000
    set tune = $tune_1k
    set figure = guard_swing_limit_1k_mv
  else
    set tune = $tune_10k
    set figure = guard_swing_limit_10k_mv
  end
  let period = 1 / $frequency
  let stop_time = 100u + 3 * period
  let step_time = period / 400
  let window_time = stop_time - period
  set stop = $&stop_time
  set step = $&step_time
  set window = $&window_time
  set limit = 0
  set failed = 0
  set fine = 0
  alterparam f_track = $frequency
  foreach candidate 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 9
    set amplitude = 0
    if $candidate < 1
      if $failed = 0
        set amplitude = $candidate
      end
    else
      if $fine > 0.049
        set amplitude = $fine
      end
    end
    if $amplitude > 0
      alterparam a_track = $amplitude
      reset
      alter vtune_src dc = $tune
      option reltol=1e-6 abstol=1e-15 chgtol=1e-18
      tran $step $stop 0 $step
      let worst = 0
      foreach gate 1 2 3
        let error = v(xr_lone.g$gate) - v(guard$gate)
        meas tran swing_mean_$gate avg error from=$window to=$stop
        let error = abs(error - swing_mean_$gate)
        meas tran swing_peak_$gate max error from=$window to=$stop
        if swing_peak_$gate > worst
          let worst = swing_peak_$gate
        end
      end
      let worst_mv = worst * 1e3
      echo swing $amplitude V at $frequency Hz: worst guard error $&worst_mv mV
      if worst_mv > 7
        if $candidate < 1
          set failed = 1
          let fine_value = $amplitude - 0.025
          set fine = "$&fine_value"
        end
      else
        set limit = $amplitude
      end
      destroy all
    end
  end
  let limit_mv = $limit * 1e3
  echo $figure = $&limit_mv
end
.endc

* ------------------------------------------------------------------------------
* Refresh during a tone
* ------------------------------------------------------------------------------
* The tone starts at 1 ms, so its peaks fall at 1.25 ms plus whole periods
* and its rising zero crossings at whole milliseconds.

.control
alterparam a_track = 0
reset
alter vtune_src dc = $tune_1k
alter @vin_src[sin] = [ 0.9 0.05 1k 1m ]
let supply = @vdd[dc]
alter @vpre[pwl] = [ 0 0 5.15m 0 5.150001m $&supply 5.25m $&supply 5.250001m 0 ]
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
tran 2u 10m 0 2u
let f_tone = 1000
let window_start = 2m
set window_name = before_peak
.endc
.include tone_f0.inc
.control
let window_start = 8m
set window_name = after_peak
.endc
.include tone_f0.inc

.control
let refresh_peak_pct = (f0_after_peak / f0_before_peak - 1) * 100
echo refresh_peak_pct = $&refresh_peak_pct
destroy all
alter @vpre[pwl] = [ 0 0 5.9m 0 5.900001m $&supply 6m $&supply 6.000001m 0 ]
tran 2u 10m 0 2u
let f_tone = 1000
let window_start = 2m
set window_name = before_zero
.endc
.include tone_f0.inc
.control
let window_start = 8m
set window_name = after_zero
.endc
.include tone_f0.inc

.control
let refresh_zero_pct = (f0_after_zero / f0_before_zero - 1) * 100
echo refresh_zero_pct = $&refresh_zero_pct
.endc

.end
