* ==============================================================================
* tian_probe.inc   Loop gain at one probe by Tian's method
* ==============================================================================
* Expects the variables loop_name, probe_name and probe_node, and the probe
* v_<probe_name> from probe_node (the amplifier output side) to the loop,
* with i_<probe_name> into probe_node. Run 1 injects voltage and run 2
* current. Writes <loop_name>_loop.txt.

.control
destroy all
alter v_$probe_name acmag = 1
alter i_$probe_name acmag = 0
ac dec 50 1 1g
let vx_run1 = v($probe_node)
let ix_run1 = i(v_$probe_name)
alter v_$probe_name acmag = 0
alter i_$probe_name acmag = 1
ac dec 50 1 1g
let vx_run2 = v($probe_node)
let ix_run2 = i(v_$probe_name)
let loop_gain = -1 / (1 - 1 / (2 * (ac1.ix_run1 * vx_run2 - ac1.vx_run1 * ix_run2) + ac1.vx_run1 + ix_run2))
alter i_$probe_name acmag = 0
wrdata {$loop_name}_loop.txt loop_gain
destroy all
.endc
