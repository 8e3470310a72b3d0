* retune.sp   Gains after a retune or a power-up and a precharge pulse
* ==============================================================================
* vtune is found for 10 Hz, 100 Hz, 1 kHz and 10 kHz by the AC bisection. In
* every case a 20 mV tone at the final f0 gives the lp, bp and hp gains
* (gain_db), with precharge pulsed for the width stated for that f0.
*
* 1 kHz to 100 Hz: the filter starts from a supply ramp at the 1 kHz setting
* and is released at 3 ms, vtune steps to the 100 Hz setting at 4 ms and
* precharge is pulsed from 4.1 ms. The gains come from the last two periods
* of a tone that starts at 25 ms. A second transient leaves the pulse out, so
* the gates keep the 1 kHz setting (gain_no_pulse_db, judged nowhere).
*
* 10 Hz to 1 kHz and 1 kHz to 10 kHz: the filter starts from a supply ramp
* at the first setting with precharge high for 3 / f0 of that setting and is
* released. vtune steps 1 ms later and precharge is pulsed 0.1 ms after the
* step.
*
* Power-up at 10 Hz: the supply ramps from zero in 100 us with precharge
* high, and precharge falls at the stated width after the ramp.
*
* In the last three cases the tone runs from the start, and the gains come
* from two periods that begin at the release or 4 / f0 after the step or the
* ramp, whichever is later, so that the loop has settled.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param f_tone=100 tone=20m

* Precharge widths: the larger of 0.5 ms and 1 / f0 at the final f0
.param pulse_100hz=10m pulse_1khz=1m pulse_10khz=0.5m pulse_10hz=0.1
.csparam width_100hz = {pulse_100hz}
.csparam width_1khz = {pulse_1khz}
.csparam width_10khz = {pulse_10khz}
.csparam width_10hz = {pulse_10hz}

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} {tone} {f_tone} 25m)

* vtune: the searches set vtune_src, and each case writes its step into
* vretune once the settings are known
vtune_src vtune_src tune_step dc 0.45
vretune   tune_step 0         dc 0 pulse(0 0 4m 1u 1u 1 2)

* precharge: start-up from vpre, the pulse after a step from vrepre
vpre      pre_src   pre_pulse dc 0 pwl(0 0 100u {vdd} 3m {vdd} 3.000001m 0)
vrepre    pre_pulse 0         dc 0 pulse(0 {vdd} 4.1m 1n 1n {pulse_100hz} 1)

.include fixture.spice
.save v(vin) v(lp) v(bp) v(hp)

* ------------------------------------------------------------------------------
* Settings for 10 Hz, 100 Hz, 1 kHz and 10 kHz
* ------------------------------------------------------------------------------

.control
let f0_target = 10
.endc
.include tune_f0.inc
.include tune_check.inc

.control
set vtune_10hz = $&vt_found
let f0_target = 100
.endc
.include tune_f0.inc
.include tune_check.inc

.control
set vtune_100hz = $&vt_found
let f0_target = 10000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
set vtune_10khz = $&vt_found
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
set vtune_1khz = $&vt_found
echo vtune_10hz_v = $vtune_10hz
echo vtune_100hz_v = $vtune_100hz
echo vtune_1khz_v = $vtune_1khz
echo vtune_10khz_v = $vtune_10khz
let tune_step = $vtune_100hz - $vtune_1khz
alter @vretune[pulse] = [ 0 $&tune_step 4m 1u 1u 1 2 ]

let supply_v = @vdd[dc]
let reference_v = @vref_src[dc]
set supply = $&supply_v
set reference = $&reference_v

* every transient below releases the gates
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo tolerances: reltol $reltol abstol $abstol chgtol $chgtol
.endc

* ------------------------------------------------------------------------------
* 1 kHz to 100 Hz, with the precharge pulse
* ------------------------------------------------------------------------------

.control
destroy all
echo retune case 1 kHz to 100 Hz with a pulse of $&width_100hz s
tran 10u 80m 0 10u
meas tran vin_pp pp v(vin) from=60m to=80m
meas tran lp_pp  pp v(lp)  from=60m to=80m
meas tran bp_pp  pp v(bp)  from=60m to=80m
meas tran hp_pp  pp v(hp)  from=60m to=80m
let gain_db = 20 * log10(lp_pp / vin_pp)
echo gain_db = $&gain_db
let gain_db = 20 * log10(bp_pp / vin_pp)
echo gain_db = $&gain_db
let gain_db = 20 * log10(hp_pp / vin_pp)
echo gain_db = $&gain_db
.endc

* ------------------------------------------------------------------------------
* 1 kHz to 100 Hz, without it
* ------------------------------------------------------------------------------

