v2i loop: phase margin of the converter loop at codes 0, 64 and 127
* The loop runs through the tap tree into the op-amp input, both inside v2i, so it
* cannot be opened at a port: the bench builds v2i from the sub-circuits that v2i
* uses (the instances and wire estimates of xschem/v2i.sch) and opens it between
* the tree output vst and the op-amp input vsa with Tian's probe (vi, ii), which
* is a measurement element only. pg and pc drive the netlisted mirror. The lines from
* xie to c4 must equal the body of v2i in build/spice/v2i.spice with vst and vsa read as
* vs; tests/netcmp.test fails when they differ.
.param code=64 ai=1 bi=0
vsup vdd 0 {vdd}
vgnd vss 0 0
vref vrefs 0 0.5
rref vrefs vref 1k
ven ens 0 {vdd}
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

xie vdd vss en enb v2i_inv
xit0 vdd vss trim0 trimb0 v2i_inv
xit1 vdd vss trim1 trimb1 v2i_inv
xit2 vdd vss trim2 trimb2 v2i_inv
xit3 vdd vss trim3 trimb3 v2i_inv
xit4 vdd vss trim4 trimb4 v2i_inv
xit5 vdd vss trim5 trimb5 v2i_inv
xit6 vdd vss trim6 trimb6 v2i_inv
xamp vdd vss en enb vref vsa pg pc v2i_amp
xu1 vdd pg pc top v2i_unit
xu2 vdd pg pc top v2i_unit
xstr vdd vss top vst trim0 trim1 trim2 trim3 trim4 trim5 trim6 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5 trimb6 v2i_str
* wire estimates of v2i
c1 pg vss 20f
c2 pc vss 20f
c3 top vss 10f
c4 vst vss 10f
* Tian's probe
vi vsa vst dc 0 ac {ai}
ii 0 vst dc 0 ac {bi}

* mirror load: the netlisted mirror, each output into a resistor that holds it near
* 0.5 V as the integrators and comparators do
xmirror vdd vss en pg pc ich1 ich2 idis1 idis2 icp ibc park mirror
rlich1 ich1 vss 50k
rlich2 ich2 vss 50k
rlibc ibc vss 100k
vsink vsinks 0 1.0
rlidis1 vsinks idis1 50k
rlidis2 vsinks idis2 50k
rlicp vsinks icp 400k
* park feeds both idle sinks
rlpark park vss 25k

.control
set num_threads=1
save vst vsa vi#branch
alterparam code=0
alterparam ai=1
alterparam bi=0
reset
ac dec 20 1 1g
let tv = -v(vst)/v(vsa)
alterparam ai=0
alterparam bi=1
reset
ac dec 20 1 1g
let iy = -i(vi)
let ix = 1 + i(vi)
let ti = ix/iy
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf0 when tdb=0 fall=1
meas ac ph0 find tph at=ugf0
let pm = 180 + ph0
let fu = ugf0/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&fu"
alterparam code=64
alterparam ai=1
alterparam bi=0
reset
ac dec 20 1 1g
let tv = -v(vst)/v(vsa)
alterparam ai=0
alterparam bi=1
reset
ac dec 20 1 1g
let iy = -i(vi)
let ix = 1 + i(vi)
let ti = ix/iy
let tv = ac3.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf64 when tdb=0 fall=1
meas ac ph64 find tph at=ugf64
let pm = 180 + ph64
let fu = ugf64/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&fu"
alterparam code=127
alterparam ai=1
alterparam bi=0
reset
ac dec 20 1 1g
let tv = -v(vst)/v(vsa)
alterparam ai=0
alterparam bi=1
reset
ac dec 20 1 1g
let iy = -i(vi)
let ix = 1 + i(vi)
let ti = ix/iy
let tv = ac5.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf127 when tdb=0 fall=1
meas ac ph127 find tph at=ugf127
let pm = 180 + ph127
let fu = ugf127/1e6
echo "pm_deg = $&pm"
echo "ugf_mhz = $&fu"
.endc
.end
