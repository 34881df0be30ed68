v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {integ: integrating capacitor with reset and current steering} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} 0 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=ich}
C {ipin.sym} 0 -300 0 0 {name=p4 lab=idis}
C {opin.sym} 0 -280 0 0 {name=p5 lab=vc}
C {ipin.sym} 0 -260 0 0 {name=p6 lab=chg}
C {ipin.sym} 0 -240 0 0 {name=p7 lab=chgb}
C {ipin.sym} 0 -220 0 0 {name=p8 lab=dis}
C {ipin.sym} 0 -200 0 0 {name=p9 lab=disb}
C {ipin.sym} 0 -180 0 0 {name=p10 lab=rst}
C {ipin.sym} 0 -160 0 0 {name=p11 lab=rstb}
C {ipin.sym} 0 -140 0 0 {name=p12 lab=park}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C1 model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 100 -30 0 0 {name=l12 lab=vc}
C {lab_pin.sym} 100 30 0 0 {name=l13 lab=vss}
T {MIM unit of 24.75 um, two of them: the area of four 17.5 um units (C_S/C near 1/4), with less edge per area, so less spread at the cap corners} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C2 model=cap_mim_m3_1 W=24.75 L=24.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l14 lab=vc}
C {lab_pin.sym} 200 30 0 0 {name=l15 lab=vss}
T {unit MIM} 240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MC L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l20 lab=ich}
C {lab_pin.sym} 580 -200 0 0 {name=l21 lab=chg}
C {lab_pin.sym} 620 -170 0 0 {name=l22 lab=vc}
C {lab_pin.sym} 620 -200 0 0 {name=l23 lab=vss}
T {charge switch: 10 uA drops under 20 mV, 0.4 fC channel charge} 660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=MCD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l24 lab=vc}
C {lab_pin.sym} 880 -200 0 0 {name=l25 lab=chgb}
C {lab_pin.sym} 920 -170 0 0 {name=l26 lab=vc}
C {lab_pin.sym} 920 -200 0 0 {name=l27 lab=vss}
T {half-size dummy takes back the charge switch's channel charge} 960 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -80 0 0 {name=l28 lab=ich}
C {lab_pin.sym} 580 -50 0 0 {name=l29 lab=chgb}
C {lab_pin.sym} 620 -20 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 620 -50 0 0 {name=l31 lab=vss}
T {dump: the source stays in saturation while idle} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l32 lab=vc}
C {lab_pin.sym} 580 100 0 0 {name=l33 lab=dis}
C {lab_pin.sym} 620 130 0 0 {name=l34 lab=idis}
C {lab_pin.sym} 620 100 0 0 {name=l35 lab=vss}
T {discharge switch for the replica's falling ramp} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MSD L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l36 lab=vc}
C {lab_pin.sym} 880 100 0 0 {name=l37 lab=disb}
C {lab_pin.sym} 920 130 0 0 {name=l38 lab=vc}
C {lab_pin.sym} 920 100 0 0 {name=l39 lab=vss}
T {half-size dummy of the discharge switch} 960 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 250 0 0 {name=MSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l40 lab=idis}
C {lab_pin.sym} 580 250 0 0 {name=l41 lab=disb}
C {lab_pin.sym} 620 280 0 0 {name=l42 lab=park}
C {lab_pin.sym} 620 250 0 0 {name=l43 lab=vss}
T {idle sink fed from park, near the ramp's top: the sink line meets vc with little charge, whatever the supply} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MR L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l44 lab=vc}
C {lab_pin.sym} 580 400 0 0 {name=l45 lab=rst}
C {lab_pin.sym} 620 430 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l47 lab=vss}
T {reset: tau under 1.5 ns at ss_cold, 7 tau inside the 11 ns reset} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MRD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l48 lab=vc}
C {lab_pin.sym} 880 400 0 0 {name=l49 lab=rstb}
C {lab_pin.sym} 920 430 0 0 {name=l50 lab=vc}
C {lab_pin.sym} 920 400 0 0 {name=l51 lab=vss}
T {half-size dummy of the reset switch} 960 390 0 0 0.2 0.2 {}
C {capa.sym} 1100 0 0 0 {name=CW1 m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 -30 0 0 {name=l52 lab=vc}
C {lab_pin.sym} 1100 30 0 0 {name=l53 lab=vss}
T {wire estimate: vc to both comparators' chopper} 1140 -10 0 0 0.2 0.2 {}
C {capa.sym} 1100 200 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 170 0 0 {name=l54 lab=ich}
C {lab_pin.sym} 1100 230 0 0 {name=l55 lab=vss}
T {wire estimate: source line} 1140 190 0 0 0.2 0.2 {}
C {capa.sym} 1100 400 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 370 0 0 {name=l56 lab=idis}
C {lab_pin.sym} 1100 430 0 0 {name=l57 lab=vss}
T {wire estimate: sink line} 1140 390 0 0 0.2 0.2 {}
