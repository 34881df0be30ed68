v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mikosc_timer: RC delay stages of the sequencing logic} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} 0 -520 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -500 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -480 0 0 {name=p3 lab=line}
C {opin.sym} 0 -460 0 0 {name=p4 lab=tap_shr}
C {opin.sym} 0 -440 0 0 {name=p5 lab=tap_margin}
C {opin.sym} 0 -420 0 0 {name=p6 lab=tap_end}
C {opin.sym} 0 -400 0 0 {name=p7 lab=tap_blank}
C {opin.sym} 0 -380 0 0 {name=p8 lab=tap_arm}
C {ipin.sym} 0 -360 0 0 {name=p9 lab=en}
C {opin.sym} 0 -340 0 0 {name=p10 lab=en_dly}
C {ipin.sym} 0 -320 0 0 {name=p11 lab=back_now}
C {opin.sym} 0 -300 0 0 {name=p12 lab=back}
C {ipin.sym} 0 -280 0 0 {name=p13 lab=ph}
C {ipin.sym} 0 -260 0 0 {name=p14 lab=phb}
C {opin.sym} 0 -240 0 0 {name=p15 lab=ph_fb_n}
C {opin.sym} 0 -220 0 0 {name=p16 lab=phb_fb_n}
T {stage 1, shr: about 0.85 ns at tt, the shortest the two inverters allow} 300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=0.35 L=35.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=line}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=l1}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
T {R1 about 33 kOhm, 40 to 70 times the driver's on-resistance} 340 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 120 0 0 {name=l4 lab=l1}
C {lab_pin.sym} 300 180 0 0 {name=l5 lab=vss}
T {MIM 3x3 um, dominates the node so the delay follows R and C} 340 140 0 0 0.2 0.2 {}
C {capa.sym} 500 150 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 120 0 0 {name=l6 lab=l1}
C {lab_pin.sym} 500 180 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=M1SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 0 {name=l8 lab=m1}
C {lab_pin.sym} 320 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l10 lab=l1}
C {lab_pin.sym} 320 300 0 0 {name=l11 lab=vdd}
T {sense inverter, W_p/W_n = 1/0.42 puts its threshold at half the supply} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M1SN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l12 lab=m1}
C {lab_pin.sym} 320 430 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=l1}
C {lab_pin.sym} 320 400 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=M1DP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 580 0 0 {name=l16 lab=tap_shr}
C {lab_pin.sym} 320 520 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 280 550 0 0 {name=l18 lab=m1}
C {lab_pin.sym} 320 550 0 0 {name=l19 lab=vdd}
T {drive inverter: the sense inverter sees only its gate, so the slow node gives a sharp tap} 360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 650 0 0 {name=M1DN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 620 0 0 {name=l20 lab=tap_shr}
C {lab_pin.sym} 320 680 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 280 650 0 0 {name=l22 lab=m1}
C {lab_pin.sym} 320 650 0 0 {name=l23 lab=vss}
C {capa.sym} 500 600 0 0 {name=CW2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 570 0 0 {name=l24 lab=tap_shr}
C {lab_pin.sym} 500 630 0 0 {name=l25 lab=vss}
T {stage 2, margin: 3.7 ns at tt; the finished ramp goes on rising until then, which gives the replica its start margin} 1100 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R2 W=0.35 L=88.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l26 lab=tap_shr}
C {lab_pin.sym} 1100 30 0 0 {name=l27 lab=l2}
C {lab_pin.sym} 1080 0 0 0 {name=l28 lab=vss}
T {R2 about 82 kOhm, 80 to 140 times the driver's on-resistance} 1140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 150 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 120 0 0 {name=l29 lab=l2}
C {lab_pin.sym} 1100 180 0 0 {name=l30 lab=vss}
T {MIM 4x4 um, dominates the node so the delay follows R and C} 1140 140 0 0 0.2 0.2 {}
C {capa.sym} 1300 150 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 120 0 0 {name=l31 lab=l2}
C {lab_pin.sym} 1300 180 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=M2SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 0 {name=l33 lab=m2}
C {lab_pin.sym} 1120 270 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1080 300 0 0 {name=l35 lab=l2}
C {lab_pin.sym} 1120 300 0 0 {name=l36 lab=vdd}
T {sense inverter, W_p/W_n = 1/0.42 puts its threshold at half the supply} 1160 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 400 0 0 {name=M2SN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l37 lab=m2}
C {lab_pin.sym} 1120 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l39 lab=l2}
C {lab_pin.sym} 1120 400 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=M2DP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 580 0 0 {name=l41 lab=tap_margin}
C {lab_pin.sym} 1120 520 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1080 550 0 0 {name=l43 lab=m2}
C {lab_pin.sym} 1120 550 0 0 {name=l44 lab=vdd}
T {drive inverter: the sense inverter sees only its gate, so the slow node gives a sharp tap} 1160 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 650 0 0 {name=M2DN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 620 0 0 {name=l45 lab=tap_margin}
C {lab_pin.sym} 1120 680 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1080 650 0 0 {name=l47 lab=m2}
C {lab_pin.sym} 1120 650 0 0 {name=l48 lab=vss}
C {capa.sym} 1300 600 0 0 {name=CW4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 570 0 0 {name=l49 lab=tap_margin}
C {lab_pin.sym} 1300 630 0 0 {name=l50 lab=vss}
T {stage 3, end of shr and reset: 4.1 ns at tt} 1900 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 0 0 0 {name=R3 W=0.35 L=50.68 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l51 lab=tap_margin}
C {lab_pin.sym} 1900 30 0 0 {name=l52 lab=l3}
C {lab_pin.sym} 1880 0 0 0 {name=l53 lab=vss}
T {R3 about 47 kOhm, 40 to 70 times the driver's on-resistance} 1940 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 150 0 0 {name=C3 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 120 0 0 {name=l54 lab=l3}
C {lab_pin.sym} 1900 180 0 0 {name=l55 lab=vss}
T {MIM 4x4 um, dominates the node so the delay follows R and C} 1940 140 0 0 0.2 0.2 {}
C {capa.sym} 2100 150 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 120 0 0 {name=l56 lab=l3}
C {lab_pin.sym} 2100 180 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 300 0 0 {name=M3SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l58 lab=m3}
C {lab_pin.sym} 1920 270 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1880 300 0 0 {name=l60 lab=l3}
C {lab_pin.sym} 1920 300 0 0 {name=l61 lab=vdd}
T {sense inverter, W_p/W_n = 1/0.42 puts its threshold at half the supply} 1960 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 400 0 0 {name=M3SN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l62 lab=m3}
C {lab_pin.sym} 1920 430 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1880 400 0 0 {name=l64 lab=l3}
C {lab_pin.sym} 1920 400 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 550 0 0 {name=M3DP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 580 0 0 {name=l66 lab=tap_end}
C {lab_pin.sym} 1920 520 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 1880 550 0 0 {name=l68 lab=m3}
C {lab_pin.sym} 1920 550 0 0 {name=l69 lab=vdd}
T {drive inverter: the sense inverter sees only its gate, so the slow node gives a sharp tap} 1960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 650 0 0 {name=M3DN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 620 0 0 {name=l70 lab=tap_end}
C {lab_pin.sym} 1920 680 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1880 650 0 0 {name=l72 lab=m3}
C {lab_pin.sym} 1920 650 0 0 {name=l73 lab=vss}
C {capa.sym} 2100 600 0 0 {name=CW6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 570 0 0 {name=l74 lab=tap_end}
C {lab_pin.sym} 2100 630 0 0 {name=l75 lab=vss}
T {stage 4, blanking: 6.1 ns at tt, 4.7 ns at ff_hot} 2700 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 0 0 0 {name=R4 W=0.35 L=60.58 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 -30 0 0 {name=l76 lab=tap_end}
C {lab_pin.sym} 2700 30 0 0 {name=l77 lab=l4}
C {lab_pin.sym} 2680 0 0 0 {name=l78 lab=vss}
T {R4 about 56 kOhm, 40 to 70 times the driver's on-resistance} 2740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 150 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 120 0 0 {name=l79 lab=l4}
C {lab_pin.sym} 2700 180 0 0 {name=l80 lab=vss}
T {MIM 4x4 um, dominates the node so the delay follows R and C} 2740 140 0 0 0.2 0.2 {}
C {capa.sym} 2900 150 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 120 0 0 {name=l81 lab=l4}
C {lab_pin.sym} 2900 180 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 300 0 0 {name=M4SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 330 0 0 {name=l83 lab=m4}
C {lab_pin.sym} 2720 270 0 0 {name=l84 lab=vdd}
C {lab_pin.sym} 2680 300 0 0 {name=l85 lab=l4}
C {lab_pin.sym} 2720 300 0 0 {name=l86 lab=vdd}
T {sense inverter, W_p/W_n = 1/0.42 puts its threshold at half the supply} 2760 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 400 0 0 {name=M4SN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 370 0 0 {name=l87 lab=m4}
C {lab_pin.sym} 2720 430 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 2680 400 0 0 {name=l89 lab=l4}
C {lab_pin.sym} 2720 400 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 550 0 0 {name=M4DP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 580 0 0 {name=l91 lab=tap_blank}
C {lab_pin.sym} 2720 520 0 0 {name=l92 lab=vdd}
C {lab_pin.sym} 2680 550 0 0 {name=l93 lab=m4}
C {lab_pin.sym} 2720 550 0 0 {name=l94 lab=vdd}
T {drive inverter: the sense inverter sees only its gate, so the slow node gives a sharp tap} 2760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 650 0 0 {name=M4DN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 620 0 0 {name=l95 lab=tap_blank}
C {lab_pin.sym} 2720 680 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2680 650 0 0 {name=l97 lab=m4}
C {lab_pin.sym} 2720 650 0 0 {name=l98 lab=vss}
C {capa.sym} 2900 600 0 0 {name=CW8 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 570 0 0 {name=l99 lab=tap_blank}
C {lab_pin.sym} 2900 630 0 0 {name=l100 lab=vss}
T {stage 5, re-arm 0.5 ns after the blanking} 3500 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=R5 W=0.35 L=18.79 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l101 lab=tap_blank}
C {lab_pin.sym} 3500 30 0 0 {name=l102 lab=l5}
C {lab_pin.sym} 3480 0 0 0 {name=l103 lab=vss}
T {R5 about 18 kOhm, 40 to 70 times the driver's on-resistance} 3540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 150 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 120 0 0 {name=l104 lab=l5}
C {lab_pin.sym} 3500 180 0 0 {name=l105 lab=vss}
T {MIM 3x3 um, dominates the node so the delay follows R and C} 3540 140 0 0 0.2 0.2 {}
C {capa.sym} 3700 150 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 120 0 0 {name=l106 lab=l5}
C {lab_pin.sym} 3700 180 0 0 {name=l107 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 300 0 0 {name=M5SP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 330 0 0 {name=l108 lab=m5}
C {lab_pin.sym} 3520 270 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 3480 300 0 0 {name=l110 lab=l5}
C {lab_pin.sym} 3520 300 0 0 {name=l111 lab=vdd}
T {sense inverter, W_p/W_n = 1/0.42 puts its threshold at half the supply} 3560 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=M5SN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 0 {name=l112 lab=m5}
C {lab_pin.sym} 3520 430 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 3480 400 0 0 {name=l114 lab=l5}
C {lab_pin.sym} 3520 400 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 550 0 0 {name=M5DP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 580 0 0 {name=l116 lab=tap_arm}
C {lab_pin.sym} 3520 520 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 3480 550 0 0 {name=l118 lab=m5}
C {lab_pin.sym} 3520 550 0 0 {name=l119 lab=vdd}
T {drive inverter: the sense inverter sees only its gate, so the slow node gives a sharp tap} 3560 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 650 0 0 {name=M5DN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 620 0 0 {name=l120 lab=tap_arm}
C {lab_pin.sym} 3520 680 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 3480 650 0 0 {name=l122 lab=m5}
C {lab_pin.sym} 3520 650 0 0 {name=l123 lab=vss}
C {capa.sym} 3700 600 0 0 {name=CW10 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 570 0 0 {name=l124 lab=tap_arm}
C {lab_pin.sym} 3700 630 0 0 {name=l125 lab=vss}
T {back filter: s must hold the old phase 2.9 ns at tt; a bounce recharges b1 at once} 300 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MBP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l126 lab=b1}
C {lab_pin.sym} 320 970 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 280 1000 0 0 {name=l128 lab=back_now}
C {lab_pin.sym} 320 1000 0 0 {name=l129 lab=vdd}
T {fast recharge of b1 when back_now falls} 360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MBN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l130 lab=bx}
C {lab_pin.sym} 320 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 280 1100 0 0 {name=l132 lab=back_now}
C {lab_pin.sym} 320 1100 0 0 {name=l133 lab=vss}
T {slow discharge through RB when back_now rises} 360 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=RB W=0.35 L=89.16 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 0 0 {name=l134 lab=b1}
C {lab_pin.sym} 600 1130 0 0 {name=l135 lab=bx}
C {lab_pin.sym} 580 1100 0 0 {name=l136 lab=vss}
T {RB about 82 kOhm} 640 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1250 0 0 {name=CB model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 1220 0 0 {name=l137 lab=b1}
C {lab_pin.sym} 600 1280 0 0 {name=l138 lab=vss}
T {MIM 4x4 um} 640 1240 0 0 0.2 0.2 {}
C {capa.sym} 800 1250 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1220 0 0 {name=l139 lab=b1}
C {lab_pin.sym} 800 1280 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MBOP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1430 0 0 {name=l141 lab=back}
C {lab_pin.sym} 320 1370 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l143 lab=b1}
C {lab_pin.sym} 320 1400 0 0 {name=l144 lab=vdd}
T {output inverter, threshold at half the supply} 360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=MBON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l145 lab=back}
C {lab_pin.sym} 320 1530 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 280 1500 0 0 {name=l147 lab=b1}
C {lab_pin.sym} 320 1500 0 0 {name=l148 lab=vss}
C {capa.sym} 500 1450 0 0 {name=CW12 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1420 0 0 {name=l149 lab=back}
C {lab_pin.sym} 500 1480 0 0 {name=l150 lab=vss}
T {late enable: 1.0 ns at tt} 1500 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l151 lab=e1}
C {lab_pin.sym} 1520 970 0 0 {name=l152 lab=vdd}
C {lab_pin.sym} 1480 1000 0 0 {name=l153 lab=en}
C {lab_pin.sym} 1520 1000 0 0 {name=l154 lab=vdd}
T {fast recharge of e1 when en falls} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=MEN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l155 lab=ex}
C {lab_pin.sym} 1520 1130 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l157 lab=en}
C {lab_pin.sym} 1520 1100 0 0 {name=l158 lab=vss}
T {slow discharge through RE when en rises} 1560 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1800 1100 0 0 {name=RE W=0.35 L=42.98 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 1070 0 0 {name=l159 lab=e1}
C {lab_pin.sym} 1800 1130 0 0 {name=l160 lab=ex}
C {lab_pin.sym} 1780 1100 0 0 {name=l161 lab=vss}
T {RE about 40 kOhm} 1840 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1250 0 0 {name=CE model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 1220 0 0 {name=l162 lab=e1}
C {lab_pin.sym} 1800 1280 0 0 {name=l163 lab=vss}
T {MIM 3x3 um} 1840 1240 0 0 0.2 0.2 {}
C {capa.sym} 2000 1250 0 0 {name=CW13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1220 0 0 {name=l164 lab=e1}
C {lab_pin.sym} 2000 1280 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1400 0 0 {name=MEOP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1430 0 0 {name=l166 lab=en_dly}
C {lab_pin.sym} 1520 1370 0 0 {name=l167 lab=vdd}
C {lab_pin.sym} 1480 1400 0 0 {name=l168 lab=e1}
C {lab_pin.sym} 1520 1400 0 0 {name=l169 lab=vdd}
T {output inverter, threshold at half the supply} 1560 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=MEON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 0 {name=l170 lab=en_dly}
C {lab_pin.sym} 1520 1530 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 1480 1500 0 0 {name=l172 lab=e1}
C {lab_pin.sym} 1520 1500 0 0 {name=l173 lab=vss}
C {capa.sym} 1700 1450 0 0 {name=CW14 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 1420 0 0 {name=l174 lab=en_dly}
C {lab_pin.sym} 1700 1480 0 0 {name=l175 lab=vss}
T {non-overlap: ph to ph_fb_n in 0.8 ns at tt, 0.6 ns at ff_hot} 2700 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 1000 0 0 {name=RP W=0.35 L=35.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2700 970 0 0 {name=l176 lab=ph}
C {lab_pin.sym} 2700 1030 0 0 {name=l177 lab=p1}
C {lab_pin.sym} 2680 1000 0 0 {name=l178 lab=vss}
T {RP about 33 kOhm} 2740 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 1150 0 0 {name=CP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 1120 0 0 {name=l179 lab=p1}
C {lab_pin.sym} 2700 1180 0 0 {name=l180 lab=vss}
T {MIM 3x3 um} 2740 1140 0 0 0.2 0.2 {}
C {capa.sym} 2900 1150 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 1120 0 0 {name=l181 lab=p1}
C {lab_pin.sym} 2900 1180 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1300 0 0 {name=MPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1330 0 0 {name=l183 lab=ph_fb_n}
C {lab_pin.sym} 2720 1270 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 2680 1300 0 0 {name=l185 lab=p1}
C {lab_pin.sym} 2720 1300 0 0 {name=l186 lab=vdd}
T {one inverter: the logic gate behind it restores the edge} 2760 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1400 0 0 {name=MPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 1370 0 0 {name=l187 lab=ph_fb_n}
C {lab_pin.sym} 2720 1430 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 2680 1400 0 0 {name=l189 lab=p1}
C {lab_pin.sym} 2720 1400 0 0 {name=l190 lab=vss}
C {capa.sym} 2900 1350 0 0 {name=CW16 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 1320 0 0 {name=l191 lab=ph_fb_n}
C {lab_pin.sym} 2900 1380 0 0 {name=l192 lab=vss}
T {non-overlap: phb to phb_fb_n in 0.8 ns at tt, 0.6 ns at ff_hot} 3500 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 1000 0 0 {name=RQ W=0.35 L=35.29 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 970 0 0 {name=l193 lab=phb}
C {lab_pin.sym} 3500 1030 0 0 {name=l194 lab=q1}
C {lab_pin.sym} 3480 1000 0 0 {name=l195 lab=vss}
T {RQ about 33 kOhm} 3540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3500 1150 0 0 {name=CQ model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 3500 1120 0 0 {name=l196 lab=q1}
C {lab_pin.sym} 3500 1180 0 0 {name=l197 lab=vss}
T {MIM 3x3 um} 3540 1140 0 0 0.2 0.2 {}
C {capa.sym} 3700 1150 0 0 {name=CW17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 1120 0 0 {name=l198 lab=q1}
C {lab_pin.sym} 3700 1180 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1300 0 0 {name=MQP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1330 0 0 {name=l200 lab=phb_fb_n}
C {lab_pin.sym} 3520 1270 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 3480 1300 0 0 {name=l202 lab=q1}
C {lab_pin.sym} 3520 1300 0 0 {name=l203 lab=vdd}
T {one inverter: the logic gate behind it restores the edge} 3560 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1400 0 0 {name=MQN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1370 0 0 {name=l204 lab=phb_fb_n}
C {lab_pin.sym} 3520 1430 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 3480 1400 0 0 {name=l206 lab=q1}
C {lab_pin.sym} 3520 1400 0 0 {name=l207 lab=vss}
C {capa.sym} 3700 1350 0 0 {name=CW18 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3700 1320 0 0 {name=l208 lab=phb_fb_n}
C {lab_pin.sym} 3700 1380 0 0 {name=l209 lab=vss}
