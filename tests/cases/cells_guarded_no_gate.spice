* qfg_resistor with guard ports, without its third gate net
.subckt qfg_resistor a b vg1 vg2 vg3 close_b open_pulse dummy hold vdd vss
xm1 n1 g1 a a sky130_fd_pr__pfet_01v8 l=1 w=60
xm2 n2 g2 n1 n1 sky130_fd_pr__pfet_01v8 l=1 w=60
xm3 b gate3 n2 n2 sky130_fd_pr__pfet_01v8 l=1 w=60
.ends qfg_resistor
