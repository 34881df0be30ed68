v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {v2i op-amp, bias, start-up and enable} -400 -700 0 0 0.2 0.2 {}
C {iopin.sym} -400 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=enb}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=vref}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=vs}
C {opin.sym} -400 -460 0 0 {name=p7 lab=pg}
C {opin.sym} -400 -440 0 0 {name=p8 lab=pc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPB L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=nb}
T {unit copy of the pass device: op-amp bias from I_REF} 50 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNB L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} -20 150 0 0 {name=l5 lab=nb}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 20 120 0 1 {name=l7 lab=nb}
C {lab_pin.sym} 20 180 0 1 {name=l8 lab=vss}
T {bias diode} 50 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MNS L=2 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 280 150 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 320 150 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 120 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 320 180 0 1 {name=l12 lab=vss}
T {1:1 into the PMOS bias diode} 350 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPD L=2 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 280 0 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 320 0 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l16 lab=pb}
T {PMOS bias diode} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNC L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 580 150 0 0 {name=l17 lab=nb}
C {lab_pin.sym} 620 150 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 120 0 1 {name=l19 lab=pc}
C {lab_pin.sym} 620 180 0 1 {name=l20 lab=vss}
T {2:1 into the cascode bias diode: pc settles fast} 650 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPC L=20 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 580 0 0 0 {name=l21 lab=pc}
C {lab_pin.sym} 620 0 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l24 lab=pc}
T {cascode bias: narrow unit, main device V_SD near Vdsat + 0.15 V} 650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MSU1 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 880 -150 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 920 -150 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 920 -180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 920 -120 0 1 {name=l28 lab=su}
T {weak pull-up, two in series, 0.2 to 0.5 uA (L 15: the L 20 bin fails at ss)} 950 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MSU2 L=15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=enb}
C {lab_pin.sym} 920 0 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 920 -30 0 1 {name=l31 lab=su}
C {lab_pin.sym} 920 30 0 1 {name=l32 lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MSD L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 880 150 0 0 {name=l33 lab=nb}
C {lab_pin.sym} 920 150 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 920 120 0 1 {name=l35 lab=s}
C {lab_pin.sym} 920 180 0 1 {name=l36 lab=vss}
T {0.84 of the bias copy: start-up ends near 30 % of I_REF} 950 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MSE L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1180 150 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 1220 150 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1220 120 0 1 {name=l39 lab=s}
C {lab_pin.sym} 1220 180 0 1 {name=l40 lab=vss}
T {off state} 1250 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -150 0 0 {name=MIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1180 -150 0 0 {name=l41 lab=s}
C {lab_pin.sym} 1220 -150 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 -180 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l44 lab=sb}
T {inverter} 1250 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1180 0 0 0 {name=l45 lab=s}
C {lab_pin.sym} 1220 0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 -30 0 1 {name=l47 lab=sb}
C {lab_pin.sym} 1220 30 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MSS L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1480 0 0 0 {name=l49 lab=sb}
C {lab_pin.sym} 1520 0 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l52 lab=z}
T {start-up current into Cc at z: pg slews, o1 undisturbed} 1550 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MS2 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1480 150 0 0 {name=l53 lab=s}
C {lab_pin.sym} 1520 150 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1520 120 0 1 {name=l55 lab=pc}
C {lab_pin.sym} 1520 180 0 1 {name=l56 lab=vss}
T {start-up: pulls pc down so the cascodes conduct at once} 1550 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MT L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -20 400 0 0 {name=l57 lab=pb}
C {lab_pin.sym} 20 400 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l60 lab=tl}
T {tail 1.1 uA: gm1/Cc sets the loop near 0.8 MHz} 50 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 550 0 0 {name=MP1 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} -20 550 0 0 {name=l61 lab=vref}
C {lab_pin.sym} 20 550 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l63 lab=tl}
C {lab_pin.sym} 20 580 0 1 {name=l64 lab=nm}
T {input pair, 240 um2 each: sigma(Vos) near 1 mV (lvt: 10.9 mV um)} 50 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 550 0 0 {name=MP2 L=8 W=30 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 280 550 0 0 {name=l65 lab=vs}
C {lab_pin.sym} 320 550 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 320 520 0 1 {name=l67 lab=tl}
C {lab_pin.sym} 320 580 0 1 {name=l68 lab=o1}
T {sense input (non-inverting to pg)} 350 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} -20 700 0 0 {name=l69 lab=nm}
C {lab_pin.sym} 20 700 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 20 670 0 1 {name=l71 lab=nm}
C {lab_pin.sym} 20 730 0 1 {name=l72 lab=vss}
T {load: V_GS near o1, offset share near 0.5 mV} 50 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 280 700 0 0 {name=l73 lab=nm}
C {lab_pin.sym} 320 700 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 320 670 0 1 {name=l75 lab=o1}
C {lab_pin.sym} 320 730 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 580 700 0 0 {name=l77 lab=o1}
C {lab_pin.sym} 620 700 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 620 670 0 1 {name=l79 lab=pg}
C {lab_pin.sym} 620 730 0 1 {name=l80 lab=m2s}
T {second stage: gm2 near 0.18 mS against 12 pF on pg} 650 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=ML L=2 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8_lvt}
C {lab_pin.sym} 580 400 0 0 {name=l81 lab=pb}
C {lab_pin.sym} 620 400 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l84 lab=pg}
T {second-stage load 12 uA} 650 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 900 550 0 0 {name=RZ W=0.69 L=190 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 520 0 0 {name=l85 lab=zr}
C {lab_pin.sym} 900 580 0 0 {name=l86 lab=z}
C {lab_pin.sym} 880 550 0 0 {name=l87 lab=vss}
T {nulling resistor 90 kOhm: zero near the string and tree pole} 940 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=CC W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l88 lab=z}
C {lab_pin.sym} 900 730 0 0 {name=l89 lab=pg}
T {Miller capacitor 2.9 pF, bottom plate on pg} 940 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MEG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} -20 1000 0 0 {name=l90 lab=en}
C {lab_pin.sym} 20 1000 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 970 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l93 lab=pg}
T {en low: pg to vdd, I_REF = 0} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MEB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 280 1000 0 0 {name=l94 lab=en}
C {lab_pin.sym} 320 1000 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 320 970 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 320 1030 0 1 {name=l97 lab=pb}
T {en low: bias off} 350 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MEC L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 580 1000 0 0 {name=l98 lab=en}
C {lab_pin.sym} 620 1000 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 620 970 0 1 {name=l100 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l101 lab=pc}
T {en low: cascodes off} 650 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 880 1000 0 0 {name=l102 lab=enb}
C {lab_pin.sym} 920 1000 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 920 970 0 1 {name=l104 lab=nb}
C {lab_pin.sym} 920 1030 0 1 {name=l105 lab=vss}
T {en low: bias off} 950 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MES L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 1180 1000 0 0 {name=l106 lab=en}
C {lab_pin.sym} 1220 1000 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1220 970 0 1 {name=l108 lab=m2s}
C {lab_pin.sym} 1220 1030 0 1 {name=l109 lab=vss}
T {en low: second stage open} 1250 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MEZ L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 1480 1000 0 0 {name=l110 lab=en}
C {lab_pin.sym} 1520 1000 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 970 0 1 {name=l112 lab=pg}
C {lab_pin.sym} 1520 1030 0 1 {name=l113 lab=z}
T {en low: Cc shorted, so pg lands near its final value at once} 1550 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1000 0 0 {name=MRS L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 1780 1000 0 0 {name=l114 lab=en}
C {lab_pin.sym} 1820 1000 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1820 970 0 1 {name=l116 lab=zr}
C {lab_pin.sym} 1820 1030 0 1 {name=l117 lab=o1}
T {en low: nulling resistor open, so the shorted Cc at vdd drives no current into o1 and the input pair; lvt and wide: 0.3 kOhm (tt) to 1.2 kOhm (ss_cold) in series with 90 kOhm} 1850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MEO L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 2080 1000 0 0 {name=l118 lab=enb}
C {lab_pin.sym} 2120 1000 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2120 970 0 1 {name=l120 lab=o1}
C {lab_pin.sym} 2120 1030 0 1 {name=l121 lab=vss}
T {en low: o1 held at vss, so the second stage starts from off and the input pair carries no current} 2150 980 0 0 0.2 0.2 {}
