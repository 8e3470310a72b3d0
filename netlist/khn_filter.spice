* ==============================================================================
* khn_filter.spice   KHN state-variable filter, top level
* ==============================================================================
* Summing resistors are 100 kOhm res_high_po units (w = 0.69 um, l = 211.3 um),
* bodies on vss. r_in = r_fb = r_lp = 200 kOhm. r_bp and r_cm = 300 kOhm feed
* about a third of bp to the summer. r_bp is six units and a 22.7 kOhm trim
* piece (l = 47 um), which centres Q at 1: with 600 kOhm the C_a feedthrough
* and the buffer's output impedance left Q 2.5 % low at every corner.

.include khn_core.spice

.subckt khn_filter vdd vss vin vref ibias vtune precharge lp bp hp vcm

* ------------------------------------------------------------------------------
* Bias, common mode and tuning
* ------------------------------------------------------------------------------
* Each gate_bias makes the tuning law's gate level for its own resistor, and
* the guard node of each QFG gate, from that resistor's input.
xbias vdd vss ibias ib_sum ib_int1 ib_int2 ib_cm ib_gb1 ib_gb2 bias_mirror
xcm   vdd vss vref vcm ib_cm cm_buffer
xgb1  vdd vss hp vtune vcm ib_gb1 r1vg1 r1vg2 r1vg3 gate_bias
xgb2  vdd vss bp vtune vcm ib_gb2 r2vg1 r2vg2 r2vg3 gate_bias

* ------------------------------------------------------------------------------
* Precharge input stage
* ------------------------------------------------------------------------------
* One Schmitt trigger and sequencer for both resistors, so every switch sees
* edges of a few ns whatever the pin's edge.
xpre  vdd vss precharge close_b open_pulse dummy hold precharge_driver

* ------------------------------------------------------------------------------
* Summing amplifier
* ------------------------------------------------------------------------------
xsum  vdd vss sp sn hp ib_sum miller_ota

* r_in, vin to sn
xrin1 vin  rin  vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrin2 rin  sn   vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
* r_fb, hp to sn
xrfb1 hp   rfb  vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrfb2 rfb  sn   vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
* r_lp, lp to sn
xrlp1 lp   rlp  vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrlp2 rlp  sn   vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
* r_bp, bp to sp, six units and the trim piece
xrbp0 bp   rbp0 vss sky130_fd_pr__res_high_po_0p69 L=47 mult=1 m=1
xrbp1 rbp0 rbp1 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp2 rbp1 rbp2 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp3 rbp2 rbp3 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp4 rbp3 rbp4 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp5 rbp4 rbp5 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrbp6 rbp5 sp   vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
* r_cm, vcm to sp, three units
xrcm1 vcm  rcm1 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrcm2 rcm1 rcm2 vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1
xrcm3 rcm2 sp   vss sky130_fd_pr__res_high_po_0p69 L=211.3 mult=1 m=1

* ------------------------------------------------------------------------------
* Integrators
* ------------------------------------------------------------------------------
xcore vdd vss hp bp lp vcm close_b open_pulse dummy hold ib_int1 ib_int2
+ r1vg1 r1vg2 r1vg3 r2vg1 r2vg2 r2vg3 khn_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
cw_sn  sn   vss 2f
cw_sp  sp   vss 2f
cw_vin vin  vss 10f
cw_ref vref vss 10f
cw_vt  vtune vss 10f
cw_ib  ibias vss 10f

.ends khn_filter
