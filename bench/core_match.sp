* core_match.sp   Unity-gain frequencies of the two integrators of khn_core
* ==============================================================================
* The core is closed into the state-variable loop by a summer of the same
* parts as the filter's (a miller_ota and the res_high_po network of
* khn_filter), while bench sources stand in for the common-mode buffer, the
* two gate_bias cells and the bias mirror. Each guard node carries its gate's
* ideal waveform, vq + w_k (v(a) - vcm), with a = hp for resistor 1 and bp
* for resistor 2. vq is bisected for f0 = 1 kHz, and one AC point at f0 gives
* each integrator's unity-gain frequency as f |out / in|: psi_1 from hp to bp
* and psi_2 from bp to lp. A layout asymmetry between the two integrators
* moves their ratio, the tuning does not.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vcm_src   vcm_src   0 {vref}
vq_src    vq        0 0.265
vin_src   vin_src   0 dc {vref} ac 1
* controls as precharge_driver holds them after a release
vclose    close_b   0 {vdd}
vopen     open_pulse 0 0
vdummy    dummy     0 {vdd}
vhold     hold      0 {vdd}

* ------------------------------------------------------------------------------
* Source impedances and bias currents
* ------------------------------------------------------------------------------
rvin  vin_src vin       1k
rvcm  vcm_src vcm       1k
isum  vdd ib_sum  {ibias}
iint1 vdd ib_int1 {ibias}
iint2 vdd ib_int2 {ibias}

* ------------------------------------------------------------------------------
* Guard nodes, gate weights 7/9, 4/9 and 1/9 of the resistor's input
* ------------------------------------------------------------------------------
evg11 r1vg1 0 vol='v(vq) + 7/9 * (v(hp) - v(vcm))'
evg12 r1vg2 0 vol='v(vq) + 4/9 * (v(hp) - v(vcm))'
evg13 r1vg3 0 vol='v(vq) + 1/9 * (v(hp) - v(vcm))'
evg21 r2vg1 0 vol='v(vq) + 7/9 * (v(bp) - v(vcm))'
evg22 r2vg2 0 vol='v(vq) + 4/9 * (v(bp) - v(vcm))'
evg23 r2vg3 0 vol='v(vq) + 1/9 * (v(bp) - v(vcm))'

* ------------------------------------------------------------------------------
* Summer, as in khn_filter
* ------------------------------------------------------------------------------
xsum  vdd 0 sp sn hp ib_sum miller_ota
xrin1 vin  rin  0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrin2 rin  sn   0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrfb1 hp   rfb  0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrfb2 rfb  sn   0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrlp1 lp   rlp  0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrlp2 rlp  sn   0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp0 bp   rbp0 0 sky130_fd_pr__res_high_po_0p69 L=47 mult=1 m=1
xrbp1 rbp0 rbp1 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp2 rbp1 rbp2 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp3 rbp2 rbp3 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp4 rbp3 rbp4 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp5 rbp4 rbp5 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp6 rbp5 sp   0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrcm1 vcm  rcm1 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrcm2 rcm1 rcm2 0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrcm3 rcm2 sp   0 sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1

* ------------------------------------------------------------------------------
* Core and output loads
* ------------------------------------------------------------------------------
xcore vdd 0 hp bp lp vcm close_b open_pulse dummy hold ib_int1 ib_int2
+ r1vg1 r1vg2 r1vg3 r2vg1 r2vg2 r2vg3 khn_core
clp lp 0 1p
cbp bp 0 1p
chp hp 0 1p

.control

* ------------------------------------------------------------------------------
* vq for f0 = 1 kHz
* ------------------------------------------------------------------------------
* f0 is where |hp| = |lp|. It falls as vq rises, and the measure misses
* while the crossing is outside the sweep (listed in may_fail).
let f0_target = 1000
let vq_low = 0.0
let vq_high = 0.6
let vq_found = 0
let f0_found = 0
let step_count = 0
while step_count < 24
  let vq_mid = (vq_low + vq_high) / 2
  alter vq_src dc = vq_mid
  ac dec 100 30 30k
  let hp_over_lp = db(v(hp)) - db(v(lp))
  let f0_search = 0
  meas ac f0_search when hp_over_lp=0 cross=1
  if f0_search = 0
    if hp_over_lp[0] > 0
      let vq_high = vq_mid
    else
      let vq_low = vq_mid
    end
  else
    let vq_found = vq_mid
    let f0_found = f0_search
    if abs(f0_search / f0_target - 1) < 0.003
      break
    end
    if f0_search < f0_target
      let vq_high = vq_mid
    else
      let vq_low = vq_mid
    end
  end
  destroy all
  let step_count = step_count + 1
end

* A search that did not reach 1 kHz within 1 % must void the run.
if abs(f0_found / f0_target - 1) > 0.01
  echo core_match: the vq search ended at $&f0_found Hz, run void
  quit 1
end

* ------------------------------------------------------------------------------
* Unity-gain frequencies at f0
* ------------------------------------------------------------------------------
alter vq_src dc = vq_found
destroy all
let f_point = f0_found
ac lin 1 $&f_point $&f_point
let psi_1 = mag(v(bp)) / mag(v(hp))
let psi_2 = mag(v(lp)) / mag(v(bp))
if psi_2 < 1e-6
  echo core_match: no signal at lp, run void
  quit 1
end
let core_vq_v = vq_found
let core_f0_hz = f_point
let core_ratio_pct = 100 * (psi_1 / psi_2 - 1)
echo core_vq_v = $&core_vq_v
echo core_f0_hz = $&core_f0_hz
echo core_ratio_pct = $&core_ratio_pct
.endc

.end
