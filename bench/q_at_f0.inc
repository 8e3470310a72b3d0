* ==============================================================================
* q_at_f0.inc   Tune to f0_target, then Q from the band-pass -3 dB points
* ==============================================================================

.include tune_f0.inc
.include tune_check.inc

.control
destroy all
let f_start = f0_found / 4
let f_stop  = f0_found * 4
ac lin 4000 $&f_start $&f_stop
let bp_db = db(v(bp))
meas ac bp_peak_db max bp_db
let bp_edge_db = bp_peak_db - 3.0103
meas ac f_low  when bp_db=$&bp_edge_db rise=1
meas ac f_high when bp_db=$&bp_edge_db fall=1
let q = sqrt(f_low * f_high) / (f_high - f_low)
echo q = $&q
destroy all
.endc
