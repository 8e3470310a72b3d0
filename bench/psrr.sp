* psrr.sp   VDD to low-pass rejection at f0 = 1 kHz
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 dc {vdd} ac 0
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
destroy all
alter vin_src acmag = 0
alter vdd acmag = 1
ac dec 50 100 1e6
meas ac lp_1k_db   find vdb(lp) at=1k
meas ac lp_100k_db find vdb(lp) at=100k
let psrr_1k_db   = -lp_1k_db
let psrr_100k_db = -lp_100k_db
echo psrr_1k_db = $&psrr_1k_db
echo psrr_100k_db = $&psrr_100k_db
.endc

.end
