* plot_tuning.sp   f0 against vtune in 50 mV steps
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0
vpre      pre_src   0 0

.save v(hp) v(lp)

.include fixture.spice

* f0 is the |hp| = |lp| crossing, as in tune.sp. The sweep starts at 0.1 mHz
* because f0 at vtune = 0 is below 1 Hz. That point is held up by ngspice's
* gmin, so it is an upper bound.
.control
echo vtune_v f0_hz > tuning.txt
let step_mv = 0
while step_mv < 901
  let vt = step_mv / 1000
  alter vtune_src dc = vt
  ac dec 50 1e-4 1e6
  let hp_over_lp = db(v(hp)) - db(v(lp))
  let f0_step = 0
  meas ac f0_step when hp_over_lp=0 cross=1
  if f0_step = 0
    echo plot_tuning: no crossing at vtune $&vt V
    quit 1
  end
  echo f0_hz_at_{$&step_mv}mv = $&f0_step
  echo $&vt $&f0_step >> tuning.txt
  destroy all
  let step_mv = step_mv + 50
end
.endc

.end