.control
alter @vrepre[pulse] = [ 0 0 4.1m 1n 1n 20m 1 ]
tran 10u 80m 0 10u
meas tran vin_pp_no_pulse pp v(vin) from=60m to=80m
meas tran lp_pp_no_pulse  pp v(lp)  from=60m to=80m
meas tran bp_pp_no_pulse  pp v(bp)  from=60m to=80m
meas tran hp_pp_no_pulse  pp v(hp)  from=60m to=80m
let gain_no_pulse_db = 20 * log10(lp_pp_no_pulse / vin_pp_no_pulse)
echo gain_no_pulse_db = $&gain_no_pulse_db
let gain_no_pulse_db = 20 * log10(bp_pp_no_pulse / vin_pp_no_pulse)
echo gain_no_pulse_db = $&gain_no_pulse_db
let gain_no_pulse_db = 20 * log10(hp_pp_no_pulse / vin_pp_no_pulse)
echo gain_no_pulse_db = $&gain_no_pulse_db
.endc

* ------------------------------------------------------------------------------
* Upward steps
* ------------------------------------------------------------------------------
* The operating point at the 10 Hz setting can land on a false state (hp
* near 1.3 V at tt), so each case starts from rest with a supply ramp and
* holds precharge high for 3 / f0 of its first setting, which settles the
* loop, before the release.

.control
alter vdd dc = 0
foreach frequency 1000 10000
  if $frequency = 1000
    echo retune case 10 Hz to 1 kHz with a pulse of $&width_1khz s
    set case = up_1khz
    set start_setting = $vtune_10hz
    set final_setting = $vtune_1khz
    let width = width_1khz
    let step_at = 301m
    alter @vpre[pwl] = [ 0 0 100u $supply 300m $supply 300.000001m 0 ]
  else
    echo retune case 1 kHz to 10 kHz with a pulse of $&width_10khz s
    set case = up_10khz
    set start_setting = $vtune_1khz
    set final_setting = $vtune_10khz
    let width = width_10khz
    let step_at = 4m
    alter @vpre[pwl] = [ 0 0 100u $supply 3m $supply 3.000001m 0 ]
  end
  set pulse_width = $&width
  let pulse_at = step_at + 100u
  set step_time = $&step_at
  set pulse_time = $&pulse_at
  alter vtune_src dc = $start_setting
  let tune_step = $final_setting - $start_setting
  alter @vretune[pulse] = [ 0 $&tune_step $step_time 1u 1u 1 2 ]
  alter @vrepre[pulse] = [ 0 $supply $pulse_time 1n 1n $pulse_width 1 ]
  alter @vin_src[sin] = [ $reference 20m $frequency 0 ]

  let start_time = pulse_at + width
  if start_time < step_at + 4 / $frequency
    let start_time = step_at + 4 / $frequency
  end
  let stop_time = start_time + 2 / $frequency
  let largest_step = 0.01 / $frequency
  set window_start = $&start_time
  set window_stop = $&stop_time
  set step = $&largest_step

  destroy all
  tran $step $window_stop 0 $step
  meas tran vin_pp_{$case} pp v(vin) from=$window_start to=$window_stop
  foreach output lp bp hp
    meas tran {$output}_pp_{$case} pp v($output) from=$window_start to=$window_stop
    let gain_db = 20 * log10({$output}_pp_{$case} / vin_pp_{$case})
    echo gain_db = $&gain_db
  end
end
.endc

* ------------------------------------------------------------------------------
* Power-up at 10 Hz
* ------------------------------------------------------------------------------
* The operating point is taken with the supply at zero, so the transient
* starts from rest.

.control
echo retune case power-up at 10 Hz with a pulse of $&width_10hz s
set case = power_10hz
set frequency = 10
let width = width_10hz
set pulse_width = $&width
alter vtune_src dc = $vtune_10hz
alter @vretune[pulse] = [ 0 0 2m 1u 1u 1 2 ]
alter @vpre[pwl] = [ 0 0 1 0 ]
alter @vrepre[pulse] = [ 0 $supply 0 100u 1n $pulse_width 1 ]
alter @vin_src[sin] = [ $reference 20m $frequency 0 ]

let start_time = 100u + $pulse_width
if start_time < 4 / $frequency
  let start_time = 4 / $frequency
end
let stop_time = start_time + 2 / $frequency
set window_start = $&start_time
set window_stop = $&stop_time

* The largest step is held to 100 us, because ngspice's smallest step is
* 1e-11 of it and the precharge fall needs steps of a few fs at these
* tolerances.
destroy all
tran 1m $window_stop 0 100u
meas tran vin_pp_{$case} pp v(vin) from=$window_start to=$window_stop
foreach output lp bp hp
  meas tran {$output}_pp_{$case} pp v($output) from=$window_start to=$window_stop
  let gain_db = 20 * log10({$output}_pp_{$case} / vin_pp_{$case})
  echo gain_db = $&gain_db
end
.endc

.end
