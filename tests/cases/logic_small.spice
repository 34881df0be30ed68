* small netlist of kit cells: two inv_1 (2 MOS each), one clkdlybuf4s50_1 (8), one xor2_1 (10)
.subckt small vdd vss a y
xu1 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xu2 n1 vss vss vdd vdd n2 sky130_fd_sc_hd__clkdlybuf4s50_1
xu3 a n2 vss vss vdd vdd n3 sky130_fd_sc_hd__xor2_1
xu4 n3 vss vss vdd vdd y sky130_fd_sc_hd__inv_1
* wire estimates
cw1 n1 vss 2.00f
cw2 n2 vss 2.00f
.ends small

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
