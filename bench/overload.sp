* overload.sp   f0 before and after an overload
* ==============================================================================
* The filter is tuned to 1 kHz, started from a supply ramp and released, and
* f0 is read from a 20 mV tone. vin then overloads the filter for 10 ms, is
* brought back to vref, precharge is pulsed, and f0 is read again. A second
* transient leaves the pulse out.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param f_tone=1k tone=20m

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vtune_src vtune_src 0 0.45

* vin: each tone is stopped by a matching tone of opposite sign, whole periods
* later. A tone at f0 as large as the supply allows leaves hp short of its
* rails, because lp clips first and cancels part of vin at the summer, so the
* overload is a 1 kHz square wave from vdd to vss, whose edges pass straight
* to hp and drive it to both rails every period.
vin_src   vin_src   in_1 dc {vref} ac 1
vtone_on  in_1      in_2 dc 0 sin(0 {tone}       {f_tone} 3.5m)
vtone_off in_2      in_3 dc 0 sin(0 {-tone}      {f_tone} 8.5m)
vover_hi  in_3      in_4 dc 0 pulse(0 {vdd - vref} 9m   1u 1u 499u 1m 10)
vover_lo  in_4      in_5 dc 0 pulse(0 {-vref}      9.5m 1u 1u 499u 1m 10)
vtone_end in_5      0    dc 0 sin(0 {tone}       {f_tone} 23.5m)

* precharge: start-up, then the pulse after the overload. The pulse is held
* for 4 ms, twice the settling of the loop at 1 kHz, because after a tone
* overload at f0 the integrators slew out of the rails for about 1.5 ms, and
* a release at 2 ms stored a ring of about 10 mV (f0 12 % low at tt).
vpre      pre_src   pre_pulse dc 0 pwl(0 0 100u {vdd} 3m {vdd} 3.000001m 0)
vrepre    pre_pulse 0         dc 0 pulse(0 {vdd} 19.1m 1n 1n 4m 1)

.include fixture.spice
.save v(lp) v(hp)

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

* ------------------------------------------------------------------------------
* With the second precharge
* ------------------------------------------------------------------------------
* The gates float after release, and ngspice integrates its Newton residual
* onto them, so both transients run at tolerances far below the sign-off
* default.

.control
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol
tran 2u 28.5m 0 2u
meas tran hp_high_v max v(hp) from=9m to=19m
meas tran hp_low_v  min v(hp) from=9m to=19m
let f_tone = 1000
let window_start = 6.5m
set window_name = before
.endc
.include tone_f0.inc

.control
let window_start = 26.5m
set window_name = after
.endc
.include tone_f0.inc

.control
let f0_change_pct = (f0_after / f0_before - 1) * 100
echo f0_before_hz = $&f0_before
echo f0_after_hz = $&f0_after
echo f0_change_pct = $&f0_change_pct
.endc

* ------------------------------------------------------------------------------
* Without it
* ------------------------------------------------------------------------------
* The gates then recover only through their leak, which in ngspice is set by
* gmin (the default 1e-12 S), so this figure is printed and not judged.

.control
alter @vrepre[pulse] = [ 0 0 19.1m 1n 1n 4m 1 ]
tran 2u 28.5m 0 2u
let f_tone = 1000
let window_start = 6.5m
set window_name = before_no_precharge
.endc
.include tone_f0.inc

.control
let window_start = 26.5m
set window_name = after_no_precharge
.endc
.include tone_f0.inc

.control
let f0_change_no_precharge_pct = (f0_after_no_precharge / f0_before_no_precharge - 1) * 100
echo f0_after_no_precharge_hz = $&f0_after_no_precharge
echo f0_change_no_precharge_pct = $&f0_change_no_precharge_pct
.endc

.end
