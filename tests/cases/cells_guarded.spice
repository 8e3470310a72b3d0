* qfg_resistor with guard ports, and a cell after it
.subckt qfg_resistor a b vg1 vg2 vg3
+ close_b open_pulse dummy hold vdd vss
xm1 n1 g1 a a sky130_fd_pr__pfet_01v8 l=1 w=60
xm2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8 l=1 w=60
xm3 b g3 n2 n2 sky130_fd_pr__pfet_01v8 l=1 w=60
xs1 g1 sw1 vg1 vg1 sky130_fd_pr__nfet_01v8 l=0.5 w=0.42
+ nf=1
.ends qfg_resistor
.subckt other x y
r1 x y 1k
.ends other
