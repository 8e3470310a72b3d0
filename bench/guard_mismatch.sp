* guard_mismatch.sp   Guard nodes of the two resistors at DC, one sample a run
* ==============================================================================
* Each QFG unit's resistance follows the drive from its own input down to
* its gate, which precharge sets to the gate's guard node. The figure is
* therefore each guard taken from its own resistor's input, resistor 1
* against resistor 2: (hp - r1vgK) - (bp - r2vgK) for the three gates K. The
* raw difference r1vgK - r2vgK, which also holds the integrators' offsets
* that move hp and bp alike at their inputs, is printed as guard_raw_mv.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 {vdd}

.include fixture.spice

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
op
let guard_diff_mv = ((v(hp) - v(xdut.r1vg1)) - (v(bp) - v(xdut.r2vg1))) * 1e3
echo guard_diff_mv = $&guard_diff_mv
let guard_diff_2_mv = ((v(hp) - v(xdut.r1vg2)) - (v(bp) - v(xdut.r2vg2))) * 1e3
echo guard_diff_2_mv = $&guard_diff_2_mv
let guard_diff_3_mv = ((v(hp) - v(xdut.r1vg3)) - (v(bp) - v(xdut.r2vg3))) * 1e3
echo guard_diff_3_mv = $&guard_diff_3_mv
let integrator_diff_mv = (v(hp) - v(bp)) * 1e3
echo integrator_diff_mv = $&integrator_diff_mv
let guard_raw_mv = (v(xdut.r1vg1) - v(xdut.r2vg1)) * 1e3
echo guard_raw_mv = $&guard_raw_mv
.endc

.end
