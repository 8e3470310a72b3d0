* thd.sp   Low-pass THD, 100 mV peak at 1 kHz, f0 = 1 kHz
* ==============================================================================
* The gates are precharged for 200 us and released with vin at vref. The
* tone starts at 0.5 ms and the harmonics are taken over the last period,
* after 10 ms of settling.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} 0.1 1k 0.5m)
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)

.include fixture.spice
.save v(lp) v(hp)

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
set fourgridsize = 2000
tran 1u 11.5m 0 1u
fourier 1k v(lp)
let thd_pct = thd11
echo thd_pct = $&thd_pct
.endc

.end
