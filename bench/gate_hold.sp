* gate_hold.sp   QFG gate charge over an input burst, released
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param burst=0.3 f_burst=10k

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Supply ramp with precharge high and release at 2.1 ms with vin at vref, as
* in the function bench, then 20 periods of the burst from 2.3 ms. The burst
* is stopped by a matching sine of opposite sign, so it starts and ends on a
* zero crossing.
vdd        vdd       0       dc {vdd} pwl(0 0 100u {vdd})
vref_src   vref_src  0       {vref}
vtune_src  vtune_src 0       0.45
vpre       pre_src   0       dc 0 pwl(0 0 100u {vdd} 2.1m {vdd} 2.100001m 0)

vin_src    vin_src   burst_1 dc {vref} ac 1
vburst_on  burst_1   burst_2 dc 0 sin(0 {burst}  {f_burst} 2.3m)
vburst_off burst_2   0       dc 0 sin(0 {-burst} {f_burst} 4.3m)

.include fixture.spice
.save v(hp) v(lp)
.save v(xdut.xcore.xr1_g1) v(xdut.xcore.xr1_g2) v(xdut.xcore.xr1_g3)
.save v(xdut.xcore.xr2_g1) v(xdut.xcore.xr2_g2) v(xdut.xcore.xr2_g3)
.save v(xdut.r1vg1) v(xdut.r1vg2) v(xdut.r1vg3)
.save v(xdut.r2vg1) v(xdut.r2vg2) v(xdut.r2vg3)

* ------------------------------------------------------------------------------
* Tuning to 1 kHz
* ------------------------------------------------------------------------------

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

* ------------------------------------------------------------------------------
* With the burst
* ------------------------------------------------------------------------------
* The gates float from 2.1 ms, and ngspice integrates its Newton residual
* onto them, so both transients run at tolerances far below the sign-off
* default. The filter rings at f0 for about 2 ms after the burst, which moves
* the gates through their coupling, so the window opens 2 ms after it.

.control
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol
tran 1u 7.3m 0 1u
set burst_plot = $curplot

foreach resistor 1 2
  foreach gate 1 2 3
    let error = v(xdut.xcore.xr{$resistor}_g{$gate}) - v(xdut.r{$resistor}vg{$gate})
    meas tran excursion_high_{$resistor}_{$gate} max error from=2.3m to=4.3m
    meas tran excursion_low_{$resistor}_{$gate}  min error from=2.3m to=4.3m
    let high = excursion_high_{$resistor}_{$gate}
    let low  = excursion_low_{$resistor}_{$gate}
    let guard_excursion_mv = 1e3 * high
    if -low > high
      let guard_excursion_mv = 1e3 * low
    end
    echo guard_excursion_mv = $&guard_excursion_mv
    meas tran burst_{$resistor}_{$gate} avg v(xdut.xcore.xr{$resistor}_g{$gate}) from=6.3m to=7.3m
  end
end
.endc

* ------------------------------------------------------------------------------
* Without it
* ------------------------------------------------------------------------------

.control
alter @vburst_on[sin]  = [ 0 0 10k 2.3m ]
alter @vburst_off[sin] = [ 0 0 10k 4.3m ]
tran 1u 7.3m 0 1u
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol

foreach resistor 1 2
  foreach gate 1 2 3
    meas tran quiet_{$resistor}_{$gate} avg v(xdut.xcore.xr{$resistor}_g{$gate}) from=6.3m to=7.3m
    let gate_hold_mv = 1e3 * ({$burst_plot}.burst_{$resistor}_{$gate} - quiet_{$resistor}_{$gate})
    echo gate_hold_mv = $&gate_hold_mv
  end
end
.endc

.end
