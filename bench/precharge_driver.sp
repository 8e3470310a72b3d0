* precharge_driver.sp   Precharge input stage alone, into the core's lines
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u fall=1n ripple=0

vdd  vdd 0 dc {vdd} sin({vdd} {ripple} 1Meg)
vpin pin_src 0 pwl(0 {vdd} 20u {vdd} {20u + fall} 0 {40u + fall} 0 {40u + 2 * fall} {vdd}
+ {60u + 2 * fall} {vdd})
rpin pin_src precharge 100

xdrv vdd 0 precharge close_b open_pulse dummy hold precharge_driver

* ------------------------------------------------------------------------------
* Loads of the control lines of both resistors
* ------------------------------------------------------------------------------
* Each is the line's capacitance in the extracted core with its six gates.
cclose close_b    0 100f
copen  open_pulse 0 75f
cdummy dummy      0 75f
chold  hold       0 75f

.control
option reltol=1e-6 abstol=1e-15 chgtol=1e-18

* ------------------------------------------------------------------------------
* Static current, edges and order at a 1 ns pin edge
* ------------------------------------------------------------------------------
tran 0.05n 60u 0 2n
let supply = -i(vdd)
meas tran idle_high avg supply from=10u to=19u
meas tran idle_low avg supply from=30u to=39u
let static_high_na = idle_high * 1e9
let static_low_na = idle_low * 1e9
echo static_na = $&static_high_na
echo static_na = $&static_low_na
echo static_high_na = $&static_high_na
echo static_low_na = $&static_low_na

meas tran supply_level find v(vdd) at=1u
let half = 0.5 * supply_level
let low = 0.1 * supply_level
let high = 0.9 * supply_level
meas tran t_close when v(close_b)=$&half rise=1 from=19u
meas tran t_open when v(open_pulse)=$&half rise=1 from=19u
meas tran t_dummy when v(dummy)=$&half rise=1 from=19u
meas tran t_open_end when v(open_pulse)=$&half fall=1 from=19u
meas tran t_hold when v(hold)=$&half rise=1 from=19u
meas tran t_hold_off when v(hold)=$&half fall=1 from=40u
meas tran t_dummy_off when v(dummy)=$&half fall=1 from=40u
meas tran t_close_off when v(close_b)=$&half fall=1 from=40u
meas tran rise_close trig v(close_b) val=$&low rise=1 from=19u targ v(close_b) val=$&high rise=1 from=19u
meas tran rise_open trig v(open_pulse) val=$&low rise=1 from=19u targ v(open_pulse) val=$&high rise=1 from=19u
meas tran rise_dummy trig v(dummy) val=$&low rise=1 from=19u targ v(dummy) val=$&high rise=1 from=19u
meas tran rise_hold trig v(hold) val=$&low rise=1 from=19u targ v(hold) val=$&high rise=1 from=19u
meas tran fall_close trig v(close_b) val=$&high fall=1 from=40u targ v(close_b) val=$&low fall=1 from=40u
meas tran fall_hold trig v(hold) val=$&high fall=1 from=40u targ v(hold) val=$&low fall=1 from=40u

let dummy_after_open_ns = (t_dummy - t_open) * 1e9
let dummy_after_close_ns = (t_dummy - t_close) * 1e9
let hold_after_open_end_ns = (t_hold - t_open_end) * 1e9
let hold_after_dummy_ns = (t_hold - t_dummy) * 1e9
let close_after_hold_ns = (t_close_off - t_hold_off) * 1e9
let close_after_dummy_ns = (t_close_off - t_dummy_off) * 1e9
echo dummy_after_close_ns = $&dummy_after_close_ns
echo dummy_after_open_ns = $&dummy_after_open_ns
echo hold_after_dummy_ns = $&hold_after_dummy_ns
echo hold_after_open_end_ns = $&hold_after_open_end_ns
echo close_after_hold_ns = $&close_after_hold_ns
echo close_after_dummy_ns = $&close_after_dummy_ns
let edge_ns = rise_close * 1e9
echo edge_ns = $&edge_ns
let edge_ns = rise_open * 1e9
echo edge_ns = $&edge_ns
let edge_ns = rise_dummy * 1e9
echo edge_ns = $&edge_ns
let edge_ns = rise_hold * 1e9
echo edge_ns = $&edge_ns
let edge_ns = fall_close * 1e9
echo edge_ns = $&edge_ns
let edge_ns = fall_hold * 1e9
echo edge_ns = $&edge_ns
destroy all

* ------------------------------------------------------------------------------
* Hysteresis and edges from a 100 us pin ramp
* ------------------------------------------------------------------------------
alterparam fall=100u
reset
tran 10n 260u 0 20n
meas tran supply_level find v(vdd) at=1u
let half = 0.5 * supply_level
meas tran t_low when v(xdrv.x)=$&half rise=1 from=19u
meas tran t_high when v(xdrv.x)=$&half fall=1 from=130u
meas tran threshold_low find v(precharge) at=t_low
meas tran threshold_high find v(precharge) at=t_high
let hysteresis_v = threshold_high - threshold_low
echo threshold_low_v = $&threshold_low
echo threshold_high_v = $&threshold_high
echo hysteresis_v = $&hysteresis_v

let low = 0.1 * supply_level
let high = 0.9 * supply_level
meas tran slow_rise_close trig v(close_b) val=$&low rise=1 from=19u targ v(close_b) val=$&high rise=1 from=19u
meas tran slow_rise_hold trig v(hold) val=$&low rise=1 from=19u targ v(hold) val=$&high rise=1 from=19u
meas tran slow_fall_close trig v(close_b) val=$&high fall=1 from=130u targ v(close_b) val=$&low fall=1 from=130u
let slow_edge_ns = slow_rise_close * 1e9
echo slow_edge_ns = $&slow_edge_ns
let slow_edge_ns = slow_rise_hold * 1e9
echo slow_edge_ns = $&slow_edge_ns
let slow_edge_ns = slow_fall_close * 1e9
echo slow_edge_ns = $&slow_edge_ns
destroy all

* ------------------------------------------------------------------------------
* Releases of a 100 us pin fall with 10 mV of supply ripple
* ------------------------------------------------------------------------------
alterparam ripple=10m
reset
tran 10n 140u 0 20n
let above = v(hold) gt 0.5 * mean(v(vdd))
let count = length(above)
let later = above[1,count - 1]
let earlier = above[0,count - 2]
let rises = later gt earlier
let releases = mean(rises) * length(rises)
echo releases = $&releases
destroy all
.endc

.end
