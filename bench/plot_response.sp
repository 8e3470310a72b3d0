* plot_response.sp   HP, BP and LP magnitude at f0 = 1 kHz
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.save v(hp) v(bp) v(lp)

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

ac dec 100 10 100k
let hp_db = db(v(hp))
let bp_db = db(v(bp))
let lp_db = db(v(lp))

* Peaks
meas ac hp_peak_db max hp_db
meas ac hp_peak_hz max_at hp_db
meas ac bp_peak_db max bp_db
meas ac bp_peak_hz max_at bp_db
meas ac lp_peak_db max lp_db
meas ac lp_peak_hz max_at lp_db

* Table for the plot, in the run folder
set wr_singlescale
set wr_vecnames
wrdata response.txt hp_db bp_db lp_db
.endc

.end
