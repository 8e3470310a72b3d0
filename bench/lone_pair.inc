* ==============================================================================
* lone_pair.inc   gate_bias and qfg_resistor alone, beside the filter
* ==============================================================================
* Expects the parameters f_track and a_track and the filter's node vtune.
* Its own vtune follows the searched one through a voltage-controlled source,
* so both parts of the bench share one tuning. Every source of the pair
* drives it through a resistor, because under the tight tolerances the
* branch current of a source tied straight to a gate or a held node fails to
* converge at a precharge edge and stops the transient.
etune     tune_copy 0   vtune 0 1
rtune     tune_copy tune_lone 10k
vcm_lone  cm_src    0   {vref}
rcm_lone  cm_src    cm_lone 10
va_lone   a_dc      0   {vref}
vsine     a_src     a_dc dc 0 sin(0 {a_track} {f_track} 100u)
ra_lone   a_src     a_lone 1k
vb_lone   b_src     0   {vref}
rb_lone   b_src     b_lone 10
ib_lone   vdd       ib_lone 0.5u
vpre_lone pre_lone_src 0 pwl(0 {vdd} 100u {vdd} 100.001u 0)
rpre_lone pre_lone_src pre_lone 100
xgb_lone  vdd 0 a_lone tune_lone cm_lone ib_lone guard1 guard2 guard3 gate_bias
xpre_lone vdd 0 pre_lone close_lone open_lone dummy_lone hold_lone precharge_driver
xr_lone   a_lone b_lone guard1 guard2 guard3 close_lone open_lone dummy_lone hold_lone
+ vdd 0 qfg_resistor
.save v(a_lone) v(xr_lone.g1) v(xr_lone.g2) v(xr_lone.g3) v(guard1) v(guard2) v(guard3)

