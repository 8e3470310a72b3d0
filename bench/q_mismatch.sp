* q_mismatch.sp   Q at f0 = 1 kHz, one mismatch sample a run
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
.include q_at_f0.inc

.end
