* ==============================================================================
* tune_check.inc   Stops the run when a tuning search missed
* ==============================================================================
* Expects f0_target and the f0_found that tune_f0.inc leaves. A search that
* never found the crossing leaves f0_found at 0 and vtune at its start, so
* the run must stop rather than measure at the wrong setting.

.control
if abs(f0_found / f0_target - 1) > 0.01
  echo tune_check: the search for $&f0_target Hz ended at $&f0_found Hz and the run is void
  quit 1
end
.endc
