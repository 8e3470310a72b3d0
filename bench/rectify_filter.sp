* rectify_filter.sp   Whole filter under a sustained tone
* ==============================================================================
* The filter is tuned to f0 by the AC search, starts with precharge high and
* is released at release_time. A tone of tone_peak at f_tone runs from
* tone_start, and each QFG gate and its guard node are written to waves.txt
* (time, then gate and guard of gates 1 to 3 of resistor 1, then of 2).
* scripts/rectify.tcl runs this deck with its own settings and the probes of
* the netlist in use; on its own it probes the extracted core.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param f0=1k f_tone=1k tone_peak=0.1 tone_start=0.5m
.param release_time=200u step_time=1u stop_time=6.5m

.csparam f0_setting = {f0}
.csparam step_setting = {step_time}
.csparam stop_setting = {stop_time}

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} {tone_peak} {f_tone} {tone_start})
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc {vdd} pwl(0 {vdd} {release_time} {vdd} {release_time + 1n} 0)

.include fixture.spice

.control
let f0_target = f0_setting
.endc
.include tune_f0.inc
.include tune_check.inc

* ------------------------------------------------------------------------------
* Tone with the gates released
* ------------------------------------------------------------------------------

.control
if $?gate_1_1 = 0
  set gate_1_1 = xdut.xcore.xr1_g1
  set gate_1_2 = xdut.xcore.xr1_g2
  set gate_1_3 = xdut.xcore.xr1_g3
  set gate_2_1 = xdut.xcore.xr2_g1
  set gate_2_2 = xdut.xcore.xr2_g2
  set gate_2_3 = xdut.xcore.xr2_g3
end
if $?guard_1_1 = 0
  set guard_1_1 = xdut.r1vg1
  set guard_1_2 = xdut.r1vg2
  set guard_1_3 = xdut.r1vg3
  set guard_2_1 = xdut.r2vg1
  set guard_2_2 = xdut.r2vg2
  set guard_2_3 = xdut.r2vg3
end

destroy all
save v($gate_1_1) v($guard_1_1) v($gate_1_2) v($guard_1_2) v($gate_1_3) v($guard_1_3)
save v($gate_2_1) v($guard_2_1) v($gate_2_2) v($guard_2_2) v($gate_2_3) v($guard_2_3)
* KLU: with the Sparse solver the transient's operating point at the 10 Hz
* setting failed at the tight tolerances and its fallback left hp some
* 0.35 V off vref at the release
option reltol=1e-6 abstol=1e-15 chgtol=1e-18 itl1=500 itl2=500
option klu
echo tolerances: reltol $reltol abstol $abstol chgtol $chgtol
tran $&step_setting $&stop_setting 0 $&step_setting

set wr_singlescale
wrdata waves.txt v($gate_1_1) v($guard_1_1) v($gate_1_2) v($guard_1_2) v($gate_1_3) v($guard_1_3) v($gate_2_1) v($guard_2_1) v($gate_2_2) v($guard_2_2) v($gate_2_3) v($guard_2_3)
.endc

.end
