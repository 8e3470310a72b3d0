* ==============================================================================
* khn_core.spice   Both tuned integrators of the KHN loop
* ==============================================================================
* This netlist is the LVS schematic of the drawn core, so it carries no wire
* loads. Every MIM is written as its drawn unit. Each QFG gate returns to a
* guard node of its own (r1vg1 to r2vg3), driven from the two gate_bias cells.
* close_b, open_pulse, dummy and hold come from precharge_driver.

.subckt khn_core vdd vss hp bp lp vcm close_b open_pulse dummy hold ib_int1 ib_int2
+ r1vg1 r1vg2 r1vg3 r2vg1 r2vg2 r2vg3

* ------------------------------------------------------------------------------
* Integrator 1: hp to bp
* ------------------------------------------------------------------------------
xr1   hp  x1  r1vg1 r1vg2 r1vg3 close_b open_pulse dummy hold vdd vss qfg_resistor
xa1   vdd vss vcm x1 bp ib_int1 miller_ota

* C_int, eight 0.625 pF units, bottom plate on the amplifier output
xc1a  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1b  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1c  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1d  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1e  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1f  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1g  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc1h  x1 bp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1

* ------------------------------------------------------------------------------
* Integrator 2: bp to lp
* ------------------------------------------------------------------------------
xr2   bp  x2  r2vg1 r2vg2 r2vg3 close_b open_pulse dummy hold vdd vss qfg_resistor
xa2   vdd vss vcm x2 lp ib_int2 miller_ota

xc2a  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2b  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2c  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2d  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2e  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2f  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2g  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1
xc2h  x2 lp sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1 m=1

.ends khn_core
