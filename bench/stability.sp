* stability.sp   Phase margin of the four amplifier loops
* ==============================================================================
* Each miller_ota output, and the gate of the common-mode buffer's inverting
* input, is brought out by the probed copy of the filter netlist and closed
* through a Tian probe (a 0 V source in series and a current source beside
* it). Two AC runs per loop give its loop gain. The loop gains are written
* to *_loop.txt and scripts/loop_gain.tcl reads the margins.
* ==============================================================================

.param vdd=1.8 vref=0.9 ibias=1u

vdd       vdd       0 {vdd}
vref_src  vref_src  0 dc {vref} ac 0
vin_src   vin_src   0 dc {vref} ac 1
vtune_src vtune_src 0 0.45
vpre      pre_src   0 0

.include ../build/stability/khn_probed.spice

xdut vdd 0 vin vref ibias vtune precharge lp bp hp vcm o_hp o_bp o_lp o_cmfb khn_filter_probed

rvin  vin_src   vin       1k
rvref vref_src  vref      10k
rvt   vtune_src vtune     10k
rpre  pre_src   precharge 100
ibias 0 ibias {ibias}
clp lp 0 1p
cbp bp 0 1p
chp hp 0 1p

* Tian probes, closed while their AC sources are zero
v_hp o_hp hp dc 0 ac 0
i_hp 0 o_hp dc 0 ac 0
v_bp o_bp bp dc 0 ac 0
i_bp 0 o_bp dc 0 ac 0
v_lp o_lp lp dc 0 ac 0
i_lp 0 o_lp dc 0 ac 0
v_cm vcm o_cmfb dc 0 ac 0
i_cm 0 vcm dc 0 ac 0

.control
let f0_target = 1000
.endc
.include tune_f0.inc

.control
alter vin_src acmag = 0
set loop_name = hp
set probe_node = o_hp
.endc
.include tian_probe.inc

.control
set loop_name = bp
set probe_node = o_bp
.endc
.include tian_probe.inc

.control
set loop_name = lp
set probe_node = o_lp
.endc
.include tian_probe.inc

.control
set loop_name = cm
set probe_node = vcm
.endc
.include tian_probe.inc

.end
