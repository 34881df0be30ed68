v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror: cascoded PMOS copies of the V2I pass device and NMOS sinks} 0 -520 0 0 0.3 0.3 {}
C {iopin.sym} 0 -460 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 -440 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 -420 0 0 {name=p3 lab=en}
C {ipin.sym} 0 -400 0 0 {name=p4 lab=pg}
C {ipin.sym} 0 -380 0 0 {name=p5 lab=pc}
C {opin.sym} 0 -360 0 0 {name=p6 lab=ich1}
C {opin.sym} 0 -340 0 0 {name=p7 lab=ich2}
C {opin.sym} 0 -320 0 0 {name=p8 lab=idis1}
C {opin.sym} 0 -300 0 0 {name=p9 lab=idis2}
C {opin.sym} 0 -280 0 0 {name=p10 lab=icp}
C {opin.sym} 0 -260 0 0 {name=p11 lab=ibc}
C {opin.sym} 0 -240 0 0 {name=p12 lab=park}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=Ma L=20 W=3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l12 lab=n_a}
C {lab_pin.sym} 180 0 0 0 {name=l13 lab=pg}
C {lab_pin.sym} 220 -30 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l15 lab=vdd}
T {8 units of 1.25 uA (10 uA), each the V2I pass device's own size, so the ratio is one of counts; mult scales the mismatch as 8 units} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 150 0 0 {name=MCa L=1 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 180 0 0 {name=l16 lab=ich1}
C {lab_pin.sym} 180 150 0 0 {name=l17 lab=pc}
C {lab_pin.sym} 220 120 0 0 {name=l18 lab=n_a}
C {lab_pin.sym} 220 150 0 0 {name=l19 lab=vdd}
T {8 unit cascodes: output impedance against the ramp's 0.5 V swing} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=Mb L=20 W=3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 30 0 0 {name=l76 lab=n_b}
C {lab_pin.sym} 1140 0 0 0 {name=l77 lab=pg}
C {lab_pin.sym} 1180 -30 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l79 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 150 0 0 {name=MCb L=1 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 180 0 0 {name=l80 lab=ich2}
C {lab_pin.sym} 1140 150 0 0 {name=l81 lab=pc}
C {lab_pin.sym} 1180 120 0 0 {name=l82 lab=n_b}
C {lab_pin.sym} 1180 150 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 0 0 0 {name=Mc L=20 W=3 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 30 0 0 {name=l140 lab=n_c}
C {lab_pin.sym} 2100 0 0 0 {name=l141 lab=pg}
C {lab_pin.sym} 2140 -30 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 2140 0 0 0 {name=l143 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 150 0 0 {name=MCc L=1 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 180 0 0 {name=l144 lab=ibc}
C {lab_pin.sym} 2100 150 0 0 {name=l145 lab=pc}
C {lab_pin.sym} 2140 120 0 0 {name=l146 lab=n_c}
C {lab_pin.sym} 2140 150 0 0 {name=l147 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 0 0 0 {name=Mt L=20 W=3 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 30 0 0 {name=l172 lab=n_t}
C {lab_pin.sym} 2580 0 0 0 {name=l173 lab=pg}
C {lab_pin.sym} 2620 -30 0 0 {name=l174 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l175 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 150 0 0 {name=MCt L=1 W=6 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 180 0 0 {name=l176 lab=ng}
C {lab_pin.sym} 2580 150 0 0 {name=l177 lab=pc}
C {lab_pin.sym} 2620 120 0 0 {name=l178 lab=n_t}
C {lab_pin.sym} 2620 150 0 0 {name=l179 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MNd L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l236 lab=ng}
C {lab_pin.sym} 180 400 0 0 {name=l237 lab=ng}
C {lab_pin.sym} 220 430 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l239 lab=vss}
T {8 NMOS units of 1.25 uA at about 0.2 V overdrive, 16 um^2 each for matching: the diode} 260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 400 0 0 {name=MNe L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 370 0 0 {name=l268 lab=idis1}
C {lab_pin.sym} 1140 400 0 0 {name=l269 lab=ng}
C {lab_pin.sym} 1180 430 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l271 lab=vss}
T {sink of integrator 1: 8 units, the same -I as its source} 1220 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 400 0 0 {name=MNf L=8 W=2 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 370 0 0 {name=l300 lab=idis2}
C {lab_pin.sym} 2100 400 0 0 {name=l301 lab=ng}
C {lab_pin.sym} 2140 430 0 0 {name=l302 lab=vss}
C {lab_pin.sym} 2140 400 0 0 {name=l303 lab=vss}
T {sink of integrator 2} 2180 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 400 0 0 {name=MNg1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3100 370 0 0 {name=l332 lab=icp}
C {lab_pin.sym} 3060 400 0 0 {name=l333 lab=ng}
C {lab_pin.sym} 3100 430 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 3100 400 0 0 {name=l335 lab=vss}
T {I/8 loop sink: one unit} 3140 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 650 0 0 {name=MIP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 680 0 0 {name=l336 lab=enb}
C {lab_pin.sym} 180 650 0 0 {name=l337 lab=en}
C {lab_pin.sym} 220 620 0 0 {name=l338 lab=vdd}
C {lab_pin.sym} 220 650 0 0 {name=l339 lab=vdd}
T {enable inverter, minimum size} 260 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 650 0 0 {name=MIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 620 0 0 {name=l340 lab=enb}
C {lab_pin.sym} 380 650 0 0 {name=l341 lab=en}
C {lab_pin.sym} 420 680 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 420 650 0 0 {name=l343 lab=vss}
T {enable inverter, minimum size} 460 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 650 0 0 {name=MOFF L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 620 0 0 {name=l344 lab=ng}
C {lab_pin.sym} 580 650 0 0 {name=l345 lab=enb}
C {lab_pin.sym} 620 680 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 620 650 0 0 {name=l347 lab=vss}
T {holds the sinks off while en is low} 660 640 0 0 0.2 0.2 {}
C {capa.sym} 800 650 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 620 0 0 {name=l348 lab=ng}
C {lab_pin.sym} 800 680 0 0 {name=l349 lab=vss}
T {wire estimate: NMOS gate line across 25 units of layout} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 900 0 0 {name=Mpk L=20 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l400 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l401 lab=pg}
C {lab_pin.sym} 220 930 0 0 {name=l402 lab=vb}
C {lab_pin.sym} 220 900 0 0 {name=l403 lab=vdd}
T {one unit of 1.25 uA biases the park follower; no cascode, its current sets vb only weakly} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 900 0 0 {name=MPD2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l410 lab=vb}
C {lab_pin.sym} 580 900 0 0 {name=l411 lab=vb}
C {lab_pin.sym} 620 930 0 0 {name=l412 lab=nd}
C {lab_pin.sym} 620 900 0 0 {name=l413 lab=vss}
T {upper diode: vb about two V_GS above vss, 1.05 V at tt, 1.19 V at ss_cold, under the unit PMOS headroom} 660 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 900 0 0 {name=MPD1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l420 lab=nd}
C {lab_pin.sym} 980 900 0 0 {name=l421 lab=nd}
C {lab_pin.sym} 1020 930 0 0 {name=l422 lab=vss}
C {lab_pin.sym} 1020 900 0 0 {name=l423 lab=vss}
T {lower diode: one V_GS, which park repeats} 1060 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 900 0 0 {name=MPF L=1 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l430 lab=vdd}
C {lab_pin.sym} 1380 900 0 0 {name=l431 lab=vb}
C {lab_pin.sym} 1420 930 0 0 {name=l432 lab=park}
C {lab_pin.sym} 1420 900 0 0 {name=l433 lab=vss}
T {park follower: 20 uA for both idle sinks at about the upper diode's current density, so park sits near one V_GS (0.46 V at tt, 0.53 V at ss_cold, 0.39 V at ff_hot) close to the ramp's top, and does not follow vdd} 1460 890 0 0 0.2 0.2 {}
