* tracking.sp   Guard nodes against the gates of a lone resistor
* ==============================================================================
* One gate_bias drives the guards of one qfg_resistor, the pair as in the
* filter at the vtune for f0 = 1 kHz, with 100 mV peak at the resistor's
* input a and its far end b held at the reference as the integrator's
* virtual ground holds it. After release each gate swings by its own
* coupling, and track_error_mv is the peak of gate less guard (its mean taken
* out) over the last period, at f0 / 10, f0 and 20 f0. The swing limits and
* the refresh runs are in swing.sp.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param f_track=1k a_track=0.1

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 0 1 0)

.include fixture.spice
.include lone_pair.inc
.save v(lp) v(hp)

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

.end
