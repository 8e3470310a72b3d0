* ==============================================================================
* release_slow.inc   Each QFG gate less its guard across one release
* ==============================================================================
* Expects the variable fall_name, under which each gate's change and
* release_slow_mv are printed.

.control
tran 0.5u 420u 0 0.5u

meas tran supply find v(vdd) at=299u
let half = 0.5 * supply
meas tran release_time when v(xdut.hold)=$&half rise=1 from=299u
let after = release_time + 10u

let error_1_1 = v(xdut.xcore.xr1_g1) - v(xdut.r1vg1)
let error_1_2 = v(xdut.xcore.xr1_g2) - v(xdut.r1vg2)
let error_1_3 = v(xdut.xcore.xr1_g3) - v(xdut.r1vg3)
let error_2_1 = v(xdut.xcore.xr2_g1) - v(xdut.r2vg1)
let error_2_2 = v(xdut.xcore.xr2_g2) - v(xdut.r2vg2)
let error_2_3 = v(xdut.xcore.xr2_g3) - v(xdut.r2vg3)
meas tran before_1_1 find error_1_1 at=299u
meas tran before_1_2 find error_1_2 at=299u
meas tran before_1_3 find error_1_3 at=299u
meas tran before_2_1 find error_2_1 at=299u
meas tran before_2_2 find error_2_2 at=299u
meas tran before_2_3 find error_2_3 at=299u
meas tran after_1_1 find error_1_1 at=$&after
meas tran after_1_2 find error_1_2 at=$&after
meas tran after_1_3 find error_1_3 at=$&after
meas tran after_2_1 find error_2_1 at=$&after
meas tran after_2_2 find error_2_2 at=$&after
meas tran after_2_3 find error_2_3 at=$&after

let release_time_us = (release_time - 300u) * 1e6
echo release_delay_us = $&release_time_us
let stored_mv = (after_1_1 - before_1_1) * 1e3
echo $fall_name = $&stored_mv
echo release_slow_mv = $&stored_mv
let stored_mv = (after_1_2 - before_1_2) * 1e3
echo $fall_name = $&stored_mv
echo release_slow_mv = $&stored_mv
let stored_mv = (after_1_3 - before_1_3) * 1e3
echo $fall_name = $&stored_mv
echo release_slow_mv = $&stored_mv
let stored_mv = (after_2_1 - before_2_1) * 1e3
echo $fall_name = $&stored_mv
echo release_slow_mv = $&stored_mv
let stored_mv = (after_2_2 - before_2_2) * 1e3
echo $fall_name = $&stored_mv
echo release_slow_mv = $&stored_mv
let stored_mv = (after_2_3 - before_2_3) * 1e3
echo $fall_name = $&stored_mv
echo release_slow_mv = $&stored_mv
destroy all
.endc
