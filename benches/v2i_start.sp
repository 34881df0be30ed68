v2i start: I_REF from the rising edge of en
* I_REF is read from the mirror load, 2/28 of its 28 unit copies; the string top (xdut.top)
* is watched after enable for its lowest and highest voltage
.param code=64
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vrefs 0 0.5
rref vrefs vref 1k
ven ens 0 pwl(0 0 1u 0 1.001u {vdd})
ren ens en 1k
vt0 ts0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rt0 ts0 trim0 1k
vt1 ts1 0 {vdd*(floor(code/2)-2*floor(code/4))}
rt1 ts1 trim1 1k
vt2 ts2 0 {vdd*(floor(code/4)-2*floor(code/8))}
rt2 ts2 trim2 1k
vt3 ts3 0 {vdd*(floor(code/8)-2*floor(code/16))}
rt3 ts3 trim3 1k
vt4 ts4 0 {vdd*(floor(code/16)-2*floor(code/32))}
rt4 ts4 trim4 1k
vt5 ts5 0 {vdd*(floor(code/32)-2*floor(code/64))}
rt5 ts5 trim5 1k
vt6 ts6 0 {vdd*(floor(code/64)-2*floor(code/128))}
rt6 ts6 trim6 1k

xdut vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 pg pc v2i

* mirror load: 28 unit pairs into nodes held near 0.5 V
* integrator 1 source: 8 units
XLa1 sa1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa1c oa pc sa1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa2 sa2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa2c oa pc sa2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa3 sa3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa3c oa pc sa3 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa4 sa4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa4c oa pc sa4 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa5 sa5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa5c oa pc sa5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa6 sa6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa6c oa pc sa6 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa7 sa7 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa7c oa pc sa7 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLa8 sa8 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLa8c oa pc sa8 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
vma oa ra 0
rla ra vss 50k
* integrator 2 source: 8 units
XLb1 sb1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb1c ob pc sb1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb2 sb2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb2c ob pc sb2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb3 sb3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb3c ob pc sb3 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb4 sb4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb4c ob pc sb4 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb5 sb5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb5c ob pc sb5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb6 sb6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb6c ob pc sb6 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb7 sb7 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb7c ob pc sb7 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLb8 sb8 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLb8c ob pc sb8 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
vmb ob rb 0
rlb rb vss 50k
* comparator bias: 4 units
XLc1 sc1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLc1c oc pc sc1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLc2 sc2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLc2c oc pc sc2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLc3 sc3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLc3c oc pc sc3 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLc4 sc4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLc4c oc pc sc4 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
vmc oc rc 0
rlc rc vss 100k
* NMOS turn-around: 8 units
XLd1 sd1 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd1c od pc sd1 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd2 sd2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd2c od pc sd2 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd3 sd3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd3c od pc sd3 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd4 sd4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd4c od pc sd4 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd5 sd5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd5c od pc sd5 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd6 sd6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd6c od pc sd6 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd7 sd7 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd7c od pc sd7 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
XLd8 sd8 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667
XLd8c od pc sd8 vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
vmd od rd 0
rld rd vss 50k

.control
set num_threads=1
save en pg xdut.top vma#branch vmb#branch vmc#branch vmd#branch
tran 1n 6u
let iref = 2/28*(i(vma)+i(vmb)+i(vmc)+i(vmd))
meas tran ifin avg iref from=5.5u to=6u
meas tran ten when v(en)=0.9 rise=1
let err = abs(iref/ifin - 1)
meas tran tset when err=0.01 cross=last
meas tran imax max iref from=1u to=6u
let ius = (tset - ten)*1e6
let ovs = 100*(imax/ifin - 1)
let ifu = ifin*1e6
meas tran topmin min v(xdut.top) from=$&ten to=6u
meas tran topmax max v(xdut.top) from=$&ten to=6u
echo "iref_us = $&ius"
echo "iref_overshoot_pct = $&ovs"
echo "iref_final_ua = $&ifu"
echo "top_min_v = $&topmin"
echo "top_max_v = $&topmax"
.endc
.end
