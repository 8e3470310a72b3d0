* power.sp   Mean supply power, bench current excluded
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include fixture.spice

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
tran 1u 1m
let supply_power = -i(vdd) * v(vdd)
meas tran mean_power avg supply_power from=0.5m to=1m
let power_uw = mean_power * 1e6
echo power_uw = $&power_uw

* precharge held high
meas tran supply_level find v(vdd) at=1m
alter vpre dc = $&supply_level
destroy all
tran 1u 1m
let supply_power = -i(vdd) * v(vdd)
meas tran mean_precharge_power avg supply_power from=0.5m to=1m
let power_precharge_uw = mean_precharge_power * 1e6
echo power_precharge_uw = $&power_precharge_uw
.endc

.end
