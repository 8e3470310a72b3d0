* offset.sp   Low-pass output offset from the reference
* ==============================================================================
* Supply ramp with precharge, release at 1 ms, lp - vref averaged from 2 to
* 3 ms at the vtune for f0 = 1 kHz. Each run is one mismatch sample when the
* row asks for samples.
*
* Offset against vtune: operating points with precharge high at vtune = 0,
* 0.45 and 0.9 V give the state that the loop settles to, where a transient
* could not settle (f0 is below 1 Hz at vtune = 0).
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 0 100u {vdd} 1m {vdd} 1.000001m 0)

.include fixture.spice

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

* ------------------------------------------------------------------------------
* Offset against vtune
* ------------------------------------------------------------------------------
* ngspice falls back on a transient operating point without a word when the
* DC iterations fail, and that state has not settled. A settled loop holds hp
* and bp on vcm within the integrators' offsets, so a point that misses by
* more than 20 mV voids the run.

.control
set tune_1khz = $&vt_found
let supply = @vdd[dc]
alter vpre dc = $&supply
foreach setting 0 0.45 0.9
  destroy all
  alter vtune_src dc = $setting
  op
  let hp_from_cm = abs(v(hp) - v(vcm))
  let bp_from_cm = abs(v(bp) - v(vcm))
  if hp_from_cm > 0.02 or bp_from_cm > 0.02
    echo offset: the operating point at vtune $setting V has hp or bp off vcm, and the run is void
    quit 1
  end
  let lp_from_ref_mv = (v(lp) - v(vref)) * 1e3
  if $setting = 0
    echo lp_offset_vtune_0_mv = $&lp_from_ref_mv
  end
  if $setting = 0.45
    echo lp_offset_vtune_0p45_mv = $&lp_from_ref_mv
  end
  if $setting = 0.9
    echo lp_offset_vtune_0p9_mv = $&lp_from_ref_mv
  end
end
alter vpre dc = 0
alter vtune_src dc = $tune_1khz
.endc

* ------------------------------------------------------------------------------
* Offset at f0 = 1 kHz
* ------------------------------------------------------------------------------

.control
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo tolerances: reltol $reltol abstol $abstol chgtol $chgtol
tran 2u 3m 0 2u
let lp_from_ref = v(lp) - v(vref)
meas tran lp_offset avg lp_from_ref from=2m to=3m
let lp_offset_mv = lp_offset * 1e3
echo lp_offset_mv = $&lp_offset_mv
.endc

.end
