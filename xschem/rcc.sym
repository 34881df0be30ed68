v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -410 120 -410 {}
L 4 -120 410 120 410 {}
L 4 -120 -410 -120 410 {}
L 4 120 -410 120 410 {}
B 5 -142.5 -382.5 -137.5 -377.5 {name=vdd dir=inout}
L 4 -140 -380 -120 -380 {}
T {vdd} -115 -386 0 0 0.2 0.2 {}
B 5 -142.5 -342.5 -137.5 -337.5 {name=vss dir=inout}
L 4 -140 -340 -120 -340 {}
T {vss} -115 -346 0 0 0.2 0.2 {}
B 5 -142.5 -302.5 -137.5 -297.5 {name=en dir=in}
L 4 -140 -300 -120 -300 {}
T {en} -115 -306 0 0 0.2 0.2 {}
B 5 -142.5 -262.5 -137.5 -257.5 {name=vc1 dir=in}
L 4 -140 -260 -120 -260 {}
T {vc1} -115 -266 0 0 0.2 0.2 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=vc2 dir=in}
L 4 -140 -220 -120 -220 {}
T {vc2} -115 -226 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=vref dir=inout}
L 4 -140 -180 -120 -180 {}
T {vref} -115 -186 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=ib dir=inout}
L 4 -140 -140 -120 -140 {}
T {ib} -115 -146 0 0 0.2 0.2 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=icp dir=inout}
L 4 -140 -100 -120 -100 {}
T {icp} -115 -106 0 0 0.2 0.2 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=ph dir=in}
L 4 -140 -60 -120 -60 {}
T {ph} -115 -66 0 0 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=phb dir=in}
L 4 -140 -20 -120 -20 {}
T {phb} -115 -26 0 0 0.2 0.2 {}
B 5 -142.5 17.5 -137.5 22.5 {name=rw1 dir=in}
L 4 -140 20 -120 20 {}
T {rw1} -115 14 0 0 0.2 0.2 {}
B 5 -142.5 57.5 -137.5 62.5 {name=rw1b dir=in}
L 4 -140 60 -120 60 {}
T {rw1b} -115 54 0 0 0.2 0.2 {}
B 5 -142.5 97.5 -137.5 102.5 {name=rw2 dir=in}
L 4 -140 100 -120 100 {}
T {rw2} -115 94 0 0 0.2 0.2 {}
B 5 -142.5 137.5 -137.5 142.5 {name=rw2b dir=in}
L 4 -140 140 -120 140 {}
T {rw2b} -115 134 0 0 0.2 0.2 {}
B 5 -142.5 177.5 -137.5 182.5 {name=up dir=in}
L 4 -140 180 -120 180 {}
T {up} -115 174 0 0 0.2 0.2 {}
B 5 -142.5 217.5 -137.5 222.5 {name=upb dir=in}
L 4 -140 220 -120 220 {}
T {upb} -115 214 0 0 0.2 0.2 {}
B 5 -142.5 257.5 -137.5 262.5 {name=pre dir=in}
L 4 -140 260 -120 260 {}
T {pre} -115 254 0 0 0.2 0.2 {}
B 5 -142.5 297.5 -137.5 302.5 {name=preb dir=in}
L 4 -140 300 -120 300 {}
T {preb} -115 294 0 0 0.2 0.2 {}
B 5 -142.5 337.5 -137.5 342.5 {name=shr dir=in}
L 4 -140 340 -120 340 {}
T {shr} -115 334 0 0 0.2 0.2 {}
B 5 -142.5 377.5 -137.5 382.5 {name=shrb dir=in}
L 4 -140 380 -120 380 {}
T {shrb} -115 374 0 0 0.2 0.2 {}
B 5 137.5 -382.5 142.5 -377.5 {name=s dir=out}
L 4 120 -380 140 -380 {}
T {s} 115 -386 0 1 0.2 0.2 {}
B 5 137.5 -342.5 142.5 -337.5 {name=r dir=out}
L 4 120 -340 140 -340 {}
T {r} 115 -346 0 1 0.2 0.2 {}
T {@symname} -40 -440 0 0 0.25 0.25 {}
T {@name} -40 418 0 0 0.25 0.25 {}
