v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cm_buffer unity-gain folded-cascode buffer of vref onto vcm} -900 -800 0 0 0.5 0.5 {}
C {ipin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=vref}
C {opin.sym} -900 -480 0 0 {name=p4 lab=vcm}
C {ipin.sym} -900 -450 0 0 {name=p5 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} -500 -500 0 0 {name=MNB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -530 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -520 -500 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} -480 -470 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -500 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 1 uA input
unit device of every nfet mirror} -460 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -500 0 0 {name=MNT L=2 W=48 nf=24 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -530 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -220 -500 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} -180 -470 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 -500 0 0 {name=l8 sig_type=std_logic lab=vss}
T {24 units: 24 uA tail
Vds 0.36 V at ss_cold, Vdsat 0.09 V} -160 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -500 0 0 {name=MN1 L=2 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l9 sig_type=std_logic lab=f1}
C {lab_pin.sym} 80 -500 0 0 {name=l10 sig_type=std_logic lab=vref}
C {lab_pin.sym} 120 -470 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 -500 0 0 {name=l12 sig_type=std_logic lab=vss}
T {lvt keeps the tail in saturation
weak inversion: gm 280 uS at 12 uA
256 um2 for 0.55 mV offset sigma} 140 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -500 0 0 {name=MN2 L=2 W=128 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -530 0 0 {name=l13 sig_type=std_logic lab=f2}
C {lab_pin.sym} 380 -500 0 0 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 -470 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -500 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matched to MN1} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MNS1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 -500 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 -470 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 -500 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1 uA into the vbp diode} 740 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MNS2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 0 {name=l21 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 980 -500 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -470 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -500 0 0 {name=l24 sig_type=std_logic lab=vss}
T {1 uA into the vbpc diode} 1040 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -250 0 0 {name=MPB L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -220 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -520 -250 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -480 -280 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 -250 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {unit of the pfet mirror, 1/17 of MP1} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -250 0 0 {name=MP1 L=6 W=68 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -220 0 0 {name=l29 sig_type=std_logic lab=f1}
C {lab_pin.sym} -220 -250 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -180 -280 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -250 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {17 uA fold source: 12 uA pair + 5 uA cascode
low I/W keeps Vsg at 1.27 V at ss_cold
L = 6 um: low gm/Id for offset} -160 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=MP2 L=6 W=68 nf=17 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -220 0 0 {name=l33 sig_type=std_logic lab=f2}
C {lab_pin.sym} 80 -250 0 0 {name=l34 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 120 -280 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -250 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matched to MP1} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -250 0 0 {name=MPC L=8 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -220 0 0 {name=l37 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 380 -250 0 0 {name=l38 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 420 -280 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -250 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {weak diode: vbpc leaves
0.34 V or more on MP1 and MP2} 440 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -250 0 0 {name=MP3 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l41 sig_type=std_logic lab=mir}
C {lab_pin.sym} 680 -250 0 0 {name=l42 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 720 -280 0 0 {name=l43 sig_type=std_logic lab=f1}
C {lab_pin.sym} 720 -250 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {5 uA cascode, lvt for headroom
at ss_cold} 740 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -250 0 0 {name=MP4 L=1 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 980 -250 0 0 {name=l46 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1020 -280 0 0 {name=l47 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1020 -250 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {matched to MP3} 1040 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 0 0 0 {name=MPS L=6 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 30 0 0 {name=l49 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -520 0 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -480 -30 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {1 uA into the vbnc diode} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 0 0 0 {name=MNC L=8 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -30 0 0 {name=l53 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -220 0 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} -180 30 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 0 0 0 {name=l56 sig_type=std_logic lab=vss}
T {weak diode: vbnc leaves
0.22 V or more on MN3 and MN4} -160 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN5 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l57 sig_type=std_logic lab=mir}
C {lab_pin.sym} 80 0 0 0 {name=l58 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 120 30 0 0 {name=l59 sig_type=std_logic lab=sa}
C {lab_pin.sym} 120 0 0 0 {name=l60 sig_type=std_logic lab=vss}
T {mirror cascode} 140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN6 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l61 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 380 0 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 420 30 0 0 {name=l63 sig_type=std_logic lab=sb}
C {lab_pin.sym} 420 0 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matched to MN5} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN3 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l65 sig_type=std_logic lab=sa}
C {lab_pin.sym} 680 0 0 0 {name=l66 sig_type=std_logic lab=mir}
C {lab_pin.sym} 720 30 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l68 sig_type=std_logic lab=vss}
T {low-voltage cascode mirror
long L, low gm/Id for offset} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN4 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l69 sig_type=std_logic lab=sb}
C {lab_pin.sym} 980 0 0 0 {name=l70 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1020 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 0 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matched to MN3} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 250 0 0 {name=CL model=cap_mim_m3_1 W=25 L=25 MF=4 spiceprefix=X}
C {lab_pin.sym} -500 220 0 0 {name=l73 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -500 280 0 0 {name=l74 sig_type=std_logic lab=vss}
T {5 pF on vcm: dominant pole
loop crossover near 6 MHz} -460 290 0 0 0.2 0.2 {}
C {capa.sym} -200 250 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 220 0 0 {name=l75 sig_type=std_logic lab=tail}
C {lab_pin.sym} -200 280 0 0 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load} -160 290 0 0 0.2 0.2 {}
C {capa.sym} 100 250 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 220 0 0 {name=l77 sig_type=std_logic lab=f1}
C {lab_pin.sym} 100 280 0 0 {name=l78 sig_type=std_logic lab=vss}
C {capa.sym} 400 250 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 220 0 0 {name=l79 sig_type=std_logic lab=f2}
C {lab_pin.sym} 400 280 0 0 {name=l80 sig_type=std_logic lab=vss}
C {capa.sym} 700 250 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 220 0 0 {name=l81 sig_type=std_logic lab=mir}
C {lab_pin.sym} 700 280 0 0 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} 1000 250 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 220 0 0 {name=l83 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1000 280 0 0 {name=l84 sig_type=std_logic lab=vss}
C {capa.sym} -500 500 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 470 0 0 {name=l85 sig_type=std_logic lab=sb}
C {lab_pin.sym} -500 530 0 0 {name=l86 sig_type=std_logic lab=vss}
C {capa.sym} -200 500 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 470 0 0 {name=l87 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -200 530 0 0 {name=l88 sig_type=std_logic lab=vss}
C {capa.sym} 100 500 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 470 0 0 {name=l89 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 100 530 0 0 {name=l90 sig_type=std_logic lab=vss}
C {capa.sym} 400 500 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 470 0 0 {name=l91 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 400 530 0 0 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} 700 500 0 0 {name=CW10 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 470 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 530 0 0 {name=l94 sig_type=std_logic lab=vss}
C {capa.sym} 1000 500 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 470 0 0 {name=l95 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 530 0 0 {name=l96 sig_type=std_logic lab=vss}
C {capa.sym} -500 750 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 720 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -500 780 0 0 {name=l98 sig_type=std_logic lab=vss}
C {capa.sym} -200 750 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 720 0 0 {name=l99 sig_type=std_logic lab=ib}
C {lab_pin.sym} -200 780 0 0 {name=l100 sig_type=std_logic lab=vss}
