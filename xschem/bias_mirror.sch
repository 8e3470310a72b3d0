v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror bench current fan-out to six blocks} -900 -800 0 0 0.5 0.5 {}
C {ipin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=ibias}
C {opin.sym} -900 -480 0 0 {name=p4 lab=ib_sum}
C {opin.sym} -900 -450 0 0 {name=p5 lab=ib_int1}
C {opin.sym} -900 -420 0 0 {name=p6 lab=ib_int2}
C {opin.sym} -900 -390 0 0 {name=p7 lab=ib_cm}
C {opin.sym} -900 -360 0 0 {name=p8 lab=ib_gb1}
C {opin.sym} -900 -330 0 0 {name=p9 lab=ib_gb2}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MN0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -520 -500 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 -470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=vss}
T {L = 4 um: ro above 50 MOhm
Vgs about 0.55 V at 1 uA} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l5 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -220 -500 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -180 -470 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to MN0} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MP0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l9 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 80 -500 0 0 {name=l10 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 120 -530 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {L = 4 um for matching and PSRR
Vsg about 0.75 V at 1 uA} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MP1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l13 sig_type=std_logic lab=ib_sum}
C {lab_pin.sym} 380 -500 0 0 {name=l14 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -530 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {one size as MP0: 1 uA} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -470 0 0 {name=l17 sig_type=std_logic lab=ib_int1}
C {lab_pin.sym} 680 -500 0 0 {name=l18 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 720 -530 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {one size as MP0: 1 uA} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -500 0 0 {name=MP3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -470 0 0 {name=l21 sig_type=std_logic lab=ib_int2}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1020 -530 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -500 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {one size as MP0: 1 uA} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -250 0 0 {name=MP4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -220 0 0 {name=l25 sig_type=std_logic lab=ib_cm}
C {lab_pin.sym} -520 -250 0 0 {name=l26 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -480 -280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {one size as MP0: 1 uA} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=MP5 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -220 0 0 {name=l29 sig_type=std_logic lab=ib_gb1}
C {lab_pin.sym} -220 -250 0 0 {name=l30 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -180 -280 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -250 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {half of MP0: 0.5 uA to the first gate_bias} -160 -210 0 0 0.2 0.2 {}
C {capa.sym} 100 -250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 -280 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 100 -220 0 0 {name=l34 sig_type=std_logic lab=vss}
T {estimated wire load} 140 -210 0 0 0.2 0.2 {}
C {capa.sym} 400 -250 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 -280 0 0 {name=l35 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 400 -220 0 0 {name=l36 sig_type=std_logic lab=vss}
T {estimated wire load} 440 -210 0 0 0.2 0.2 {}
C {capa.sym} 700 -250 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -280 0 0 {name=l37 sig_type=std_logic lab=ib_sum}
C {lab_pin.sym} 700 -220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 1000 -250 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 -280 0 0 {name=l39 sig_type=std_logic lab=ib_int1}
C {lab_pin.sym} 1000 -220 0 0 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} -500 0 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 -30 0 0 {name=l41 sig_type=std_logic lab=ib_int2}
C {lab_pin.sym} -500 30 0 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} -200 0 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 -30 0 0 {name=l43 sig_type=std_logic lab=ib_cm}
C {lab_pin.sym} -200 30 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 100 0 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 -30 0 0 {name=l45 sig_type=std_logic lab=ib_gb1}
C {lab_pin.sym} 100 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP6 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l47 sig_type=std_logic lab=ib_gb2}
C {lab_pin.sym} 380 0 0 0 {name=l48 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 420 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {half of MP0: 0.5 uA to the second gate_bias} 440 40 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l51 sig_type=std_logic lab=ib_gb2}
C {lab_pin.sym} 700 30 0 0 {name=l52 sig_type=std_logic lab=vss}
