v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 130 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 160 0 0 {name=p3 lab=en}
C {ipin.sym} 0 190 0 0 {name=p4 lab=nb}
C {ipin.sym} 0 220 0 0 {name=p5 lab=inp}
C {ipin.sym} 0 250 0 0 {name=p6 lab=inn}
C {opin.sym} 0 280 0 0 {name=p7 lab=out}
T {bias: pb for the PMOS current sources} 400 -10 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mn0a L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=pb}
C {lab_pin.sym} 420 130 0 0 {name=l2 lab=n1}
C {lab_pin.sym} 380 100 0 0 {name=l3 lab=nb}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vss}
T {four copies of the 5 uA bias diode in series: about 1.1 uA} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Mn0b L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 0 {name=l5 lab=n1}
C {lab_pin.sym} 1120 130 0 0 {name=l6 lab=n2}
C {lab_pin.sym} 1080 100 0 0 {name=l7 lab=nb}
C {lab_pin.sym} 1120 100 0 0 {name=l8 lab=vss}
T {stack, as Mn0a} 1160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=Mn0c L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 1820 130 0 0 {name=l10 lab=n3}
C {lab_pin.sym} 1780 100 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 1820 100 0 0 {name=l12 lab=vss}
T {stack, as Mn0a} 1860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=Mn0d L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l13 lab=n3}
C {lab_pin.sym} 2520 130 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 2480 100 0 0 {name=l15 lab=nb}
C {lab_pin.sym} 2520 100 0 0 {name=l16 lab=vss}
T {stack, as Mn0a} 2560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=Mp0 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 420 290 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 380 260 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 420 260 0 0 {name=l20 lab=vdd}
T {PMOS unit: one 2 um finger, L=0.5 for speed over CLM} 460 240 0 0 0.2 0.2 {}
T {first stage} 400 350 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 460 0 0 {name=Mt L=0.5 W=28 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 420 490 0 0 {name=l22 lab=tail}
C {lab_pin.sym} 380 460 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 420 460 0 0 {name=l24 lab=vdd}
T {tail: 14 units of Mp0, about 15 uA; most of the current, since its gm sets the delay} 460 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 460 0 0 {name=M1 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 430 0 0 {name=l25 lab=tail}
C {lab_pin.sym} 1120 490 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 1080 460 0 0 {name=l27 lab=inp}
C {lab_pin.sym} 1120 460 0 0 {name=l28 lab=vdd}
T {24 um2: offset sigma of the pair 3.1 mV (A_VT 10.9 mV um); bulk on vdd lifts V_SG for the mirror at ff_hot} 1160 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 460 0 0 {name=M2 L=1 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l29 lab=tail}
C {lab_pin.sym} 1820 490 0 0 {name=l30 lab=x}
C {lab_pin.sym} 1780 460 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 1820 460 0 0 {name=l32 lab=vdd}
T {matches M1} 1860 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 620 0 0 {name=M3 L=2.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 590 0 0 {name=l33 lab=d1}
C {lab_pin.sym} 420 650 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 380 620 0 0 {name=l35 lab=d1}
C {lab_pin.sym} 420 620 0 0 {name=l36 lab=vss}
T {mirror 6 um2, W/L 0.67: low gm/I, so its mismatch enters at half weight; lvt for the pair's headroom} 460 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 620 0 0 {name=M4 L=2.5 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 590 0 0 {name=l37 lab=x}
C {lab_pin.sym} 1120 650 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1080 620 0 0 {name=l39 lab=d1}
C {lab_pin.sym} 1120 620 0 0 {name=l40 lab=vss}
T {matches M3} 1160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 620 0 0 {name=R1 W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 590 0 0 {name=l41 lab=x}
C {lab_pin.sym} 1800 650 0 0 {name=l42 lab=d1}
C {lab_pin.sym} 1780 620 0 0 {name=l43 lab=vss}
T {about 200 kOhm from x to d1: no current at balance, first-stage gain about 8, so x does not run to a rail} 1860 600 0 0 0.2 0.2 {}
T {second stage: pseudo-differential, compares x with d1} 400 710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 820 0 0 {name=M5b L=0.9 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 790 0 0 {name=l44 lab=y2}
C {lab_pin.sym} 420 850 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 380 820 0 0 {name=l46 lab=d1}
C {lab_pin.sym} 420 820 0 0 {name=l47 lab=vss}
T {reference copy at d1: about 4 uA; trip point set by M5 against M5b, not by M3} 460 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 820 0 0 {name=M5 L=0.9 W=0.84 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 790 0 0 {name=l48 lab=y}
C {lab_pin.sym} 1120 850 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1080 820 0 0 {name=l50 lab=x}
C {lab_pin.sym} 1120 820 0 0 {name=l51 lab=vss}
T {2 fingers of M5b; small, as its gate loads x} 1160 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 820 0 0 {name=M6a L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 790 0 0 {name=l52 lab=vdd}
C {lab_pin.sym} 1820 850 0 0 {name=l53 lab=y2}
C {lab_pin.sym} 1780 820 0 0 {name=l54 lab=y2}
C {lab_pin.sym} 1820 820 0 0 {name=l55 lab=vdd}
T {load diode; short L keeps y2 high at ss_cold} 1860 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 820 0 0 {name=M6b L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 790 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 2520 850 0 0 {name=l57 lab=y}
C {lab_pin.sym} 2480 820 0 0 {name=l58 lab=y2}
C {lab_pin.sym} 2520 820 0 0 {name=l59 lab=vdd}
T {2 fingers of M6a: about 8 uA pulls y up} 2560 800 0 0 0.2 0.2 {}
T {enable and output} 400 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1020 0 0 {name=Men L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 990 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 420 1050 0 0 {name=l61 lab=y}
C {lab_pin.sym} 380 1020 0 0 {name=l62 lab=en}
C {lab_pin.sym} 420 1020 0 0 {name=l63 lab=vdd}
T {holds out low while en is low} 460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1020 0 0 {name=Mo1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 990 0 0 {name=l64 lab=vdd}
C {lab_pin.sym} 1120 1050 0 0 {name=l65 lab=out}
C {lab_pin.sym} 1080 1020 0 0 {name=l66 lab=y}
C {lab_pin.sym} 1120 1020 0 0 {name=l67 lab=vdd}
T {output inverter, drives one gate} 1160 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1020 0 0 {name=Mo2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 990 0 0 {name=l68 lab=out}
C {lab_pin.sym} 1820 1050 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1780 1020 0 0 {name=l70 lab=y}
C {lab_pin.sym} 1820 1020 0 0 {name=l71 lab=vss}
T {output inverter} 1860 1000 0 0 0.2 0.2 {}
