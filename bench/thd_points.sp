* thd_points.sp   Low-pass THD at five points of the model's map
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 {vref}
vin_src   vin_src   0 dc {vref} ac 1 sin({vref} 0.1 1k 0.5m)
vtune_src vtune_src 0 0.45
vpre      pre_src   0 dc 0 pwl(0 {vdd} 200u {vdd} 200.001u 0)

.include fixture.spice
.save v(hp) v(lp) v(vin_src)

* ==============================================================================
* Tuning to 1 kHz
* ==============================================================================

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

* ==============================================================================
* One transient a point
* ==============================================================================

* The gates float after release, and ngspice integrates its Newton residual
* onto them, so every transient runs at tolerances far below the sign-off
* default.

.control
destroy all
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol
set fourgridsize = 2000

let offset = @vin_src[dc]
compose amplitudes  values 0.05 0.1 0.1  0.1  0.2
compose frequencies values 1000 500 1000 2000 1000

let point = 0
while point < 5
  let amplitude = amplitudes[point]
  let frequency = frequencies[point]
  alter @vin_src[sin] = [ $&offset $&amplitude $&frequency 0.5m ]

  * 10 ms of settling after the tone starts, then one whole period
  let tstop = 10.5m + 1 / frequency
  tran 1u $&tstop 0 1u
  fourier $&frequency v(lp) v(vin_src)

  * fourier numbers its vectors by call across the whole run, so the Nth
  * transient leaves thdN1 for lp and fourierN2 for the source.
  let run = point + 1
  set lp_thd_name = thd{$&run}1
  set source_name = fourier{$&run}2
  let thd_pct = $lp_thd_name
  let source_harmonics = $source_name
  let source_amplitude = source_harmonics[1][1]

  * A sine that alter did not change must void the run.
  if abs(source_amplitude / amplitude - 1) > 0.01
    echo thd_points: vin_src carries $&source_amplitude V at $&frequency Hz, not $&amplitude V, and the run is void
    quit 1
  end
  echo vin_src carries $&source_amplitude V at $&frequency Hz

  let amplitude_mv = 1000 * amplitude
  echo thd_pct_{$&amplitude_mv}mv_{$&frequency}hz = $&thd_pct

  destroy all
  let point = point + 1
end
.endc

.end
