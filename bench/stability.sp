* stability.sp   Phase margin of the amplifier and tuning loops
* ==============================================================================
* Each miller_ota output, the gate of the common-mode buffer's inverting
* input and the gates of the four gate_bias replicas are brought out by the
* probed copy of the filter netlist and closed through a Tian probe (a 0 V
* source in series and a current source beside it). Two AC runs per loop
* give its loop gain. The amplifier loops are taken at f0 = 1 kHz with
* precharge low. The gate_bias loops (replica on a and replica on vcm, both
* resistors) are taken at vtune = 0.9 V and at the vtune for 10 Hz, each with
* precharge high (three gates on each ladder) and low. The loop gains are
* written to *_loop.txt and scripts/loop_gain.tcl reads the margins.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 dc {vref} ac 0
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include ../build/stability/khn_probed.spice

xdut vdd 0 vin vref ibias vtune precharge lp bp hp vcm o_hp o_bp o_lp o_cmfb
+ gb1_aq gb1_fba gb1_cq gb1_fbc gb2_aq gb2_fba gb2_cq gb2_fbc khn_filter_probed

rvin  vin_src   vin       1k
rvref vref_src  vref      10k
rvt   vtune_src vtune     10k
rpre  pre_src   precharge 100
ibias 0 ibias {ibias}
clp lp 0 1p
cbp bp 0 1p
chp hp 0 1p

* operating-point guess, as in fixture.spice
.nodeset v(hp)={vref} v(bp)={vref} v(lp)={vref}

* Tian probes, closed while their AC sources are zero
v_hp   o_hp hp       dc 0 ac 0
i_hp   0    o_hp      dc 0 ac 0
v_bp   o_bp bp       dc 0 ac 0
i_bp   0    o_bp      dc 0 ac 0
v_lp   o_lp lp       dc 0 ac 0
i_lp   0    o_lp      dc 0 ac 0
v_cm   vcm  o_cmfb    dc 0 ac 0
i_cm   0    vcm       dc 0 ac 0
v_gb1a gb1_aq gb1_fba dc 0 ac 0
i_gb1a 0      gb1_aq  dc 0 ac 0
v_gb1c gb1_cq gb1_fbc dc 0 ac 0
i_gb1c 0      gb1_cq  dc 0 ac 0
v_gb2a gb2_aq gb2_fba dc 0 ac 0
i_gb2a 0      gb2_aq  dc 0 ac 0
v_gb2c gb2_cq gb2_fbc dc 0 ac 0
i_gb2c 0      gb2_cq  dc 0 ac 0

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
* gate_bias loops at vtune = 0.9 V
* ------------------------------------------------------------------------------

.control
alter vtune_src dc = 0.9
let supply = @vdd[dc]
alter vpre dc = supply
set loop_name = gb1a_0v9_precharged
set probe_name = gb1a
set probe_node = gb1_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb1c_0v9_precharged
set probe_name = gb1c
set probe_node = gb1_cq
.endc
.include tian_probe.inc

.control
set loop_name = gb2a_0v9_precharged
set probe_name = gb2a
set probe_node = gb2_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb2c_0v9_precharged
set probe_name = gb2c
set probe_node = gb2_cq
.endc
.include tian_probe.inc

.control
alter vpre dc = 0
set loop_name = gb1a_0v9_released
set probe_name = gb1a
set probe_node = gb1_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb1c_0v9_released
set probe_name = gb1c
set probe_node = gb1_cq
.endc
.include tian_probe.inc

.control
set loop_name = gb2a_0v9_released
set probe_name = gb2a
set probe_node = gb2_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb2c_0v9_released
set probe_name = gb2c
set probe_node = gb2_cq
.endc
.include tian_probe.inc

* ------------------------------------------------------------------------------
* gate_bias loops at f0 = 10 Hz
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
set loop_name = gb1a_10hz_precharged
set probe_name = gb1a
set probe_node = gb1_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb1c_10hz_precharged
set probe_name = gb1c
set probe_node = gb1_cq
.endc
.include tian_probe.inc

.control
set loop_name = gb2a_10hz_precharged
set probe_name = gb2a
set probe_node = gb2_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb2c_10hz_precharged
set probe_name = gb2c
set probe_node = gb2_cq
.endc
.include tian_probe.inc

.control
alter vpre dc = 0
set loop_name = gb1a_10hz_released
set probe_name = gb1a
set probe_node = gb1_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb1c_10hz_released
set probe_name = gb1c
set probe_node = gb1_cq
.endc
.include tian_probe.inc

.control
set loop_name = gb2a_10hz_released
set probe_name = gb2a
set probe_node = gb2_aq
.endc
.include tian_probe.inc

.control
set loop_name = gb2c_10hz_released
set probe_name = gb2c
set probe_node = gb2_cq
.endc
.include tian_probe.inc

.end
