* retune.sp   Gains at 100 Hz after retuning from 1 kHz
* ==============================================================================
* vtune is found for 1 kHz and for 100 Hz by the AC bisection. The filter is
* started from a supply ramp at the 1 kHz setting and released, vtune then
* steps to the 100 Hz setting and precharge is pulsed, and a 20 mV tone at
* 100 Hz gives the gains of lp, bp and hp over its last two periods. A second
* transient leaves the pulse out, so the gates keep the 1 kHz setting.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param f_tone=100 tone=20m

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} {tone} {f_tone} 25m)

* vtune: the searches set vtune_src, and the step at 4 ms to the 100 Hz
* setting is written into vretune once both are known
vtune_src vtune_src tune_step dc 0.45
vretune   tune_step 0         dc 0 pulse(0 0 4m 1u 1u 1 2)

* precharge: start-up, then 20 ms from 4.1 ms, which covers the guard nodes' move (about
* 1 ms) and the settling of the loop at 100 Hz
vpre      pre_src   pre_pulse dc 0 pwl(0 0 100u {vdd} 3m {vdd} 3.000001m 0)
vrepre    pre_pulse 0         dc 0 pulse(0 {vdd} 4.1m 1n 1n 20m 1)

.include fixture.spice
.save v(vin) v(lp) v(bp) v(hp)

* ------------------------------------------------------------------------------
* Settings for 100 Hz and 1 kHz
* ------------------------------------------------------------------------------

.control
let f0_target = 100
.endc
.include tune_f0.inc
.include tune_check.inc

.control
set vtune_100hz = $&vt_found
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
let tune_step = $vtune_100hz - vt_found
alter @vretune[pulse] = [ 0 $&tune_step 4m 1u 1u 1 2 ]
echo vtune_1khz_v = $&vt_found
echo vtune_100hz_v = $vtune_100hz
.endc

* ------------------------------------------------------------------------------
* With the precharge pulse
* ------------------------------------------------------------------------------

.control
destroy all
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
* Without it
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

.end
