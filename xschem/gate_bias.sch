v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gate_bias signal-referred guard nodes of one QFG resistor} -900 -800 0 0 0.5 0.5 {}
C {ipin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=a}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=vtune}
C {ipin.sym} -900 -450 0 0 {name=p5 lab=vcm}
C {ipin.sym} -900 -420 0 0 {name=p6 lab=ib}
C {opin.sym} -900 -390 0 0 {name=p7 lab=vg1}
C {opin.sym} -900 -360 0 0 {name=p8 lab=vg2}
C {opin.sym} -900 -330 0 0 {name=p9 lab=vg3}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MN0 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -520 -500 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -480 -470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode for the 0.5 uA from bias_mirror} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MN1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l5 sig_type=std_logic lab=aq}
C {lab_pin.sym} -220 -500 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -470 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {follower sink, 1 uA (twice the diode): its 1/gm with\nMPA's gate capacitance is the replica loop's second pole} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MN2 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l9 sig_type=std_logic lab=cq}
C {lab_pin.sym} 80 -500 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 120 -470 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {one size as MN1} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -250 0 0 {name=MPA L=1 W=960 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -220 0 0 {name=l13 sig_type=std_logic lab=ra}
C {lab_pin.sym} -520 -250 0 0 {name=l14 sig_type=std_logic lab=aq}
C {lab_pin.sym} -480 -280 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} -480 -250 0 0 {name=l16 sig_type=std_logic lab=a}
T {replica on the resistor input a: sixteen QFG units (W = 60,\nL = 1, nf = 4 each) at sixteen times I_t, so aq = a - V_SG of a\nunit at I_t. Sixteen for the guards' DC match (1 mV at 3 sigma)\nand for bandwidth. Source and n-well on a, as in the units} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -250 0 0 {name=MFA L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -250 0 0 {name=l34 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1020 -220 0 0 {name=l35 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1020 -250 0 0 {name=l36 sig_type=std_logic lab=aq}
T {follower, p-well in deep n-well on its source;\nlvt with no body effect keeps the replica saturated} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -250 0 0 {name=CRA model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -280 0 0 {name=l37 sig_type=std_logic lab=za}
C {lab_pin.sym} 1300 -220 0 0 {name=l38 sig_type=std_logic lab=a}
T {compensation from r to the replica's source, so r\nfollows a and takes no signal current. 1.8 pF puts\nthe crossover near 1 MHz at vtune = 0.9 V} 1340 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 250 0 0 {name=MPC L=1 W=960 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 280 0 0 {name=l39 sig_type=std_logic lab=rc}
C {lab_pin.sym} -520 250 0 0 {name=l40 sig_type=std_logic lab=cq}
C {lab_pin.sym} -480 220 0 0 {name=l41 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 250 0 0 {name=l42 sig_type=std_logic lab=vcm}
T {replica on vcm: the local copy of the tuning law,\nthe ladder's bottom. One size as MPA} -460 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 250 0 0 {name=MFC L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 220 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 250 0 0 {name=l60 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1020 280 0 0 {name=l61 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1020 250 0 0 {name=l62 sig_type=std_logic lab=cq}
T {one size as MFA} 1040 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 250 0 0 {name=CRC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 220 0 0 {name=l63 sig_type=std_logic lab=zc}
C {lab_pin.sym} 1300 280 0 0 {name=l64 sig_type=std_logic lab=vcm}
T {one size as CRA} 1340 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -500 750 0 0 {name=RL1 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -500 720 0 0 {name=l65 sig_type=std_logic lab=cq}
C {lab_pin.sym} -500 780 0 0 {name=l66 sig_type=std_logic lab=vg3}
C {lab_pin.sym} -520 750 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -200 750 0 0 {name=RL2 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} -200 720 0 0 {name=l68 sig_type=std_logic lab=vg3}
C {lab_pin.sym} -200 780 0 0 {name=l69 sig_type=std_logic lab=l2}
C {lab_pin.sym} -220 750 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 750 0 0 {name=RL3 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 720 0 0 {name=l71 sig_type=std_logic lab=l2}
C {lab_pin.sym} 100 780 0 0 {name=l72 sig_type=std_logic lab=l3}
C {lab_pin.sym} 80 750 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 750 0 0 {name=RL4 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 400 720 0 0 {name=l74 sig_type=std_logic lab=l3}
C {lab_pin.sym} 400 780 0 0 {name=l75 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 380 750 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 700 750 0 0 {name=RL5 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 700 720 0 0 {name=l77 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 700 780 0 0 {name=l78 sig_type=std_logic lab=l5}
C {lab_pin.sym} 680 750 0 0 {name=l79 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 750 0 0 {name=RL6 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 720 0 0 {name=l80 sig_type=std_logic lab=l5}
C {lab_pin.sym} 1000 780 0 0 {name=l81 sig_type=std_logic lab=l6}
C {lab_pin.sym} 980 750 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1300 750 0 0 {name=RL7 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 720 0 0 {name=l83 sig_type=std_logic lab=l6}
C {lab_pin.sym} 1300 780 0 0 {name=l84 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1280 750 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 750 0 0 {name=RL8 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 720 0 0 {name=l86 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 1600 780 0 0 {name=l87 sig_type=std_logic lab=l8}
C {lab_pin.sym} 1580 750 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1900 750 0 0 {name=RL9 L=240 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 720 0 0 {name=l89 sig_type=std_logic lab=l8}
C {lab_pin.sym} 1900 780 0 0 {name=l90 sig_type=std_logic lab=aq}
C {lab_pin.sym} 1880 750 0 0 {name=l91 sig_type=std_logic lab=vss}
T {ladder, nine 113 kOhm units (1.02 MOhm): taps at 1/9, 4/9 and 7/9 from cq,\nthe gates' own coupling weights in the filter (0.109, 0.441, 0.773 at tt)} -460 790 0 0 0.2 0.2 {}
C {capa.sym} -500 1050 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 1020 0 0 {name=l92 sig_type=std_logic lab=ra}
C {lab_pin.sym} -500 1080 0 0 {name=l93 sig_type=std_logic lab=vss}
C {capa.sym} -200 1050 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 1020 0 0 {name=l94 sig_type=std_logic lab=rc}
C {lab_pin.sym} -200 1080 0 0 {name=l95 sig_type=std_logic lab=vss}
C {capa.sym} 100 1050 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 1020 0 0 {name=l96 sig_type=std_logic lab=ta1}
C {lab_pin.sym} 100 1080 0 0 {name=l97 sig_type=std_logic lab=vss}
C {capa.sym} 400 1050 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1020 0 0 {name=l98 sig_type=std_logic lab=tc1}
C {lab_pin.sym} 400 1080 0 0 {name=l99 sig_type=std_logic lab=vss}
C {capa.sym} 700 1050 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1020 0 0 {name=l100 sig_type=std_logic lab=aq}
C {lab_pin.sym} 700 1080 0 0 {name=l101 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1050 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 1020 0 0 {name=l102 sig_type=std_logic lab=cq}
C {lab_pin.sym} 1000 1080 0 0 {name=l103 sig_type=std_logic lab=vss}
C {capa.sym} 1300 1050 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1300 1020 0 0 {name=l104 sig_type=std_logic lab=a}
C {lab_pin.sym} 1300 1080 0 0 {name=l105 sig_type=std_logic lab=vss}
C {capa.sym} -500 1300 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 1270 0 0 {name=l106 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -500 1330 0 0 {name=l107 sig_type=std_logic lab=vss}
C {capa.sym} -200 1300 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 1270 0 0 {name=l108 sig_type=std_logic lab=vtune}
C {lab_pin.sym} -200 1330 0 0 {name=l109 sig_type=std_logic lab=vss}
C {capa.sym} 100 1300 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 1270 0 0 {name=l110 sig_type=std_logic lab=ib}
C {lab_pin.sym} 100 1330 0 0 {name=l111 sig_type=std_logic lab=vss}
C {capa.sym} 400 1300 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1270 0 0 {name=l112 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 400 1330 0 0 {name=l113 sig_type=std_logic lab=vss}
C {capa.sym} 700 1300 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1270 0 0 {name=l114 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 700 1330 0 0 {name=l115 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1300 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 1270 0 0 {name=l116 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1000 1330 0 0 {name=l117 sig_type=std_logic lab=vss}
T {estimated wire loads} -460 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -50 0 0 {name=MTA1 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -80 0 0 {name=lMTA1d sig_type=std_logic lab=ra}
C {lab_pin.sym} -520 -50 0 0 {name=lMTA1g sig_type=std_logic lab=vtune}
C {lab_pin.sym} -480 -20 0 0 {name=lMTA1s sig_type=std_logic lab=ta1}
C {lab_pin.sym} -480 -50 0 0 {name=lMTA1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -50 0 0 {name=MTA2 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -80 0 0 {name=lMTA2d sig_type=std_logic lab=ta1}
C {lab_pin.sym} -220 -50 0 0 {name=lMTA2g sig_type=std_logic lab=vtune}
C {lab_pin.sym} -180 -20 0 0 {name=lMTA2s sig_type=std_logic lab=ta2}
C {lab_pin.sym} -180 -50 0 0 {name=lMTA2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -50 0 0 {name=MTA3 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 0 {name=lMTA3d sig_type=std_logic lab=ta2}
C {lab_pin.sym} 80 -50 0 0 {name=lMTA3g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 -20 0 0 {name=lMTA3s sig_type=std_logic lab=ta3}
C {lab_pin.sym} 120 -50 0 0 {name=lMTA3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MTA4 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 0 {name=lMTA4d sig_type=std_logic lab=ta3}
C {lab_pin.sym} 380 -50 0 0 {name=lMTA4g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 -20 0 0 {name=lMTA4s sig_type=std_logic lab=ta4}
C {lab_pin.sym} 420 -50 0 0 {name=lMTA4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -50 0 0 {name=MTA5 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -80 0 0 {name=lMTA5d sig_type=std_logic lab=ta4}
C {lab_pin.sym} 680 -50 0 0 {name=lMTA5g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 720 -20 0 0 {name=lMTA5s sig_type=std_logic lab=ta5}
C {lab_pin.sym} 720 -50 0 0 {name=lMTA5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -50 0 0 {name=MTA6 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -80 0 0 {name=lMTA6d sig_type=std_logic lab=ta5}
C {lab_pin.sym} 980 -50 0 0 {name=lMTA6g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1020 -20 0 0 {name=lMTA6s sig_type=std_logic lab=ta6}
C {lab_pin.sym} 1020 -50 0 0 {name=lMTA6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -50 0 0 {name=MTA7 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 0 {name=lMTA7d sig_type=std_logic lab=ta6}
C {lab_pin.sym} 1280 -50 0 0 {name=lMTA7g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1320 -20 0 0 {name=lMTA7s sig_type=std_logic lab=ta7}
C {lab_pin.sym} 1320 -50 0 0 {name=lMTA7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=MTA8 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -80 0 0 {name=lMTA8d sig_type=std_logic lab=ta7}
C {lab_pin.sym} 1580 -50 0 0 {name=lMTA8g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1620 -20 0 0 {name=lMTA8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -50 0 0 {name=lMTA8b sig_type=std_logic lab=vss}
T {vtune transconductor, eight in series (L = 160 um, W = 8):\nsets I_t in weak inversion. W/L = 0.05 puts f0 at vtune = 0.9 V\nnear 17 kHz, which keeps the replica loops' crossover under\ntheir second pole, and the long stack matches the two legs} -460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 450 0 0 {name=MTC1 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 420 0 0 {name=lMTC1d sig_type=std_logic lab=rc}
C {lab_pin.sym} -520 450 0 0 {name=lMTC1g sig_type=std_logic lab=vtune}
C {lab_pin.sym} -480 480 0 0 {name=lMTC1s sig_type=std_logic lab=tc1}
C {lab_pin.sym} -480 450 0 0 {name=lMTC1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 450 0 0 {name=MTC2 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 420 0 0 {name=lMTC2d sig_type=std_logic lab=tc1}
C {lab_pin.sym} -220 450 0 0 {name=lMTC2g sig_type=std_logic lab=vtune}
C {lab_pin.sym} -180 480 0 0 {name=lMTC2s sig_type=std_logic lab=tc2}
C {lab_pin.sym} -180 450 0 0 {name=lMTC2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MTC3 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 420 0 0 {name=lMTC3d sig_type=std_logic lab=tc2}
C {lab_pin.sym} 80 450 0 0 {name=lMTC3g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 480 0 0 {name=lMTC3s sig_type=std_logic lab=tc3}
C {lab_pin.sym} 120 450 0 0 {name=lMTC3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MTC4 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=lMTC4d sig_type=std_logic lab=tc3}
C {lab_pin.sym} 380 450 0 0 {name=lMTC4g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 480 0 0 {name=lMTC4s sig_type=std_logic lab=tc4}
C {lab_pin.sym} 420 450 0 0 {name=lMTC4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MTC5 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=lMTC5d sig_type=std_logic lab=tc4}
C {lab_pin.sym} 680 450 0 0 {name=lMTC5g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 720 480 0 0 {name=lMTC5s sig_type=std_logic lab=tc5}
C {lab_pin.sym} 720 450 0 0 {name=lMTC5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=MTC6 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 0 {name=lMTC6d sig_type=std_logic lab=tc5}
C {lab_pin.sym} 980 450 0 0 {name=lMTC6g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1020 480 0 0 {name=lMTC6s sig_type=std_logic lab=tc6}
C {lab_pin.sym} 1020 450 0 0 {name=lMTC6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MTC7 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 0 {name=lMTC7d sig_type=std_logic lab=tc6}
C {lab_pin.sym} 1280 450 0 0 {name=lMTC7g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1320 480 0 0 {name=lMTC7s sig_type=std_logic lab=tc7}
C {lab_pin.sym} 1320 450 0 0 {name=lMTC7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MTC8 L=20 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 0 {name=lMTC8d sig_type=std_logic lab=tc7}
C {lab_pin.sym} 1580 450 0 0 {name=lMTC8g sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1620 480 0 0 {name=lMTC8s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 450 0 0 {name=lMTC8b sig_type=std_logic lab=vss}
T {one size as MTA1} -460 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 -250 0 0 {name=RZA L=150 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -280 0 0 {name=lRZAa sig_type=std_logic lab=ra}
C {lab_pin.sym} 1600 -220 0 0 {name=lRZAb sig_type=std_logic lab=za}
C {lab_pin.sym} 1580 -250 0 0 {name=lRZAc sig_type=std_logic lab=vss}
T {about 70 kOhm: its zero with CRA sits near the\nfollower pole, 1 to 2 MHz. 100 kOhm left 59 degrees\nat tt, 150 kOhm 45 degrees (stability bench)} 1640 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 250 0 0 {name=RZC L=150 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=lRZCa sig_type=std_logic lab=rc}
C {lab_pin.sym} 1600 280 0 0 {name=lRZCb sig_type=std_logic lab=zc}
C {lab_pin.sym} 1580 250 0 0 {name=lRZCc sig_type=std_logic lab=vss}
T {one size as RZA} 1640 290 0 0 0.2 0.2 {}
