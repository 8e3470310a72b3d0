v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {miller_ota two-stage Miller OTA, NMOS input} -900 -800 0 0 0.5 0.5 {}
C {ipin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=inp}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=inn}
C {opin.sym} -900 -450 0 0 {name=p5 lab=out}
C {ipin.sym} -900 -420 0 0 {name=p6 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MN1 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l1 sig_type=std_logic lab=d1}
C {lab_pin.sym} -520 -500 0 0 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -480 -470 0 0 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=vss}
T {100 um2: flicker noise and
pair offset 0.47 mV sigma} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MN2 L=5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} -220 -500 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} -180 -470 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matched to MN1} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -500 0 0 {name=MP3 L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -470 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 80 -500 0 0 {name=l10 sig_type=std_logic lab=d1}
C {lab_pin.sym} 120 -530 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -500 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {lvt: keeps MN1 out of triode
at ss_cold (Cgd, PSRR)
L = 8: offset vs mirror pole} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -500 0 0 {name=MP4 L=8 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -470 0 0 {name=l13 sig_type=std_logic lab=n1}
C {lab_pin.sym} 380 -500 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 -530 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -500 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {matched to MP3} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MP6 L=2 W=57 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -470 0 0 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 680 -500 0 0 {name=l18 sig_type=std_logic lab=n1}
C {lab_pin.sym} 720 -530 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -500 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {Vsg of MP3 at 8x current:
zero systematic offset
L = 2: gain, small Cgs} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MN8 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -470 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1 uA diode, 4/4 unit
of the bias ratios} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=MN5 L=4 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -280 0 0 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} -520 -250 0 0 {name=l26 sig_type=std_logic lab=ib}
C {lab_pin.sym} -480 -220 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -250 0 0 {name=l28 sig_type=std_logic lab=vss}
T {4 units: 4 uA tail} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=MN7 L=4 W=64 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l29 sig_type=std_logic lab=out}
C {lab_pin.sym} -220 -250 0 0 {name=l30 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -220 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -250 0 0 {name=l32 sig_type=std_logic lab=vss}
T {16 units: 16 uA sink} -160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 100 -250 0 0 {name=RZ L=65 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -280 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 -220 0 0 {name=l34 sig_type=std_logic lab=nz}
C {lab_pin.sym} 80 -250 0 0 {name=l35 sig_type=std_logic lab=vss}
T {about 31 kOhm: zero near
the crossover, PM at ff_hot} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -250 0 0 {name=CC model=cap_mim_m3_1 W=16.5 L=16.5 MF=4 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 0 {name=l36 sig_type=std_logic lab=nz}
C {lab_pin.sym} 400 -220 0 0 {name=l37 sig_type=std_logic lab=out}
T {2.2 pF as four 16.5 um units (generator
limit 30 um): in-loop GBW about 2 MHz} 440 -210 0 0 0.2 0.2 {}
C {capa.sym} 700 -250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -280 0 0 {name=l38 sig_type=std_logic lab=d1}
C {lab_pin.sym} 700 -220 0 0 {name=l39 sig_type=std_logic lab=vss}
T {estimated wire load} 740 -210 0 0 0.2 0.2 {}
C {capa.sym} 1000 -250 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 -280 0 0 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1000 -220 0 0 {name=l41 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 -210 0 0 0.2 0.2 {}
C {capa.sym} -500 0 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 -30 0 0 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} -500 30 0 0 {name=l43 sig_type=std_logic lab=vss}
T {estimated wire load} -460 40 0 0 0.2 0.2 {}
C {capa.sym} -200 0 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 -30 0 0 {name=l44 sig_type=std_logic lab=nz}
C {lab_pin.sym} -200 30 0 0 {name=l45 sig_type=std_logic lab=vss}
T {estimated wire load} -160 40 0 0 0.2 0.2 {}
C {capa.sym} 100 0 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 -30 0 0 {name=l46 sig_type=std_logic lab=inp}
C {lab_pin.sym} 100 30 0 0 {name=l47 sig_type=std_logic lab=vss}
T {estimated wire load} 140 40 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 -30 0 0 {name=l48 sig_type=std_logic lab=inn}
C {lab_pin.sym} 400 30 0 0 {name=l49 sig_type=std_logic lab=vss}
T {estimated wire load} 440 40 0 0 0.2 0.2 {}
C {capa.sym} 700 0 0 0 {name=CW7 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 -30 0 0 {name=l50 sig_type=std_logic lab=out}
C {lab_pin.sym} 700 30 0 0 {name=l51 sig_type=std_logic lab=vss}
T {estimated wire load} 740 40 0 0 0.2 0.2 {}
C {capa.sym} 1000 0 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 -30 0 0 {name=l52 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1000 30 0 0 {name=l53 sig_type=std_logic lab=vss}
T {estimated wire load} 1040 40 0 0 0.2 0.2 {}
