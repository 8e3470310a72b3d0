* noise.sp   Input-referred noise, 1 Hz to 1 kHz, f0 = 1 kHz
* ==============================================================================
* The 1 kOhm source resistance is part of the bench and adds 0.13 uV over
* the band.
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
noise v(lp) vin_src dec 50 1 1k
let vn_in_uv = inoise_total * 1e6
echo vn_in_uv = $&vn_in_uv
.endc

.end
