* ==============================================================================
* tone_f0.inc   f0 from the lp and hp fundamentals of a tone
* ==============================================================================
* Expects a transient holding v(lp) and v(hp), the vectors f_tone and
* window_start, and the variable window_name. Each fundamental is found by
* quadrature over two whole periods from window_start, which rejects the
* outputs' DC and harmonics. Since |hp / lp| = (f / f0)^2 whatever the Q, f0
* is f_tone sqrt(|lp| / |hp|), the definition of tune_f0.inc. Leaves
* f0_<window_name>. Every measure has a name of its own, because a failed
* meas would otherwise keep the value of an earlier window, and a window
* past the end stops the run, because meas would integrate what is there.

.control
let tone_omega  = 2 * pi * f_tone
let window_end  = window_start + 2 / f_tone
let tran_end    = time[length(time) - 1]
if window_end > tran_end * 1.000001
  echo tone_f0: window $window_name runs past the transient and the run is void
  quit 1
end
let lp_in       = v(lp) * cos(tone_omega * time)
let lp_quad     = v(lp) * sin(tone_omega * time)
let hp_in       = v(hp) * cos(tone_omega * time)
let hp_quad     = v(hp) * sin(tone_omega * time)
meas tran lp_in_{$window_name}   integ lp_in   from=$&window_start to=$&window_end
meas tran lp_quad_{$window_name} integ lp_quad from=$&window_start to=$&window_end
meas tran hp_in_{$window_name}   integ hp_in   from=$&window_start to=$&window_end
meas tran hp_quad_{$window_name} integ hp_quad from=$&window_start to=$&window_end
let lp_square = lp_in_{$window_name}^2 + lp_quad_{$window_name}^2
let hp_square = hp_in_{$window_name}^2 + hp_quad_{$window_name}^2
let f0_{$window_name} = f_tone * (lp_square / hp_square)^0.25
.endc
