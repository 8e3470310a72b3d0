* qfg_swing.sp   Swing sweep of one QFG resistor at the 1 kHz bias
* ==============================================================================
* The resistor carries a 100 mV peak sine at 1 kHz from a driven end to a
* held one, with precharge released first. Each guard node carries its
* gate's ideal waveform, vq + w_k (v(a) - vref), as the ladder of gate_bias
* would. ngspice's fourier gives the harmonics of the current over the last
* period.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u
.param vq_bias=0.2651
.param amplitude=0.1

*===============================================================================
* Supply, guard nodes and precharge
*===============================================================================
* Every source reaches the cell through a resistor: with the supply and the
* held end ideal, the tight-tolerance transient stopped at the control edges
* of the release on their branch currents (timestep too small)
vdd        vdds  0     {vdd}
rvdd       vdds  vdd   10
vq         vq    0     {vq_bias}
* Gate weights 7/9, 4/9 and 1/9 of the drive, b being held at vref
evg1       vg1s  0     vol='v(vq) + 7/9 * (v(a) - vref)'
evg2       vg2s  0     vol='v(vq) + 4/9 * (v(a) - vref)'
evg3       vg3s  0     vol='v(vq) + 1/9 * (v(a) - vref)'
rvg1       vg1s  vg1   1k
rvg2       vg2s  vg2   1k
rvg3       vg3s  vg3   1k
* Controls as precharge_driver releases the gates at 100 us: the switch off,
* the dummies on 2 ns later and the hold path on after 5 ns
vclose     close0 0    pwl(0 0 100u 0 100.001u {vdd})
vopen      open0  0    pwl(0 0 100u 0 100.001u {vdd} 100.004u {vdd} 100.005u 0)
vdummy     dummy0 0    pwl(0 0 100.002u 0 100.003u {vdd})
vhold      hold0  0    pwl(0 0 100.005u 0 100.006u {vdd})
rclose     close0 close_b    100
ropen      open0  open_pulse 100
rdummy     dummy0 dummy      100
rhold      hold0  hold       100

*===============================================================================
* Drive and virtual ground
*===============================================================================
vdrive     a0    0     {vref}
vsine      a1    a0    sin(0 {amplitude} 1k 200u)
rdrive     a1    a     1k
vground    bs    0     {vref}
rground    bs    b     10

x1 a b vg1 vg2 vg3 close_b open_pulse dummy hold vdd 0 qfg_resistor

* The resistor current is a few nA, so abstol is lowered. Gear integration is
* used because trapezoidal ringing in the source currents swamps the harmonics.
.option abstol=1e-15 reltol=1e-4 method=gear

.control

*===============================================================================
* 1 kHz bias at this corner
*===============================================================================
* vq_bias is the tt value. The guards' DC is bisected from it to R = 32 MOhm
* with the gates held on their guard nodes, so every corner is judged at its
* own 1 kHz bias.
setplot const
let target = 32
let low = @vq[dc] - 0.15
let high = @vq[dc] + 0.15
let step = 0
while step < 18
  let middle = (low + high)/2
  alter vq dc = middle
  dc vdrive 0.899 0.901 0.002
  let resistance = (v(a)[1] - v(a)[0]) / (i(vground)[1] - i(vground)[0]) / 1e6
  set found = $&resistance
  destroy
  setplot const
  let resistance = $found
  if resistance < target
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

alter vq dc = middle
dc vdrive 0.899 0.901 0.002
let qfg_r_mohm = (v(a)[1] - v(a)[0]) / (i(vground)[1] - i(vground)[0]) / 1e6
let qfg_vq_v = middle
print qfg_vq_v qfg_r_mohm

* A search that did not reach 32 MOhm must stop the run, not judge another bias.
if abs(qfg_r_mohm / target - 1) > 0.01
  echo qfg_swing: the bias search ended at $&qfg_r_mohm MOhm, run void
  quit 1
end

*===============================================================================
* Sine after release, harmonics over the last period
*===============================================================================
* The gates float after release and ngspice integrates its Newton residual
* onto them, so the transient runs at far tighter tolerances than the search.
option reltol=1e-6 abstol=1e-15 chgtol=1e-18
echo transient tolerances: reltol $reltol abstol $abstol chgtol $chgtol
tran 0.5u 3.2m 0 1u
set fourgridsize = 2000
fourier 1k i(vground)
let harmonics = fourier11
let fundamental = harmonics[1][1]

* A missing or vanishing fundamental must stop the run, not print a ratio.
if fundamental < 1e-12
  echo qfg_swing: no fundamental current, run void
  quit 1
end

let qfg_hd2_pct = 100*harmonics[1][2]/fundamental
let qfg_hd3_pct = 100*harmonics[1][3]/fundamental
* large-signal resistance for the 0.1 V peak of the amplitude parameter
let qfg_r_large_mohm = 0.1/fundamental/1e6
print qfg_hd2_pct qfg_hd3_pct qfg_r_large_mohm
.endc

.end
