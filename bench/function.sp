* function.sp   Whole filter from a supply ramp, 20 mV tone at f0
* ==============================================================================
* Sequence: vdd ramps from 0 in 100 us with precharge high beside it,
* precharge falls at 2.1 ms with vin at vref and the loop settled, and a
* 20 mV peak tone at 1 kHz starts at 2.5 ms. The gains of lp, bp and hp at
* f0 are taken over the last two periods. vtune is found first by the AC
* bisection, with the supply at its DC value.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} 20m 1k 2.5m)
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 0 100u {vdd} 2.1m {vdd} 2.100001m 0)

.include fixture.spice
.save v(vin) v(lp) v(bp) v(hp)

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

* The gates float after release, and ngspice integrates its Newton residual
* onto them, so the transient runs at tolerances far below the sign-off
* default.

.control
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol
tran 2u 10m 0 2u
meas tran vin_pp pp v(vin) from=8m to=10m
meas tran lp_pp  pp v(lp)  from=8m to=10m
meas tran bp_pp  pp v(bp)  from=8m to=10m
meas tran hp_pp  pp v(hp)  from=8m to=10m
let gain_db = 20 * log10(lp_pp / vin_pp)
echo gain_db = $&gain_db
let gain_db = 20 * log10(bp_pp / vin_pp)
echo gain_db = $&gain_db
let gain_db = 20 * log10(hp_pp / vin_pp)
echo gain_db = $&gain_db
.endc

.end
