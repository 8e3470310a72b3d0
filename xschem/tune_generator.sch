v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tune_generator QFG gate bias from the tuning voltage} -900 -800 0 0 0.5 0.5 {}
C {ipin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=vtune}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=vcm}
C {opin.sym} -900 -450 0 0 {name=p5 lab=vqfg}
C {ipin.sym} -900 -420 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MN0 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -520 -500 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -480 -470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode for 1 uA, weak inversion} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MN1 L=2 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l5 sig_type=std_logic lab=vqfg}
C {lab_pin.sym} -220 -500 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -470 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {follower sink 1 uA, W/L = 5 keeps it
saturated with vqfg down to 0.07 V} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MT1 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l9 sig_type=std_logic lab=r}
C {lab_pin.sym} 80 -500 0 0 {name=l10 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 120 -470 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 120 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {transconductor, four in series (L = 80 um)
about 50 nA at vtune = 0.9 V, ss_cold} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=MT2 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l13 sig_type=std_logic lab=t1}
C {lab_pin.sym} 380 -500 0 0 {name=l14 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 420 -470 0 0 {name=l15 sig_type=std_logic lab=t2}
C {lab_pin.sym} 420 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
T {one size as MT1} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MT3 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l17 sig_type=std_logic lab=t2}
C {lab_pin.sym} 680 -500 0 0 {name=l18 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 720 -470 0 0 {name=l19 sig_type=std_logic lab=t3}
C {lab_pin.sym} 720 -500 0 0 {name=l20 sig_type=std_logic lab=vss}
T {one size as MT1} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MT4 L=20 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l21 sig_type=std_logic lab=t3}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1020 -470 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {one size as MT1} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -250 0 0 {name=MR L=1 W=60 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -220 0 0 {name=l25 sig_type=std_logic lab=r}
C {lab_pin.sym} -520 -250 0 0 {name=l26 sig_type=std_logic lab=vqfg}
C {lab_pin.sym} -480 -280 0 0 {name=l27 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -480 -250 0 0 {name=l28 sig_type=std_logic lab=vcm}
T {replica of one QFG unit, same W, L and nf} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -250 0 0 {name=MF L=0.5 W=200 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 -250 0 0 {name=l30 sig_type=std_logic lab=r}
C {lab_pin.sym} -180 -220 0 0 {name=l31 sig_type=std_logic lab=vqfg}
C {lab_pin.sym} -180 -250 0 0 {name=l32 sig_type=std_logic lab=vqfg}
T {follower, p-well in deep n-well at vqfg
Vgs about 0.23 V at ff_hot so vqfg reaches 0.65 V} -160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -250 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -280 0 0 {name=l33 sig_type=std_logic lab=r}
C {lab_pin.sym} 100 -220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {dominant pole of the replica loop
with 6 pF on vqfg} 140 -210 0 0 0.2 0.2 {}
C {capa.sym} 400 -250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 -280 0 0 {name=l35 sig_type=std_logic lab=r}
C {lab_pin.sym} 400 -220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 440 -210 0 0 0.2 0.2 {}
C {capa.sym} 700 -250 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -280 0 0 {name=l37 sig_type=std_logic lab=t1}
C {lab_pin.sym} 700 -220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 1000 -250 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 -280 0 0 {name=l39 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1000 -220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} -500 0 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 -30 0 0 {name=l41 sig_type=std_logic lab=t3}
C {lab_pin.sym} -500 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} -200 0 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 -30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -200 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 100 0 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 -30 0 0 {name=l45 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 100 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {capa.sym} 400 0 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 400 30 0 0 {name=l48 sig_type=std_logic lab=vss}
C {capa.sym} 700 0 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l49 sig_type=std_logic lab=vqfg}
C {lab_pin.sym} 700 30 0 0 {name=l50 sig_type=std_logic lab=vss}
C {capa.sym} 1000 0 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 -30 0 0 {name=l51 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1000 30 0 0 {name=l52 sig_type=std_logic lab=vss}
