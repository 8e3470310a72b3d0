* release_slow.sp   Stored gate error for slow precharge pin falls
* ==============================================================================
* As the precharge bench at vtune = 0.9 V, with the pin falling in 1 us and
* in 100 us. Each gate less its own guard node is taken 1 us before the fall
* starts and 10 us after the release (hold rising in the filter), and the
* change is the error that the release stores.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u fall=1u

vdd       vdd       0 dc {vdd} pwl(0 0 100u {vdd})
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.9
vpre      pre_src   0 dc 0 pwl(0 0 100u {vdd} 300u {vdd} {300u + fall} 0)

.include fixture.spice

.control
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
save xdut.hold xdut.xcore.xr1_g1 xdut.xcore.xr1_g2 xdut.xcore.xr1_g3
+ xdut.xcore.xr2_g1 xdut.xcore.xr2_g2 xdut.xcore.xr2_g3
+ xdut.r1vg1 xdut.r1vg2 xdut.r1vg3 xdut.r2vg1 xdut.r2vg2 xdut.r2vg3 vdd
set fall_name = release_1us_mv
.endc
.include release_slow.inc

.control
alterparam fall=100u
reset
* reset restores the deck's options
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
set fall_name = release_100us_mv
.endc
.include release_slow.inc

.end
