* garbled blocks for the area estimate: each subcircuit has one fault
.subckt width_text a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=abc nf=1 mult=1 m=1
.ends
.subckt not_instance a b
V1 a b 1.8
.ends
.subckt mult_differs a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 mult=4 m=1
.ends
.subckt unknown_model a b
XD1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
.subckt open_quote a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) mult=1 m=1
.ends
