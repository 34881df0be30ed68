* small netlist cut off after its second instance, with a cell the kit does not have
.subckt small vdd vss a y
xu1 a vss vss vdd vdd n1 sky130_fd_sc_hd__inv_1
xu2 n1 vss vss vdd vdd y sky130_fd_sc_hd__inv_7
