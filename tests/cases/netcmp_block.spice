* a small netlisted block for the netcmp tests
.subckt blk vdd vss a y
xi1 vdd vss a n1 inv
xi2 vdd vss n1 y inv
C1 n1 vss 2f m=1
.ends
.subckt other vdd vss
R1 vdd vss 1k
.ends
