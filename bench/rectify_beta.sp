* rectify_beta.sp   Gate sensitivity of a lone QFG resistor
* ==============================================================================
* The lone cell (qfg_resistor_gates, as in rectify_leak.sp) carries a 2 mV
* sweep about vref with its gates held at gate1 to gate3, then again with
* each gate raised by gate_raise. The two resistances go to r_held.txt and
* r_raised.txt.
* ==============================================================================

.param vdd=1.8 vref=0.9
.param gate1=0.3 gate2=0.3 gate3=0.3 gate_raise=1m

.csparam sweep_low = {vref - 1m}
.csparam sweep_high = {vref + 1m}
.csparam raised1 = {gate1 + gate_raise}
.csparam raised2 = {gate2 + gate_raise}
.csparam raised3 = {gate3 + gate_raise}

.include gates.spice

vdd    vdd 0 {vdd}
va     a   0 {vref}
vb     b   0 {vref}
vgate1 g1  0 {gate1}
vgate2 g2  0 {gate2}
vgate3 g3  0 {gate3}
* controls as in hold
x1 a b g1 g2 g3 vdd 0 vdd vdd vdd 0 g1 g2 g3 qfg_resistor_gates

.control
dc va $&sweep_low $&sweep_high 2m
let r_held = (v(a)[1] - v(a)[0]) / (i(vb)[1] - i(vb)[0])
print r_held > r_held.txt
destroy all

alter vgate1 dc = $&raised1
alter vgate2 dc = $&raised2
alter vgate3 dc = $&raised3
dc va $&sweep_low $&sweep_high 2m
let r_raised = (v(a)[1] - v(a)[0]) / (i(vb)[1] - i(vb)[0])
print r_raised > r_raised.txt
.endc

.end
