* tune.sp   f0 at both ends of the tuning input
* ==============================================================================
* f0 is where |hp| = |lp|. At vtune = 0 the QFG current is leakage alone, and
* ngspice's gmin (1e-12 S across every junction) bounds R from above, so the
* lower figure is an upper bound on the silicon's.
*
* The runs use KLU. At vtune = 0 the gates' DC rests on gmin alone, and with
* the Sparse solver the operating point failed every stepping method at ss
* transistors with low passives (and at ss_cold with precharge held high).
* The transient fallback then found a false state, hp at 18 mV, with no
* crossing in the sweep. KLU converged at every corner, to the f0 that the
* Sparse solver gives where it converges, within 0.1 %. This bench runs no
* .noise, which KLU breaks.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0
vpre      pre_src   0 0

.include fixture.spice

.control
option klu
let f0_min_hz = 0
let f0_max_hz = 0

alter vtune_src dc = 0
ac dec 20 1e-5 1e6
let hp_over_lp = db(v(hp)) - db(v(lp))
meas ac f0_low when hp_over_lp=0 cross=1
let f0_min_hz = f0_low
destroy all

alter vtune_src dc = 0.9
ac dec 20 1 1e7
let hp_over_lp = db(v(hp)) - db(v(lp))
meas ac f0_high when hp_over_lp=0 cross=1
let f0_max_hz = f0_high

echo f0_min_hz = $&f0_min_hz
echo f0_max_hz = $&f0_max_hz
.endc

.end
