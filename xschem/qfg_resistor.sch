v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {qfg_resistor three-unit quasi-floating-gate MOS resistor} -900 -800 0 0 0.5 0.5 {}
C {iopin.sym} -900 -570 0 0 {name=p1 lab=a}
C {iopin.sym} -900 -540 0 0 {name=p2 lab=b}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=vg1}
C {ipin.sym} -900 -480 0 0 {name=p7 lab=vg2}
C {ipin.sym} -900 -450 0 0 {name=p8 lab=vg3}
C {ipin.sym} -900 -420 0 0 {name=p4 lab=close_b}
C {ipin.sym} -900 -390 0 0 {name=p9 lab=open_pulse}
C {ipin.sym} -900 -360 0 0 {name=p10 lab=dummy}
C {ipin.sym} -900 -330 0 0 {name=p11 lab=hold}
C {ipin.sym} -900 -300 0 0 {name=p5 lab=vdd}
C {ipin.sym} -900 -270 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 -500 0 0 {name=MP1 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -470 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -520 -500 0 0 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} -480 -530 0 0 {name=l3 sig_type=std_logic lab=a}
C {lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=a}
T {unit 1, W/L = 60 for R <= 1.9 MOhm at ss_cold
gate area 60 um2 for matching, well on its a side} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MP2 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -470 0 0 {name=l5 sig_type=std_logic lab=n2}
C {lab_pin.sym} -220 -500 0 0 {name=l6 sig_type=std_logic lab=g2}
C {lab_pin.sym} -180 -530 0 0 {name=l7 sig_type=std_logic lab=n1}
C {lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=n1}
T {unit 2, one size as MP1} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP3 L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l9 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 -500 0 0 {name=l10 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 -530 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 120 -500 0 0 {name=l12 sig_type=std_logic lab=n2}
T {unit 3, one size as MP1} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -500 0 0 {name=CA1 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 -530 0 0 {name=l13 sig_type=std_logic lab=g1}
C {lab_pin.sym} 400 -470 0 0 {name=l14 sig_type=std_logic lab=a}
T {a-side weight 1 - n/2, the gate's own
caps to its well add to this side} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -500 0 0 {name=CB1 model=cap_mim_m3_1 W=5 L=5 MF=11 spiceprefix=X}
C {lab_pin.sym} 700 -530 0 0 {name=l15 sig_type=std_logic lab=g1}
C {lab_pin.sym} 700 -470 0 0 {name=l16 sig_type=std_logic lab=n1}
T {b-side weight n/2 with the gate caps, eleven units:
the HD2 null of the swing sweep on the extraction} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -500 0 0 {name=CA2 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 -530 0 0 {name=l17 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1000 -470 0 0 {name=l18 sig_type=std_logic lab=n1}
T {one size as CA1} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -250 0 0 {name=CB2 model=cap_mim_m3_1 W=5 L=5 MF=11 spiceprefix=X}
C {lab_pin.sym} -500 -280 0 0 {name=l19 sig_type=std_logic lab=g2}
C {lab_pin.sym} -500 -220 0 0 {name=l20 sig_type=std_logic lab=n2}
T {one size as CB1} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 -250 0 0 {name=CA3 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {lab_pin.sym} -200 -280 0 0 {name=l21 sig_type=std_logic lab=g3}
C {lab_pin.sym} -200 -220 0 0 {name=l22 sig_type=std_logic lab=n2}
T {one size as CA1} -160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=CB3 model=cap_mim_m3_1 W=5 L=5 MF=11 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l23 sig_type=std_logic lab=g3}
C {lab_pin.sym} 100 -220 0 0 {name=l24 sig_type=std_logic lab=b}
T {one size as CB1} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=MS1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l25 sig_type=std_logic lab=g1}
C {lab_pin.sym} 380 -250 0 0 {name=l26 sig_type=std_logic lab=sw1}
C {lab_pin.sym} 420 -220 0 0 {name=l27 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 420 -250 0 0 {name=l28 sig_type=std_logic lab=vg1}
T {precharge switch, far side, p-well and deep n-well on the
gate's guard node vg1, so no junction sees the signal
L = 0.5 centres the release step on the extracted core:
the hold path engages after the switch is off, so its
channel charge is set against MX's alone} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -250 0 0 {name=MS2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -280 0 0 {name=l29 sig_type=std_logic lab=g2}
C {lab_pin.sym} 680 -250 0 0 {name=l30 sig_type=std_logic lab=sw2}
C {lab_pin.sym} 720 -220 0 0 {name=l31 sig_type=std_logic lab=vg2}
C {lab_pin.sym} 720 -250 0 0 {name=l32 sig_type=std_logic lab=vg2}
T {one size as MS1} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MS3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -280 0 0 {name=l33 sig_type=std_logic lab=g3}
C {lab_pin.sym} 980 -250 0 0 {name=l34 sig_type=std_logic lab=sw3}
C {lab_pin.sym} 1020 -220 0 0 {name=l35 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 1020 -250 0 0 {name=l36 sig_type=std_logic lab=vg3}
T {one size as MS1} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MD1 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 30 0 0 {name=l37 sig_type=std_logic lab=g1}
C {lab_pin.sym} -520 0 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -30 0 0 {name=l39 sig_type=std_logic lab=vg1}
C {lab_pin.sym} -480 0 0 0 {name=l40 sig_type=std_logic lab=vg1}
T {always-off dummy, n-well on the guard node, its p+ junction
mirrors the switch's n+ one (leak odd in g - vg1)
W = 3.5 balances tt and ff_hot with the release
dummies' n+ also on the gate, at the 1 kHz bias} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MD2 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l41 sig_type=std_logic lab=g2}
C {lab_pin.sym} -220 0 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -30 0 0 {name=l43 sig_type=std_logic lab=vg2}
C {lab_pin.sym} -180 0 0 0 {name=l44 sig_type=std_logic lab=vg2}
T {one size as MD1} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MD3 L=1 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l45 sig_type=std_logic lab=g3}
C {lab_pin.sym} 80 0 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -30 0 0 {name=l47 sig_type=std_logic lab=vg3}
C {lab_pin.sym} 120 0 0 0 {name=l48 sig_type=std_logic lab=vg3}
T {one size as MD1} 140 40 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 0 {name=l49 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 30 0 0 {name=l50 sig_type=std_logic lab=vss}
T {estimated wire load} 440 40 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l51 sig_type=std_logic lab=n2}
C {lab_pin.sym} 700 30 0 0 {name=l52 sig_type=std_logic lab=vss}
C {capa.sym} 1000 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 -30 0 0 {name=l53 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1000 30 0 0 {name=l54 sig_type=std_logic lab=vss}
C {capa.sym} -500 250 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 220 0 0 {name=l55 sig_type=std_logic lab=g2}
C {lab_pin.sym} -500 280 0 0 {name=l56 sig_type=std_logic lab=vss}
C {capa.sym} -200 250 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 220 0 0 {name=l57 sig_type=std_logic lab=g3}
C {lab_pin.sym} -200 280 0 0 {name=l58 sig_type=std_logic lab=vss}
C {capa.sym} 100 250 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 220 0 0 {name=l59 sig_type=std_logic lab=a}
C {lab_pin.sym} 100 280 0 0 {name=l60 sig_type=std_logic lab=vss}
C {capa.sym} 400 250 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 220 0 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 400 280 0 0 {name=l62 sig_type=std_logic lab=vss}
C {capa.sym} 700 250 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 220 0 0 {name=l63 sig_type=std_logic lab=vg1}
C {lab_pin.sym} 700 280 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 1000 250 0 0 {name=CW9 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 220 0 0 {name=l65 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1000 280 0 0 {name=l66 sig_type=std_logic lab=vss}
C {capa.sym} -500 500 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 470 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 530 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 750 0 0 {name=MX1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 720 0 0 {name=lx1 sig_type=std_logic lab=g1}
C {lab_pin.sym} -520 750 0 0 {name=lx2 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -480 780 0 0 {name=lx3 sig_type=std_logic lab=g1}
C {lab_pin.sym} -480 750 0 0 {name=lx4 sig_type=std_logic lab=vg1}
T {release dummy, drain and source on the gate, in the tub
turned on by precharge_driver after the switch is off,
takes back the switch's charge at release; the kit's
minimum size, so that the length of MS sets the balance} -460 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 750 0 0 {name=MX2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 720 0 0 {name=lx5 sig_type=std_logic lab=g2}
C {lab_pin.sym} -220 750 0 0 {name=lx6 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -180 780 0 0 {name=lx7 sig_type=std_logic lab=g2}
C {lab_pin.sym} -180 750 0 0 {name=lx8 sig_type=std_logic lab=vg2}
T {one size as MX1} -160 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MX3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=lx9 sig_type=std_logic lab=g3}
C {lab_pin.sym} 80 750 0 0 {name=lx10 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 120 780 0 0 {name=lx11 sig_type=std_logic lab=g3}
C {lab_pin.sym} 120 750 0 0 {name=lx12 sig_type=std_logic lab=vg3}
T {one size as MX1} 140 790 0 0 0.2 0.2 {}
C {capa.sym} 1000 750 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 720 0 0 {name=lx90 sig_type=std_logic lab=dummy}
C {lab_pin.sym} 1000 780 0 0 {name=lx91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 1000 0 0 {name=MH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 970 0 0 {name=lMH1d sig_type=std_logic lab=sw1}
C {lab_pin.sym} -520 1000 0 0 {name=lMH1g sig_type=std_logic lab=hold}
C {lab_pin.sym} -480 1030 0 0 {name=lMH1s sig_type=std_logic lab=vg1}
C {lab_pin.sym} -480 1000 0 0 {name=lMH1b sig_type=std_logic lab=vg1}
T {hold pull-down in the tub: in hold the switch's gate
sits on its guard node, so its channel leak
follows the gate and is not modulated by the signal} -460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1000 0 0 {name=MH2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 970 0 0 {name=lMH2d sig_type=std_logic lab=sw2}
C {lab_pin.sym} -220 1000 0 0 {name=lMH2g sig_type=std_logic lab=hold}
C {lab_pin.sym} -180 1030 0 0 {name=lMH2s sig_type=std_logic lab=vg2}
C {lab_pin.sym} -180 1000 0 0 {name=lMH2b sig_type=std_logic lab=vg2}
T {one size as MH1} -160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=MH3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=lMH3d sig_type=std_logic lab=sw3}
C {lab_pin.sym} 80 1000 0 0 {name=lMH3g sig_type=std_logic lab=hold}
C {lab_pin.sym} 120 1030 0 0 {name=lMH3s sig_type=std_logic lab=vg3}
C {lab_pin.sym} 120 1000 0 0 {name=lMH3b sig_type=std_logic lab=vg3}
T {one size as MH1} 140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MU1 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=lMU1d sig_type=std_logic lab=sw1}
C {lab_pin.sym} 380 1000 0 0 {name=lMU1g sig_type=std_logic lab=close_b}
C {lab_pin.sym} 420 970 0 0 {name=lMU1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=lMU1b sig_type=std_logic lab=vdd}
T {pull-up of the switch's gate to vdd while close_b is low
L = 0.5: at 0.15 its off current (13 nA at ff_hot) runs
through MH into the guard tap in hold and lifts vg 2 to 5 mV} 440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 1000 0 0 {name=MU2 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1030 0 0 {name=lMU2d sig_type=std_logic lab=sw2}
C {lab_pin.sym} 680 1000 0 0 {name=lMU2g sig_type=std_logic lab=close_b}
C {lab_pin.sym} 720 970 0 0 {name=lMU2s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1000 0 0 {name=lMU2b sig_type=std_logic lab=vdd}
T {one size as MU1} 740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MU3 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=lMU3d sig_type=std_logic lab=sw3}
C {lab_pin.sym} 980 1000 0 0 {name=lMU3g sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1020 970 0 0 {name=lMU3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=lMU3b sig_type=std_logic lab=vdd}
T {one size as MU1} 1040 1040 0 0 0.2 0.2 {}
C {capa.sym} -500 1250 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 1220 0 0 {name=lCW12a sig_type=std_logic lab=vg2}
C {lab_pin.sym} -500 1280 0 0 {name=lCW12b sig_type=std_logic lab=vss}
C {capa.sym} -200 1250 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 1220 0 0 {name=lCW13a sig_type=std_logic lab=vg3}
C {lab_pin.sym} -200 1280 0 0 {name=lCW13b sig_type=std_logic lab=vss}
C {capa.sym} 100 1250 0 0 {name=CW14 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 1220 0 0 {name=lCW14a sig_type=std_logic lab=sw1}
C {lab_pin.sym} 100 1280 0 0 {name=lCW14b sig_type=std_logic lab=vss}
C {capa.sym} 400 1250 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1220 0 0 {name=lCW15a sig_type=std_logic lab=sw2}
C {lab_pin.sym} 400 1280 0 0 {name=lCW15b sig_type=std_logic lab=vss}
C {capa.sym} 700 1250 0 0 {name=CW16 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1220 0 0 {name=lCW16a sig_type=std_logic lab=sw3}
C {lab_pin.sym} 700 1280 0 0 {name=lCW16b sig_type=std_logic lab=vss}
T {estimated wire loads} -460 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 1500 0 0 {name=MK1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1470 0 0 {name=lMK1d sig_type=std_logic lab=sw1}
C {lab_pin.sym} -520 1500 0 0 {name=lMK1g sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} -480 1530 0 0 {name=lMK1s sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 1500 0 0 {name=lMK1b sig_type=std_logic lab=vss}
T {release pull-down outside the tub: turns the switch off
with its gate charge going to vss, before the hold path
engages; L = 0.5 for its off leak from the guard in hold} -460 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1500 0 0 {name=MK2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1470 0 0 {name=lMK2d sig_type=std_logic lab=sw2}
C {lab_pin.sym} -220 1500 0 0 {name=lMK2g sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} -180 1530 0 0 {name=lMK2s sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1500 0 0 {name=lMK2b sig_type=std_logic lab=vss}
T {one size as MK1} -160 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MK3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1470 0 0 {name=lMK3d sig_type=std_logic lab=sw3}
C {lab_pin.sym} 80 1500 0 0 {name=lMK3g sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} 120 1530 0 0 {name=lMK3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1500 0 0 {name=lMK3b sig_type=std_logic lab=vss}
T {one size as MK1} 140 1540 0 0 0.2 0.2 {}
C {capa.sym} 400 1500 0 0 {name=CW17 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1470 0 0 {name=lCW17a sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} 400 1530 0 0 {name=lCW17b sig_type=std_logic lab=vss}
C {capa.sym} 700 1500 0 0 {name=CW18 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1470 0 0 {name=lCW18a sig_type=std_logic lab=hold}
C {lab_pin.sym} 700 1530 0 0 {name=lCW18b sig_type=std_logic lab=vss}
