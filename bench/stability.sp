* stability.sp   Phase margin of the amplifier and tuning loops
* ==============================================================================
* Each miller_ota output, the gate of the common-mode buffer's inverting
* input and the gate of the tuning replica are brought out by the probed
* copy of the filter netlist and closed through a Tian probe (a 0 V source
* in series and a current source beside it). Two AC runs per loop give its
* loop gain. The amplifier loops are taken at f0 = 1 kHz with precharge low.
* The tuning loop is taken at vtune = 0.9 V and at the vtune for 10 Hz, each
* with precharge high (six gates on vqfg) and low. The loop gains are
* written to *_loop.txt and scripts/loop_gain.tcl reads the margins.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 dc {vref} ac 0
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include ../build/stability/khn_probed.spice

xdut vdd 0 vin vref ibias vtune precharge lp bp hp vcm o_hp o_bp o_lp o_cmfb vqfg o_tunefb
+ khn_filter_probed

rvin  vin_src   vin       1k
rvref vref_src  vref      10k
rvt   vtune_src vtune     10k
rpre  pre_src   precharge 100
ibias 0 ibias {ibias}
clp lp 0 1p
cbp bp 0 1p
chp hp 0 1p

* Tian probes, closed while their AC sources are zero
v_hp   o_hp hp       dc 0 ac 0
i_hp   0    o_hp      dc 0 ac 0
v_bp   o_bp bp       dc 0 ac 0
i_bp   0    o_bp      dc 0 ac 0
v_lp   o_lp lp       dc 0 ac 0
i_lp   0    o_lp      dc 0 ac 0
v_cm   vcm  o_cmfb    dc 0 ac 0
i_cm   0    vcm       dc 0 ac 0
v_tune vqfg o_tunefb  dc 0 ac 0
i_tune 0    vqfg      dc 0 ac 0

* ------------------------------------------------------------------------------
* Amplifier loops at 1 kHz
* ------------------------------------------------------------------------------

.control
let f0_target = 1000
.endc
.include tune_f0.inc
.include tune_check.inc

.control
alter vin_src acmag = 0
set loop_name = hp
set probe_name = hp
set probe_node = o_hp
.endc
.include tian_probe.inc

.control
set loop_name = bp
set probe_name = bp
set probe_node = o_bp
.endc
.include tian_probe.inc

.control
set loop_name = lp
set probe_name = lp
set probe_node = o_lp
.endc
.include tian_probe.inc

.control
set loop_name = cm
set probe_name = cm
set probe_node = vcm
.endc
.include tian_probe.inc

* ------------------------------------------------------------------------------
* Tuning loop at vtune = 0.9 V
* ------------------------------------------------------------------------------

.control
let supply = @vdd[dc]
alter vtune_src dc = 0.9
alter vpre dc = supply
set loop_name = tune_0v9_precharged
set probe_name = tune
set probe_node = vqfg
.endc
.include tian_probe.inc

.control
alter vpre dc = 0
set loop_name = tune_0v9_released
.endc
.include tian_probe.inc

* ------------------------------------------------------------------------------
* Tuning loop at f0 = 10 Hz
* ------------------------------------------------------------------------------

.control
alter vin_src acmag = 1
let f0_target = 10
.endc
.include tune_f0.inc
.include tune_check.inc

.control
alter vin_src acmag = 0
echo vtune_10hz_v = $&vt_found
let supply = @vdd[dc]
alter vpre dc = supply
set loop_name = tune_10hz_precharged
.endc
.include tian_probe.inc

.control
alter vpre dc = 0
set loop_name = tune_10hz_released
.endc
.include tian_probe.inc

.end
