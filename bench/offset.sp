* offset.sp   Low-pass output offset from the reference
* ==============================================================================
* Supply ramp with precharge, release at 1 ms, lp - vref averaged from 2 to
* 3 ms. Each run is one mismatch sample when the row asks for samples.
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

.control
destroy all
tran 2u 3m 0 2u
let lp_from_ref = v(lp) - v(vref)
meas tran lp_offset avg lp_from_ref from=2m to=3m
let lp_offset_mv = lp_offset * 1e3
echo lp_offset_mv = $&lp_offset_mv
.endc

.end
