* a block cut off before its .ends
.subckt cut_off a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=1 m=1
