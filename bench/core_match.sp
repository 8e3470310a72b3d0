* core_match.sp   Unity-gain frequencies of the two integrators at f0
* ==============================================================================
* The filter is tuned to 1 kHz by the AC bisection and one AC point at f0
* gives each integrator's unity-gain frequency as f |out / in|: psi_1 from
* hp to bp and psi_2 from bp to lp. A layout asymmetry between the two
* integrators moves their ratio, while the loop's own tuning does not.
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

.control
destroy all
let f_point = f0_found
ac lin 1 $&f_point $&f_point
let psi_1 = mag(v(bp)) / mag(v(hp))
let psi_2 = mag(v(lp)) / mag(v(bp))
if psi_2 < 1e-6
  echo core_match: no signal at lp, run void
  quit 1
end
let core_f0_hz = f_point
let core_ratio_pct = 100 * (psi_1 / psi_2 - 1)
echo core_f0_hz = $&core_f0_hz
echo core_ratio_pct = $&core_ratio_pct
.endc

.end
