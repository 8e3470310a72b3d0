v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {precharge_driver Schmitt input and release sequencer} -900 -800 0 0 0.5 0.5 {}
C {ipin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {ipin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {ipin.sym} -900 -510 0 0 {name=p3 lab=precharge}
C {opin.sym} -900 -480 0 0 {name=p4 lab=close_b}
C {opin.sym} -900 -450 0 0 {name=p5 lab=open_pulse}
C {opin.sym} -900 -420 0 0 {name=p6 lab=dummy}
C {opin.sym} -900 -390 0 0 {name=p7 lab=hold}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=MN1 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -280 0 0 {name=l1 sig_type=std_logic lab=tn}
C {lab_pin.sym} -520 -250 0 0 {name=l2 sig_type=std_logic lab=precharge}
C {lab_pin.sym} -480 -220 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -250 0 0 {name=l4 sig_type=std_logic lab=vss}
T {Schmitt trigger, L = 1 um in the input stack
limits the crowbar current of a slow pin edge} -460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -250 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l5 sig_type=std_logic lab=x}
C {lab_pin.sym} -220 -250 0 0 {name=l6 sig_type=std_logic lab=precharge}
C {lab_pin.sym} -180 -220 0 0 {name=l7 sig_type=std_logic lab=tn}
C {lab_pin.sym} -180 -250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=MN3 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -280 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 80 -250 0 0 {name=l10 sig_type=std_logic lab=x}
C {lab_pin.sym} 120 -220 0 0 {name=l11 sig_type=std_logic lab=tn}
C {lab_pin.sym} 120 -250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {feedback pair: W sets the hysteresis,
0.2 V or more at every corner} 140 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MP1 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -220 0 0 {name=l13 sig_type=std_logic lab=tp}
C {lab_pin.sym} 380 -250 0 0 {name=l14 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 420 -280 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -250 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MP2 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -220 0 0 {name=l17 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 -250 0 0 {name=l18 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 720 -280 0 0 {name=l19 sig_type=std_logic lab=tp}
C {lab_pin.sym} 720 -250 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -250 0 0 {name=MP3 L=1 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -220 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -250 0 0 {name=l22 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 -280 0 0 {name=l23 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1020 -250 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 0 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -30 0 0 {name=l25 sig_type=std_logic lab=s}
C {lab_pin.sym} -520 0 0 0 {name=l26 sig_type=std_logic lab=x}
C {lab_pin.sym} -480 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {L = 0.5 um on every logic device:
the off ones leak picoamperes at ff_hot} -460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 0 0 0 {name=MP4 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 30 0 0 {name=l29 sig_type=std_logic lab=s}
C {lab_pin.sym} -220 0 0 0 {name=l30 sig_type=std_logic lab=x}
C {lab_pin.sym} -180 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l33 sig_type=std_logic lab=n}
C {lab_pin.sym} 80 0 0 0 {name=l34 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 30 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP5 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l37 sig_type=std_logic lab=n}
C {lab_pin.sym} 380 0 0 0 {name=l38 sig_type=std_logic lab=s}
C {lab_pin.sym} 420 -30 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN6 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l41 sig_type=std_logic lab=d1}
C {lab_pin.sym} 680 0 0 0 {name=l42 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 30 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 0 0 0 {name=l44 sig_type=std_logic lab=vss}
T {delay stage, L = 1 um: a few ns at tt} 740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP6 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l45 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 0 0 0 {name=l46 sig_type=std_logic lab=n}
C {lab_pin.sym} 1020 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 250 0 0 {name=MN7 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 220 0 0 {name=l49 sig_type=std_logic lab=d2}
C {lab_pin.sym} -520 250 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} -480 280 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 250 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 250 0 0 {name=MP7 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 280 0 0 {name=l53 sig_type=std_logic lab=d2}
C {lab_pin.sym} -220 250 0 0 {name=l54 sig_type=std_logic lab=d1}
C {lab_pin.sym} -180 220 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 250 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MN8 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l57 sig_type=std_logic lab=d3}
C {lab_pin.sym} 80 250 0 0 {name=l58 sig_type=std_logic lab=d2}
C {lab_pin.sym} 120 280 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 250 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 250 0 0 {name=MP8 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 280 0 0 {name=l61 sig_type=std_logic lab=d3}
C {lab_pin.sym} 380 250 0 0 {name=l62 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 220 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 250 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MN9 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l65 sig_type=std_logic lab=d4}
C {lab_pin.sym} 680 250 0 0 {name=l66 sig_type=std_logic lab=d3}
C {lab_pin.sym} 720 280 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 250 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MP9 L=1 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 280 0 0 {name=l69 sig_type=std_logic lab=d4}
C {lab_pin.sym} 980 250 0 0 {name=l70 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1020 220 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 250 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=MN10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 470 0 0 {name=l73 sig_type=std_logic lab=close_b}
C {lab_pin.sym} -520 500 0 0 {name=l74 sig_type=std_logic lab=s}
C {lab_pin.sym} -480 530 0 0 {name=l75 sig_type=std_logic lab=close_b_n}
C {lab_pin.sym} -480 500 0 0 {name=l76 sig_type=std_logic lab=vss}
T {close_b rises with the pin's fall and falls
three delay stages after its rise} -460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 500 0 0 {name=MN11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 470 0 0 {name=l77 sig_type=std_logic lab=close_b_n}
C {lab_pin.sym} -220 500 0 0 {name=l78 sig_type=std_logic lab=d3}
C {lab_pin.sym} -180 530 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 500 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=MP10 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 530 0 0 {name=l81 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 80 500 0 0 {name=l82 sig_type=std_logic lab=s}
C {lab_pin.sym} 120 470 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 500 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MP11 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 530 0 0 {name=l85 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 380 500 0 0 {name=l86 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 470 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 500 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=MN12 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l89 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 680 500 0 0 {name=l90 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 530 0 0 {name=l91 sig_type=std_logic lab=open_b_n}
C {lab_pin.sym} 720 500 0 0 {name=l92 sig_type=std_logic lab=vss}
T {open_pulse: from the release to d3} 740 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MN13 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 0 {name=l93 sig_type=std_logic lab=open_b_n}
C {lab_pin.sym} 980 500 0 0 {name=l94 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1020 530 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 750 0 0 {name=MP12 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 780 0 0 {name=l97 sig_type=std_logic lab=open_b}
C {lab_pin.sym} -520 750 0 0 {name=l98 sig_type=std_logic lab=n}
C {lab_pin.sym} -480 720 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 750 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 750 0 0 {name=MP13 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 780 0 0 {name=l101 sig_type=std_logic lab=open_b}
C {lab_pin.sym} -220 750 0 0 {name=l102 sig_type=std_logic lab=d3}
C {lab_pin.sym} -180 720 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 750 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 750 0 0 {name=MN14 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 720 0 0 {name=l105 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 80 750 0 0 {name=l106 sig_type=std_logic lab=n}
C {lab_pin.sym} 120 780 0 0 {name=l107 sig_type=std_logic lab=dummy_b_n}
C {lab_pin.sym} 120 750 0 0 {name=l108 sig_type=std_logic lab=vss}
T {dummy: two stages after the release} 140 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=MN15 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 720 0 0 {name=l109 sig_type=std_logic lab=dummy_b_n}
C {lab_pin.sym} 380 750 0 0 {name=l110 sig_type=std_logic lab=d2}
C {lab_pin.sym} 420 780 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 750 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 750 0 0 {name=MP14 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 780 0 0 {name=l113 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 680 750 0 0 {name=l114 sig_type=std_logic lab=n}
C {lab_pin.sym} 720 720 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 750 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 750 0 0 {name=MP15 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 780 0 0 {name=l117 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 980 750 0 0 {name=l118 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1020 720 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 750 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 1000 0 0 {name=MN16 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 970 0 0 {name=l121 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} -520 1000 0 0 {name=l122 sig_type=std_logic lab=n}
C {lab_pin.sym} -480 1030 0 0 {name=l123 sig_type=std_logic lab=hold_b_n}
C {lab_pin.sym} -480 1000 0 0 {name=l124 sig_type=std_logic lab=vss}
T {hold: four stages after the release} -460 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1000 0 0 {name=MN17 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 970 0 0 {name=l125 sig_type=std_logic lab=hold_b_n}
C {lab_pin.sym} -220 1000 0 0 {name=l126 sig_type=std_logic lab=d4}
C {lab_pin.sym} -180 1030 0 0 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 1000 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 1000 0 0 {name=MP16 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1030 0 0 {name=l129 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 80 1000 0 0 {name=l130 sig_type=std_logic lab=n}
C {lab_pin.sym} 120 970 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1000 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MP17 L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l133 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 380 1000 0 0 {name=l134 sig_type=std_logic lab=d4}
C {lab_pin.sym} 420 970 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1000 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MN18 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 970 0 0 {name=l137 sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} 680 1000 0 0 {name=l138 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 720 1030 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1000 0 0 {name=l140 sig_type=std_logic lab=vss}
T {output stages: a few ns into the lines
of both resistors} 740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MP18 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 0 {name=l141 sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} 980 1000 0 0 {name=l142 sig_type=std_logic lab=open_b}
C {lab_pin.sym} 1020 970 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 1000 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 1250 0 0 {name=MN19 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 1220 0 0 {name=l145 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -520 1250 0 0 {name=l146 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} -480 1280 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 1250 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 1250 0 0 {name=MP19 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 1280 0 0 {name=l149 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -220 1250 0 0 {name=l150 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} -180 1220 0 0 {name=l151 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 1250 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 100 1250 0 0 {name=MN20 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1220 0 0 {name=l153 sig_type=std_logic lab=hold}
C {lab_pin.sym} 80 1250 0 0 {name=l154 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 120 1280 0 0 {name=l155 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 1250 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1250 0 0 {name=MP20 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1280 0 0 {name=l157 sig_type=std_logic lab=hold}
C {lab_pin.sym} 380 1250 0 0 {name=l158 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 420 1220 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1250 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {capa.sym} -500 1500 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 1470 0 0 {name=l161 sig_type=std_logic lab=x}
C {lab_pin.sym} -500 1530 0 0 {name=l162 sig_type=std_logic lab=vss}
T {estimated wire loads; the outputs carry the
route to the core's edge} -460 1540 0 0 0.2 0.2 {}
C {capa.sym} -200 1500 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 1470 0 0 {name=l163 sig_type=std_logic lab=s}
C {lab_pin.sym} -200 1530 0 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 100 1500 0 0 {name=CW3 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 1470 0 0 {name=l165 sig_type=std_logic lab=n}
C {lab_pin.sym} 100 1530 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 400 1500 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1470 0 0 {name=l167 sig_type=std_logic lab=d1}
C {lab_pin.sym} 400 1530 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 700 1500 0 0 {name=CW5 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1470 0 0 {name=l169 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 1530 0 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1500 0 0 {name=CW6 m=1 value=5f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 1470 0 0 {name=l171 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1000 1530 0 0 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} -500 1750 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 1720 0 0 {name=l173 sig_type=std_logic lab=d4}
C {lab_pin.sym} -500 1780 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} -200 1750 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 1720 0 0 {name=l175 sig_type=std_logic lab=open_b}
C {lab_pin.sym} -200 1780 0 0 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 100 1750 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 1720 0 0 {name=l177 sig_type=std_logic lab=dummy_b}
C {lab_pin.sym} 100 1780 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 400 1750 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1720 0 0 {name=l179 sig_type=std_logic lab=hold_b}
C {lab_pin.sym} 400 1780 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 700 1750 0 0 {name=CW11 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 700 1720 0 0 {name=l181 sig_type=std_logic lab=precharge}
C {lab_pin.sym} 700 1780 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1750 0 0 {name=CW12 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 1000 1720 0 0 {name=l183 sig_type=std_logic lab=close_b}
C {lab_pin.sym} 1000 1780 0 0 {name=l184 sig_type=std_logic lab=vss}
C {capa.sym} -500 2000 0 0 {name=CW13 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -500 1970 0 0 {name=l185 sig_type=std_logic lab=open_pulse}
C {lab_pin.sym} -500 2030 0 0 {name=l186 sig_type=std_logic lab=vss}
C {capa.sym} -200 2000 0 0 {name=CW14 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} -200 1970 0 0 {name=l187 sig_type=std_logic lab=dummy}
C {lab_pin.sym} -200 2030 0 0 {name=l188 sig_type=std_logic lab=vss}
C {capa.sym} 100 2000 0 0 {name=CW15 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 100 1970 0 0 {name=l189 sig_type=std_logic lab=hold}
C {lab_pin.sym} 100 2030 0 0 {name=l190 sig_type=std_logic lab=vss}
C {capa.sym} 400 2000 0 0 {name=CW16 m=1 value=10f footprint=1206 device="ceramic capacitor" lvs_ignore=open}
C {lab_pin.sym} 400 1970 0 0 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 2030 0 0 {name=l192 sig_type=std_logic lab=vss}
