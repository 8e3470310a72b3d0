* rectify_leak.sp   Leak onto one gate of a lone QFG resistor
* ==============================================================================
* The lone cell is qfg_resistor_gates, qfg_resistor with its three gates on
* ports of their own (scripts/rectify.tcl writes it into gates.spice). Every
* guard port and both gates not under test sit on the guard node; the gate
* under test (the control variable unit) is swept from -error_span to
* +error_span about it. Each guard level index of the list levels gives
* level_first + index * level_step, and its sweep is written to
* leak_UNIT_INDEX.txt as error, guard and current into the gate.
* ==============================================================================

.param vdd=1.8 vref=0.9
.param gmin=1e-17 error_span=0.05 error_step=0.5m
.param level_first=0.2 level_step=5m

.csparam gmin_setting = {gmin}
.csparam error_low = {-error_span}
.csparam error_high = {error_span}
.csparam error_increment = {error_step}
.csparam level_start = {level_first}
.csparam level_increment = {level_step}

.include gates.spice

vdd     vdd   0 {vdd}
va      a     0 {vref}
vb      b     0 {vref}
vguard  guard 0 {level_first}
vsense1 gate1 guard 0
vsense2 gate2 guard 0
vsense3 gate3 guard 0
* controls as in hold: switch off, dummy and hold path on
x1 a b guard guard guard vdd 0 vdd vdd vdd 0 gate1 gate2 gate3 qfg_resistor_gates

* gmin far below the junction and channel leak of the gate
.option abstol=1e-18 itl1=500 itl2=500

.control
if $?unit = 0
  set unit = 1
end
if $?levels = 0
  set levels = ( 0 1 2 )
end
option gmin=$&gmin_setting

set wr_singlescale
foreach index $levels
  let level = level_start + $index * level_increment
  echo level_mark $index
  alter vguard dc = $&level
  dc vsense{$unit} $&error_low $&error_high $&error_increment
  wrdata leak_{$unit}_{$index}.txt v(guard) i(vsense{$unit})
  destroy all
end
.endc

.end
