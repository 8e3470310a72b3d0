* tracking.sp   Guard nodes against the gates, swing limits and refresh
* ==============================================================================
* Tracking: one gate_bias drives the guards of one qfg_resistor, the pair as
* in the filter at the vtune for f0 = 1 kHz, with 100 mV peak at the
* resistor's input a and its far end b held at the reference as the
* integrator's virtual ground holds it. After release each gate swings by its
* own coupling, and track_error_mv is the peak of gate less guard (its mean
* taken out) over the last period, at f0 / 10, f0 and 20 f0.
*
* Swing limits: the same pair at the vtune for f0 = 1 kHz and for 10 kHz, with
* a sine at f0 of rising amplitude. guard_swing_limit_1k_mv and
* guard_swing_limit_10k_mv are the largest amplitudes at which every gate's
* error stays within 7 mV, which fails where the guards clip near vss. They
* are judged nowhere and stated as operating limits.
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
.save v(lp) v(hp)

* ------------------------------------------------------------------------------
* Lone pair: gate_bias and qfg_resistor
* ------------------------------------------------------------------------------
* Its own vtune follows the searched one through a voltage-controlled source,
* so both parts of the bench share one tuning. Every source of the pair
* drives it through a resistor, because under the tight tolerances the
* branch current of a source tied straight to a gate or a held node fails to
* converge at a precharge edge and stops the transient.
etune     tune_copy 0   vtune 0 1
rtune     tune_copy tune_lone 10k
vcm_lone  cm_src    0   {vref}
rcm_lone  cm_src    cm_lone 10
va_lone   a_dc      0   {vref}
vsine     a_src     a_dc dc 0 sin(0 {a_track} {f_track} 100u)
ra_lone   a_src     a_lone 1k
vb_lone   b_src     0   {vref}
rb_lone   b_src     b_lone 10
ib_lone   vdd       ib_lone 0.5u
vpre_lone pre_lone_src 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
rpre_lone pre_lone_src pre_lone 100
xgb_lone  vdd 0 a_lone tune_lone cm_lone ib_lone guard1 guard2 guard3 gate_bias
xpre_lone vdd 0 pre_lone close_lone open_lone dummy_lone hold_lone precharge_driver
xr_lone   a_lone b_lone guard1 guard2 guard3 close_lone open_lone dummy_lone hold_lone
+ vdd 0 qfg_resistor
.save v(a_lone) v(xr_lone.g1) v(xr_lone.g2) v(xr_lone.g3) v(guard1) v(guard2) v(guard3)

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

* ------------------------------------------------------------------------------
* Tracking at f0 / 10, f0 and 20 f0
* ------------------------------------------------------------------------------

.control
set tune_1k = $&vt_found
foreach frequency 100 1000 20000
  alterparam f_track = $frequency
  alterparam a_track = 0.1
  reset
  alter vtune_src dc = $tune_1k
  option reltol=1e-6 abstol=1e-15 chgtol=1e-18
  echo tolerances: reltol $reltol abstol $abstol chgtol $chgtol
  let period = 1 / $frequency
  let stop_time = 100u + 4 * period
  let step_time = period / 400
  let window_time = stop_time - period
  set stop = $&stop_time
  set step = $&step_time
  set window = $&window_time
  tran $step $stop 0 $step
  foreach gate 1 2 3
    let error = v(xr_lone.g$gate) - v(guard$gate)
    meas tran error_mean_$gate avg error from=$window to=$stop
    let error = abs(error - error_mean_$gate)
    meas tran error_peak_$gate max error from=$window to=$stop
    let track_error_mv = error_peak_$gate * 1e3
    echo track_error_mv = $&track_error_mv
  end
  destroy all
end
.endc

* ------------------------------------------------------------------------------
* Swing limit at 10 kHz
* ------------------------------------------------------------------------------

.control
alter vtune_src dc = 0.45
let f0_target = 10000
.endc
.include tune_f0.inc
.include tune_check.inc

* Amplitudes rise in 25 mV steps and the first failure ends the loop, so a
* larger amplitude that passes again is never counted.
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
  let stop_time = 100u + 4 * period
  let step_time = period / 400
  let window_time = stop_time - period
  set stop = $&stop_time
  set step = $&step_time
  set window = $&window_time
  set limit = 0
  set failed = 0
  alterparam f_track = $frequency
  foreach amplitude 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3 0.325 0.35 0.375 0.4 0.425 0.45
    if $failed = 0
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
        set failed = 1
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
alter @vpre[pwl] = [ 0 0 5.15m 0 5.150001m 1.8 5.25m 1.8 5.250001m 0 ]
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
alter @vpre[pwl] = [ 0 0 5.9m 0 5.900001m 1.8 6m 1.8 6.000001m 0 ]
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
