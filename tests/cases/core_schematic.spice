* khn_core as its schematic, with the resistors as instances
.subckt khn_core vdd vss hp bp lp vcm close_b open_pulse dummy hold ib_int1 ib_int2
+ r1vg1 r1vg2 r1vg3 r2vg1 r2vg2 r2vg3
xr1   hp  x1  r1vg1 r1vg2 r1vg3 close_b open_pulse dummy hold vdd vss qfg_resistor
xa1   vdd vss vcm x1 bp ib_int1 miller_ota
xr2   bp  x2  r2vg1 r2vg2 r2vg3
+ close_b open_pulse dummy hold vdd vss qfg_resistor
xa2   vdd vss vcm x2 lp ib_int2 miller_ota
.ends khn_core
