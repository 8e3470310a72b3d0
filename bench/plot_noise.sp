* plot_noise.sp   Input-referred noise density, f0 = 1 kHz
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include fixture.spice

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
let f0_hz   = f0_found
let vtune_v = vt_found
echo f0_hz = $&f0_hz
echo vtune_v = $&vtune_v
destroy all

* Referred to vin through lp as in noise.sp, so the density climbs above f0
* where the low-pass gain falls.
noise v(lp) vin_src dec 50 1 100k
setplot noise1
let vn_nv = inoise_spectrum * 1e9

* Spot values. meas cannot read a noise plot, and dec 50 from 1 Hz puts each
* decade on an exact index.
let vn_10_nv  = vn_nv[50]
let vn_100_nv = vn_nv[100]
let vn_1k_nv  = vn_nv[150]
let vn_10k_nv = vn_nv[200]
echo vn_10_nv = $&vn_10_nv
echo vn_100_nv = $&vn_100_nv
echo vn_1k_nv = $&vn_1k_nv
echo vn_10k_nv = $&vn_10k_nv

* Table for the plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata noise.txt vn_nv
.endc

.end
