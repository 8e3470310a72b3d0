* ==============================================================================
* precharge_gates.inc   Each QFG gate less its guard node at precharge's end
* ==============================================================================
* Expects the variable step_name. gate_error_mv is each gate less its own
* guard node 1 us before release. step_name is each gate's step from then to
* 10 us after release (switch charge injection), and guard_drift_mv is the
* first guard node's own move over the same time.

.control
tran 0.5u 400u 0 0.5u

let gate_1_1 = v(xdut.xcore.xr1_g1) - v(xdut.r1vg1)
let gate_1_2 = v(xdut.xcore.xr1_g2) - v(xdut.r1vg2)
let gate_1_3 = v(xdut.xcore.xr1_g3) - v(xdut.r1vg3)
let gate_2_1 = v(xdut.xcore.xr2_g1) - v(xdut.r2vg1)
let gate_2_2 = v(xdut.xcore.xr2_g2) - v(xdut.r2vg2)
let gate_2_3 = v(xdut.xcore.xr2_g3) - v(xdut.r2vg3)
meas tran error_1_1 find gate_1_1 at=299u
meas tran error_1_2 find gate_1_2 at=299u
meas tran error_1_3 find gate_1_3 at=299u
meas tran error_2_1 find gate_2_1 at=299u
meas tran error_2_2 find gate_2_2 at=299u
meas tran error_2_3 find gate_2_3 at=299u
meas tran held_1_1 find v(xdut.xcore.xr1_g1) at=299u
meas tran held_1_2 find v(xdut.xcore.xr1_g2) at=299u
meas tran held_1_3 find v(xdut.xcore.xr1_g3) at=299u
meas tran held_2_1 find v(xdut.xcore.xr2_g1) at=299u
meas tran held_2_2 find v(xdut.xcore.xr2_g2) at=299u
meas tran held_2_3 find v(xdut.xcore.xr2_g3) at=299u
meas tran step_1_1 find v(xdut.xcore.xr1_g1) at=310u
meas tran step_1_2 find v(xdut.xcore.xr1_g2) at=310u
meas tran step_1_3 find v(xdut.xcore.xr1_g3) at=310u
meas tran step_2_1 find v(xdut.xcore.xr2_g1) at=310u
meas tran step_2_2 find v(xdut.xcore.xr2_g2) at=310u
meas tran step_2_3 find v(xdut.xcore.xr2_g3) at=310u
meas tran guard_before find v(xdut.r1vg1) at=299u
meas tran guard_after  find v(xdut.r1vg1) at=310u

let gate_error_mv = error_1_1 * 1e3
echo gate_error_mv = $&gate_error_mv
let gate_error_mv = error_1_2 * 1e3
echo gate_error_mv = $&gate_error_mv
let gate_error_mv = error_1_3 * 1e3
echo gate_error_mv = $&gate_error_mv
let gate_error_mv = error_2_1 * 1e3
echo gate_error_mv = $&gate_error_mv
let gate_error_mv = error_2_2 * 1e3
echo gate_error_mv = $&gate_error_mv
let gate_error_mv = error_2_3 * 1e3
echo gate_error_mv = $&gate_error_mv

let release_step_mv = (step_1_1 - held_1_1) * 1e3
echo $step_name = $&release_step_mv
let release_step_mv = (step_1_2 - held_1_2) * 1e3
echo $step_name = $&release_step_mv
let release_step_mv = (step_1_3 - held_1_3) * 1e3
echo $step_name = $&release_step_mv
let release_step_mv = (step_2_1 - held_2_1) * 1e3
echo $step_name = $&release_step_mv
let release_step_mv = (step_2_2 - held_2_2) * 1e3
echo $step_name = $&release_step_mv
let release_step_mv = (step_2_3 - held_2_3) * 1e3
echo $step_name = $&release_step_mv
let guard_drift_mv = (guard_after - guard_before) * 1e3
echo guard_drift_mv = $&guard_drift_mv
destroy all
.endc
