* khn_core whose resistors carry other names
.subckt khn_core vdd vss hp bp lp vcm close_b open_pulse dummy hold ib_int1 ib_int2
+ r1vg1 r1vg2 r1vg3 r2vg1 r2vg2 r2vg3
xres1 hp  x1  r1vg1 r1vg2 r1vg3 close_b open_pulse dummy hold vdd vss qfg_resistor
xres2 bp  x2  r2vg1 r2vg2 r2vg3 close_b open_pulse dummy hold vdd vss qfg_resistor
.ends khn_core
