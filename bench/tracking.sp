* tracking.sp   Guard nodes against the gates, swing limit and refresh
* ==============================================================================
* Tracking: one gate_bias drives the guards of one qfg_resistor, the pair as
* in the filter at the vtune for f0 = 1 kHz, with 100 mV peak at the
* resistor's input a and its far end b held at the reference as the
* integrator's virtual ground holds it. After release each gate swings by its
* own coupling, and track_error_mv is the peak of gate less guard (its mean
* taken out) over the last period, at f0 / 10, f0 and 20 f0.
*
* Swing limit: the same pair at the vtune for 10 kHz and a 10 kHz sine of
* rising amplitude. guard_swing_limit_mv is the largest amplitude at which
* every gate's error stays within 7 mV, which fails where the guards clip near
* vss. It is judged nowhere and stated as an operating limit.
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
* so both parts of the bench share one tuning.
etune     tune_lone 0   vtune 0 1
vcm_lone  cm_lone   0   {vref}
va_lone   a_dc      0   {vref}
vsine     a_src     a_dc dc 0 sin(0 {a_track} {f_track} 100u)
ra_lone   a_src     a_lone 1k
vb_lone   b_lone    0   {vref}
ib_lone   vdd       ib_lone 0.5u
vpre_lone pre_lone  0   pwl(0 {vdd} 100u {vdd} 100.001u 0)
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
    meas tran error_mean avg error from=$window to=$stop
    let error = abs(error - error_mean)
    meas tran error_peak max error from=$window to=$stop
    let track_error_mv = error_peak * 1e3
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

.control
set tune_10k = $&vt_found
set limit = 0
alterparam f_track = 10k
foreach amplitude 0.05 0.1 0.15 0.2 0.25 0.3
  alterparam a_track = $amplitude
  reset
  alter vtune_src dc = $tune_10k
  tran 0.25u 500u 0 0.25u
  let worst = 0
  foreach gate 1 2 3
    let error = v(xr_lone.g$gate) - v(guard$gate)
    meas tran error_mean avg error from=400u to=500u
    let error = abs(error - error_mean)
    meas tran error_peak max error from=400u to=500u
    if error_peak > worst
      let worst = error_peak
    end
  end
  let worst_mv = worst * 1e3
  echo swing $amplitude V: worst guard error $&worst_mv mV
  if worst_mv <= 7
    set limit = $amplitude
  end
  destroy all
end
let guard_swing_limit_mv = $limit * 1e3
echo guard_swing_limit_mv = $&guard_swing_limit_mv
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
