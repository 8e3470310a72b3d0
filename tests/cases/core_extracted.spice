* khn_core extracted flat, its gates named by their instance
.subckt khn_core vdd vss hp bp lp vcm close_b open_pulse dummy hold ib_int1 ib_int2 r1vg1 r1vg2 r1vg3 r2vg1 r2vg2 r2vg3
X0 xr1_n1 xr1_g1 hp hp sky130_fd_pr__pfet_01v8 w=60 l=1
X1 xr1_n2 xr1_g2 xr1_n1 xr1_n1 sky130_fd_pr__pfet_01v8 w=60 l=1
X2 x1 xr1_g3 xr1_n2 xr1_n2 sky130_fd_pr__pfet_01v8 w=60 l=1
X3 xr2_n1 xr2_g1 bp bp sky130_fd_pr__pfet_01v8 w=60 l=1
X4 xr2_n2 xr2_g2 xr2_n1 xr2_n1 sky130_fd_pr__pfet_01v8 w=60 l=1
X5 x2 xr2_g3 xr2_n2 xr2_n2 sky130_fd_pr__pfet_01v8 w=60 l=1
.ends khn_core
