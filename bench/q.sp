* q.sp   Q at f0 of 100 Hz, 1 kHz and 10 kHz
* ==============================================================================
* Q is taken from the band-pass response as sqrt(f_low f_high) / (f_high -
* f_low) at its -3 dB points, after vtune is found for each f0.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include fixture.spice

.control
let f0_target = 100
.endc
.include q_at_f0.inc

.control
let f0_target = 1000
.endc
.include q_at_f0.inc

.control
let f0_target = 10000
.endc
.include q_at_f0.inc

.end
