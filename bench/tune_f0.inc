* ==============================================================================
* tune_f0.inc   Bisection of vtune for a target f0
* ==============================================================================
* Expects the vector f0_target (Hz) and the source vtune_src. f0 is the
* frequency where |hp| = |lp|, which is sqrt(psi1 psi2) whatever the Q. The
* measure f0_search fails while the crossing is outside the sweep, so benches
* that include this list it in may_fail. It asks for the first crossing,
* because without cross=1 ngspice misses a crossing in the sweep's first
* interval, and the search then walks away from it. Leaves vt_found and f0_found, and
* vtune_src set to vt_found.

.control
let vt_low  = 0
let vt_high = 0.9
let vt_found = 0.45
let f0_found = 0
let step_count = 0
while step_count < 24
  let vt_mid = (vt_low + vt_high) / 2
  alter vtune_src dc = vt_mid
  let f_start = f0_target / 30
  let f_stop  = f0_target * 30
  ac dec 100 $&f_start $&f_stop
  let hp_over_lp = db(v(hp)) - db(v(lp))
  let f0_search = 0
  meas ac f0_search when hp_over_lp=0 cross=1
  if f0_search = 0
    if hp_over_lp[0] > 0
      let vt_low = vt_mid
    else
      let vt_high = vt_mid
    end
  else
    let vt_found = vt_mid
    let f0_found = f0_search
    if abs(f0_search / f0_target - 1) < 0.003
      break
    end
    if f0_search < f0_target
      let vt_low = vt_mid
    else
      let vt_high = vt_mid
    end
  end
  destroy all
  let step_count = step_count + 1
end
alter vtune_src dc = vt_found
echo tuned to $&f0_found Hz at vtune $&vt_found V
.endc
