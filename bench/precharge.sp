* precharge.sp   QFG gates against their guard nodes after a supply ramp
* ==============================================================================
* vdd ramps from 0 in 100 us with precharge high beside it and precharge
* falls at 300 us with vin at vref, at vtune = 0 and at 0.9 V. Every gate is
* compared with its own guard node just before release. At vtune = 0 the
* gate_bias replicas run on picoamperes and the guards are still creeping at
* release, which the bench prints as guard_drift_mv. The loop is far from
* settled there (f0 below 1 Hz), so the gates' move after release is printed
* as release_move_low_mv and not judged. At 0.9 V the loop has settled and
* each gate's step at release is the switch's charge less that of its dummy.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0
vpre      pre_src   0 dc 0 pwl(0 0 100u {vdd} 300u {vdd} 300.001u 0)

.include fixture.spice

.control
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
alter vtune_src dc = 0
set step_name = release_move_low_mv
.endc
.include precharge_gates.inc

.control
alter vtune_src dc = 0.9
set step_name = release_step_mv
.endc
.include precharge_gates.inc

.end
