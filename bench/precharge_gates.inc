* ==============================================================================
* precharge_gates.inc   Each QFG gate less vqfg at 400 us
* ==============================================================================

.control
tran 0.5u 400u 0 0.5u
let gate_1_1 = v(xdut.xcore.xr1.g1) - v(xdut.vqfg)
let gate_1_2 = v(xdut.xcore.xr1.g2) - v(xdut.vqfg)
let gate_1_3 = v(xdut.xcore.xr1.g3) - v(xdut.vqfg)
let gate_2_1 = v(xdut.xcore.xr2.g1) - v(xdut.vqfg)
let gate_2_2 = v(xdut.xcore.xr2.g2) - v(xdut.vqfg)
let gate_2_3 = v(xdut.xcore.xr2.g3) - v(xdut.vqfg)
meas tran error_1_1 find gate_1_1 at=400u
meas tran error_1_2 find gate_1_2 at=400u
meas tran error_1_3 find gate_1_3 at=400u
meas tran error_2_1 find gate_2_1 at=400u
meas tran error_2_2 find gate_2_2 at=400u
meas tran error_2_3 find gate_2_3 at=400u
meas tran vqfg_end find v(xdut.vqfg) at=400u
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
destroy all
.endc
