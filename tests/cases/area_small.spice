* small block for the area estimate: one of each kind of device, a kit cell, a
* sub-block placed twice and a wire estimate (known answer in tests/area.test)
.subckt small vdd vss a y
XM1 y a vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ mult=2 m=2
XM2 y a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=12 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XR1 a n1 vss sky130_fd_pr__res_high_po W=0.35 L=25 mult=1 m=1
XC1 n1 vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
xu1 a vss vss vdd vdd n2 sky130_fd_sc_hd__inv_1
xs1 vdd vss n2 sw
xs2 vdd vss n2 sw
CW1 y vss 5f m=1
.ends

.subckt sw vdd vss g
XM1 vss g vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
.ends
