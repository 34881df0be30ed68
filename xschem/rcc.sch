v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 100 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 130 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 160 0 0 {name=p3 lab=en}
C {ipin.sym} 0 190 0 0 {name=p4 lab=vc1}
C {ipin.sym} 0 220 0 0 {name=p5 lab=vc2}
C {iopin.sym} 0 250 0 0 {name=p6 lab=vref}
C {iopin.sym} 0 280 0 0 {name=p7 lab=ib}
C {iopin.sym} 0 310 0 0 {name=p8 lab=icp}
C {ipin.sym} 0 340 0 0 {name=p9 lab=ph}
C {ipin.sym} 0 370 0 0 {name=p10 lab=phb}
C {ipin.sym} 0 400 0 0 {name=p11 lab=rw1}
C {ipin.sym} 0 430 0 0 {name=p12 lab=rw1b}
C {ipin.sym} 0 700 0 0 {name=p21 lab=rw2}
C {ipin.sym} 0 730 0 0 {name=p22 lab=rw2b}
C {ipin.sym} 0 460 0 0 {name=p13 lab=up}
C {ipin.sym} 0 490 0 0 {name=p14 lab=upb}
C {ipin.sym} 0 520 0 0 {name=p15 lab=pre}
C {ipin.sym} 0 550 0 0 {name=p16 lab=preb}
C {ipin.sym} 0 580 0 0 {name=p17 lab=shr}
C {ipin.sym} 0 610 0 0 {name=p18 lab=shrb}
C {opin.sym} 0 640 0 0 {name=p19 lab=s}
C {opin.sym} 0 670 0 0 {name=p20 lab=r}
T {bias} 400 -10 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Mbias L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 420 130 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 420 100 0 0 {name=l4 lab=vss}
T {bias diode, 5 uA; every comparator current is copied from it} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=Mboff L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 70 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 840 130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 800 100 0 0 {name=l7 lab=enb}
C {lab_pin.sym} 840 100 0 0 {name=l8 lab=vss}
T {no bias while en is low} 880 80 0 0 0.2 0.2 {}
T {comparators} 400 190 0 0 0.4 0.4 {}
C {comp.sym} 400 300 0 0 {name=xsense}
C {lab_pin.sym} 260 200 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 260 240 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 260 280 0 0 {name=l11 lab=en}
C {lab_pin.sym} 260 320 0 0 {name=l12 lab=ib}
C {lab_pin.sym} 260 360 0 0 {name=l13 lab=sp}
C {lab_pin.sym} 260 400 0 0 {name=l14 lab=sn}
C {lab_pin.sym} 540 200 0 0 {name=l15 lab=s}
T {sensing} 460 190 0 0 0.2 0.2 {}
C {comp.sym} 820 300 0 0 {name=xreplica}
C {lab_pin.sym} 680 200 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 680 240 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 680 280 0 0 {name=l18 lab=en}
C {lab_pin.sym} 680 320 0 0 {name=l19 lab=ib}
C {lab_pin.sym} 680 360 0 0 {name=l20 lab=rp}
C {lab_pin.sym} 680 400 0 0 {name=l21 lab=rn}
C {lab_pin.sym} 960 200 0 0 {name=l22 lab=r}
T {replica} 880 190 0 0 0.2 0.2 {}
T {gate drives} 400 390 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=Mienp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 420 530 0 0 {name=l24 lab=enb}
C {lab_pin.sym} 380 500 0 0 {name=l25 lab=en}
C {lab_pin.sym} 420 500 0 0 {name=l26 lab=vdd}
T {minimum inverters: drive a few switch gates} 460 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 500 0 0 {name=Mienn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 470 0 0 {name=l27 lab=enb}
C {lab_pin.sym} 840 530 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 800 500 0 0 {name=l29 lab=en}
C {lab_pin.sym} 840 500 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 500 0 0 {name=Miphp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 470 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1260 530 0 0 {name=l32 lab=phn}
C {lab_pin.sym} 1220 500 0 0 {name=l33 lab=ph}
C {lab_pin.sym} 1260 500 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 500 0 0 {name=Miphn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 470 0 0 {name=l35 lab=phn}
C {lab_pin.sym} 1680 530 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1640 500 0 0 {name=l37 lab=ph}
C {lab_pin.sym} 1680 500 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 500 0 0 {name=Miphbp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 470 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 2100 530 0 0 {name=l40 lab=phbn}
C {lab_pin.sym} 2060 500 0 0 {name=l41 lab=phb}
C {lab_pin.sym} 2100 500 0 0 {name=l42 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=Miphbn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l43 lab=phbn}
C {lab_pin.sym} 420 730 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l45 lab=phb}
C {lab_pin.sym} 420 700 0 0 {name=l46 lab=vss}
T {chopper} 400 1390 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=Mc1n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1470 0 0 {name=l119 lab=vc1}
C {lab_pin.sym} 420 1530 0 0 {name=l120 lab=sp}
C {lab_pin.sym} 380 1500 0 0 {name=l121 lab=phb}
C {lab_pin.sym} 420 1500 0 0 {name=l122 lab=vss}
T {minimum and equal: least charge, overlap cancels} 460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 1500 0 0 {name=Mc1p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1470 0 0 {name=l123 lab=sp}
C {lab_pin.sym} 840 1530 0 0 {name=l124 lab=vc1}
C {lab_pin.sym} 800 1500 0 0 {name=l125 lab=phbn}
C {lab_pin.sym} 840 1500 0 0 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1500 0 0 {name=Mc2n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 0 {name=l127 lab=vth}
C {lab_pin.sym} 1260 1530 0 0 {name=l128 lab=sp}
C {lab_pin.sym} 1220 1500 0 0 {name=l129 lab=ph}
C {lab_pin.sym} 1260 1500 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1500 0 0 {name=Mc2p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1470 0 0 {name=l131 lab=sp}
C {lab_pin.sym} 1680 1530 0 0 {name=l132 lab=vth}
C {lab_pin.sym} 1640 1500 0 0 {name=l133 lab=phn}
C {lab_pin.sym} 1680 1500 0 0 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1500 0 0 {name=Mc3n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1470 0 0 {name=l135 lab=vth}
C {lab_pin.sym} 2100 1530 0 0 {name=l136 lab=sn}
C {lab_pin.sym} 2060 1500 0 0 {name=l137 lab=phb}
C {lab_pin.sym} 2100 1500 0 0 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1700 0 0 {name=Mc3p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1670 0 0 {name=l139 lab=sn}
C {lab_pin.sym} 420 1730 0 0 {name=l140 lab=vth}
C {lab_pin.sym} 380 1700 0 0 {name=l141 lab=phbn}
C {lab_pin.sym} 420 1700 0 0 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 1700 0 0 {name=Mc4n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1670 0 0 {name=l143 lab=vc2}
C {lab_pin.sym} 840 1730 0 0 {name=l144 lab=sn}
C {lab_pin.sym} 800 1700 0 0 {name=l145 lab=ph}
C {lab_pin.sym} 840 1700 0 0 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1700 0 0 {name=Mc4p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1670 0 0 {name=l147 lab=sn}
C {lab_pin.sym} 1260 1730 0 0 {name=l148 lab=vc2}
C {lab_pin.sym} 1220 1700 0 0 {name=l149 lab=phn}
C {lab_pin.sym} 1260 1700 0 0 {name=l150 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 1700 0 0 {name=Mc5n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1670 0 0 {name=l151 lab=vc2}
C {lab_pin.sym} 1680 1730 0 0 {name=l152 lab=rp}
C {lab_pin.sym} 1640 1700 0 0 {name=l153 lab=rw2}
C {lab_pin.sym} 1680 1700 0 0 {name=l154 lab=vss}
T {ramp of phase A: closed by rw2 in its window only} 1720 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1700 0 0 {name=Mc5p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1670 0 0 {name=l155 lab=rp}
C {lab_pin.sym} 2100 1730 0 0 {name=l156 lab=vc2}
C {lab_pin.sym} 2060 1700 0 0 {name=l157 lab=rw2b}
C {lab_pin.sym} 2100 1700 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=Mc6n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 0 {name=l159 lab=vth}
C {lab_pin.sym} 420 1930 0 0 {name=l160 lab=rp}
C {lab_pin.sym} 380 1900 0 0 {name=l161 lab=ph}
C {lab_pin.sym} 420 1900 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 1900 0 0 {name=Mc6p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1870 0 0 {name=l163 lab=rp}
C {lab_pin.sym} 840 1930 0 0 {name=l164 lab=vth}
C {lab_pin.sym} 800 1900 0 0 {name=l165 lab=phn}
C {lab_pin.sym} 840 1900 0 0 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1900 0 0 {name=Mc7n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 1870 0 0 {name=l167 lab=vth}
C {lab_pin.sym} 1260 1930 0 0 {name=l168 lab=rn}
C {lab_pin.sym} 1220 1900 0 0 {name=l169 lab=phb}
C {lab_pin.sym} 1260 1900 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1660 1900 0 0 {name=Mc7p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 1870 0 0 {name=l171 lab=rn}
C {lab_pin.sym} 1680 1930 0 0 {name=l172 lab=vth}
C {lab_pin.sym} 1640 1900 0 0 {name=l173 lab=phbn}
C {lab_pin.sym} 1680 1900 0 0 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1900 0 0 {name=Mc8n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 1870 0 0 {name=l175 lab=vc1}
C {lab_pin.sym} 2100 1930 0 0 {name=l176 lab=rn}
C {lab_pin.sym} 2060 1900 0 0 {name=l177 lab=rw1}
C {lab_pin.sym} 2100 1900 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=Mc8p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2070 0 0 {name=l179 lab=rn}
C {lab_pin.sym} 420 2130 0 0 {name=l180 lab=vc1}
C {lab_pin.sym} 380 2100 0 0 {name=l181 lab=rw1b}
C {lab_pin.sym} 420 2100 0 0 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 2100 0 0 {name=Mtie L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2070 0 0 {name=l183 lab=rp}
C {lab_pin.sym} 840 2130 0 0 {name=l184 lab=vss}
C {lab_pin.sym} 800 2100 0 0 {name=l185 lab=enb}
C {lab_pin.sym} 840 2100 0 0 {name=l186 lab=vss}
T {held input to vss while en is low} 880 2080 0 0 0.2 0.2 {}
T {threshold-advance loop} 400 2190 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2300 0 0 {name=Mupn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2270 0 0 {name=l187 lab=icp}
C {lab_pin.sym} 420 2330 0 0 {name=l188 lab=cs}
C {lab_pin.sym} 380 2300 0 0 {name=l189 lab=up}
C {lab_pin.sym} 420 2300 0 0 {name=l190 lab=vss}
T {sink onto C_S during the window} 460 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2300 0 0 {name=Mupp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2270 0 0 {name=l191 lab=cs}
C {lab_pin.sym} 840 2330 0 0 {name=l192 lab=icp}
C {lab_pin.sym} 800 2300 0 0 {name=l193 lab=upb}
C {lab_pin.sym} 840 2300 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1240 2300 0 0 {name=Mdumpn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2270 0 0 {name=l195 lab=icp}
C {lab_pin.sym} 1260 2330 0 0 {name=l196 lab=vref}
C {lab_pin.sym} 1220 2300 0 0 {name=l197 lab=upb}
C {lab_pin.sym} 1260 2300 0 0 {name=l198 lab=vss}
T {otherwise onto vref, which C_S starts from} 1300 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 2300 0 0 {name=Mdumpp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2270 0 0 {name=l199 lab=vref}
C {lab_pin.sym} 1680 2330 0 0 {name=l200 lab=icp}
C {lab_pin.sym} 1640 2300 0 0 {name=l201 lab=up}
C {lab_pin.sym} 1680 2300 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 2300 0 0 {name=Mshrn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2270 0 0 {name=l203 lab=cs}
C {lab_pin.sym} 2100 2330 0 0 {name=l204 lab=vth}
C {lab_pin.sym} 2060 2300 0 0 {name=l205 lab=shr}
C {lab_pin.sym} 2100 2300 0 0 {name=l206 lab=vss}
T {minimum: charge into C_L} 2140 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2500 0 0 {name=Mshrp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2470 0 0 {name=l207 lab=vth}
C {lab_pin.sym} 420 2530 0 0 {name=l208 lab=cs}
C {lab_pin.sym} 380 2500 0 0 {name=l209 lab=shrb}
C {lab_pin.sym} 420 2500 0 0 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 2500 0 0 {name=Mpren L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2470 0 0 {name=l211 lab=cs}
C {lab_pin.sym} 840 2530 0 0 {name=l212 lab=vref}
C {lab_pin.sym} 800 2500 0 0 {name=l213 lab=pre}
C {lab_pin.sym} 840 2500 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 2500 0 0 {name=Mprep L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 2470 0 0 {name=l215 lab=vref}
C {lab_pin.sym} 1260 2530 0 0 {name=l216 lab=cs}
C {lab_pin.sym} 1220 2500 0 0 {name=l217 lab=preb}
C {lab_pin.sym} 1260 2500 0 0 {name=l218 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1660 2500 0 0 {name=Mhsn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 2470 0 0 {name=l219 lab=cs}
C {lab_pin.sym} 1680 2530 0 0 {name=l220 lab=vref}
C {lab_pin.sym} 1640 2500 0 0 {name=l221 lab=enb}
C {lab_pin.sym} 1680 2500 0 0 {name=l222 lab=vss}
T {C_S at vref while en is low} 1720 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 2500 0 0 {name=Mhsp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 2470 0 0 {name=l223 lab=vref}
C {lab_pin.sym} 2100 2530 0 0 {name=l224 lab=cs}
C {lab_pin.sym} 2060 2500 0 0 {name=l225 lab=en}
C {lab_pin.sym} 2100 2500 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2700 0 0 {name=Mhln L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2670 0 0 {name=l227 lab=vth}
C {lab_pin.sym} 420 2730 0 0 {name=l228 lab=vref}
C {lab_pin.sym} 380 2700 0 0 {name=l229 lab=enb}
C {lab_pin.sym} 420 2700 0 0 {name=l230 lab=vss}
T {C_L at vref while en is low} 460 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 2700 0 0 {name=Mhlp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 2670 0 0 {name=l231 lab=vref}
C {lab_pin.sym} 840 2730 0 0 {name=l232 lab=vth}
C {lab_pin.sym} 800 2700 0 0 {name=l233 lab=en}
C {lab_pin.sym} 840 2700 0 0 {name=l234 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2700 0 0 {name=Cs model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 2670 0 0 {name=l235 lab=cs}
C {lab_pin.sym} 1240 2730 0 0 {name=l236 lab=vss}
T {C_S: one unit, C/4} 1300 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 2700 0 0 {name=Cl model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 2670 0 0 {name=l237 lab=vth}
C {lab_pin.sym} 1660 2730 0 0 {name=l238 lab=vss}
T {C_L: one unit, alpha = 0.5} 1720 2680 0 0 0.2 0.2 {}
T {vref reservoir} 400 2790 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2900 0 0 {name=Cr1 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 2870 0 0 {name=l239 lab=vref}
C {lab_pin.sym} 400 2930 0 0 {name=l240 lab=vss}
T {reservoir: 4 units, vref comes through 1 kOhm} 460 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 2900 0 0 {name=Cr2 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 820 2870 0 0 {name=l241 lab=vref}
C {lab_pin.sym} 820 2930 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 2900 0 0 {name=Cr3 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1240 2870 0 0 {name=l243 lab=vref}
C {lab_pin.sym} 1240 2930 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1660 2900 0 0 {name=Cr4 model=cap_mim_m3_1 W=17.5 L=17.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1660 2870 0 0 {name=l245 lab=vref}
C {lab_pin.sym} 1660 2930 0 0 {name=l246 lab=vss}
