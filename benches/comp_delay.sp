comp_delay: comparator delay against ramp history, slope and bias

* supplies and threshold
vsup vdd 0 {vdd}
ven en 0 {vdd}
vth th 0 0.485

* one comparator per case, each with its own 5 uA bias diode
.subckt case vdd en a b out nb
vmeas vdd vdd_dut 0
ibias vdd nb 5u
xdiode nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
rp a inp 1k
rn b inn 1k
xdut vdd_dut 0 en nb inp inn out comp
* load: the devices of sky130_fd_sc_hd__inv_1
xload_n load out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
xload_p load out vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
.ends

* half bias: a second copy of the diode at nb
.subckt half nb
xcopy nb nb 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends

* sensing history: ramps from 0 V, crossing 0.485 V after 60 to 240 ns
vs4 s4 0 pwl(0 0 10n 0 260n 1.0)
vs2 s2 0 pwl(0 0 10n 0 510n 1.0)
vs8 s8 0 pwl(0 0 10n 0 135n 1.0)

* replica history: 15 mV above, a step to 20 mV above, then a falling ramp
vr4 r4 0 pwl(0 0.5 200n 0.5 200.2n 0.505 300.2n 0.105)
vr2 r2 0 pwl(0 0.5 200n 0.5 200.2n 0.505 400.2n 0.105)
vr8 r8 0 pwl(0 0.5 200n 0.5 200.2n 0.505 250.2n 0.105)

* input common mode at both ends of its range, inputs 5 mV apart: headroom
vc6 c6 0 0.6
vc6d c6d 0 0.595
vc4 c4 0 0.4
vc4d c4d 0 0.395
xcm6 vdd en c6 c6d ocm6 nbcm6 case
xcm4 vdd en c4 c4d ocm4 nbcm4 case

* input capacitance: one input moves 0.47 V to 0.53 V at 1 mV/ns through 0.5 V,
* the other sits at 0.5 V; the charge drawn over 60 mV, as the chopper moves it
vci0 ci0 0 pwl(0 0.47 100n 0.47 160n 0.53)
vci5 ci5 0 0.5
vcip ci0 cip 0
vcin ci0 cin 0
xcinp vdd en cip ci5 ocip nbcip case
xcinn vdd en ci5 cin ocin nbcin case

* ramp on the p input
xsp4 vdd en s4 th osp4 nbsp4 case
xsp2 vdd en s2 th osp2 nbsp2 case
xsp8 vdd en s8 th osp8 nbsp8 case
xsp4h vdd en s4 th osp4h nbsp4h case
xhalf1 nbsp4h half
xrp4 vdd en r4 th orp4 nbrp4 case
xrp2 vdd en r2 th orp2 nbrp2 case
xrp8 vdd en r8 th orp8 nbrp8 case
xrp4h vdd en r4 th orp4h nbrp4h case
xhalf2 nbrp4h half

* chopped counterpart: ramp on the n input
xsn4 vdd en th s4 osn4 nbsn4 case
xsn2 vdd en th s2 osn2 nbsn2 case
xsn8 vdd en th s8 osn8 nbsn8 case
xsn4h vdd en th s4 osn4h nbsn4h case
xhalf3 nbsn4h half
xrn4 vdd en th r4 orn4 nbrn4 case
xrn2 vdd en th r2 orn2 nbrn2 case
xrn8 vdd en th r8 orn8 nbrn8 case
xrn4h vdd en th r4 orn4h nbrn4h case
xhalf4 nbrn4h half

.save v(vdd) v(s4) v(s2) v(s8) v(r4) v(r2) v(r8)
.save v(osp4) v(osp2) v(osp8) v(osp4h) v(orp4) v(orp2) v(orp8) v(orp4h)
.save v(osn4) v(osn2) v(osn8) v(osn4h) v(orn4) v(orn2) v(orn8) v(orn4h)
.save i(v.xsp4.vmeas) i(v.xrp4.vmeas) i(v.xsp4h.vmeas) i(v.xrp4h.vmeas)
.save v(xcm6.xdut.tail) v(xcm4.xdut.tail) v(xcm4.xdut.d1) v(xcm4.xdut.x) i(vcip) i(vcin)
.tran 10p 270n

.control
set num_threads=1
run

* input crossings
meas tran tx4 when v(s4)=0.485 rise=1
meas tran tx2 when v(s2)=0.485 rise=1
meas tran tx8 when v(s8)=0.485 rise=1
meas tran ty4 when v(r4)=0.485 fall=1
meas tran ty2 when v(r2)=0.485 fall=1
meas tran ty8 when v(r8)=0.485 fall=1

* output edges at half supply
meas tran vsupply find v(vdd) at=1n
let vmid = 0.5*vsupply
meas tran osp4 when v(osp4)=vmid rise=1
meas tran osp2 when v(osp2)=vmid rise=1
meas tran osp8 when v(osp8)=vmid rise=1
meas tran osp4h when v(osp4h)=vmid rise=1
meas tran orp4 when v(orp4)=vmid fall=1
meas tran orp2 when v(orp2)=vmid fall=1
meas tran orp8 when v(orp8)=vmid fall=1
meas tran orp4h when v(orp4h)=vmid fall=1
meas tran osn4 when v(osn4)=vmid fall=1
meas tran osn2 when v(osn2)=vmid fall=1
meas tran osn8 when v(osn8)=vmid fall=1
meas tran osn4h when v(osn4h)=vmid fall=1
meas tran orn4 when v(orn4)=vmid rise=1
meas tran orn2 when v(orn2)=vmid rise=1
meas tran orn8 when v(orn8)=vmid rise=1
meas tran orn4h when v(orn4h)=vmid rise=1

* supply current in both output states
meas tran idd_low avg i(v.xsp4.vmeas) from=100n to=120n
meas tran idd_high avg i(v.xrp4.vmeas) from=180n to=200n
meas tran iddh_low avg i(v.xsp4h.vmeas) from=100n to=120n
meas tran iddh_high avg i(v.xrp4h.vmeas) from=180n to=200n

* delays of each polarity
let td_p_ns = (osp4 - tx4)*1e9
let td_n_ns = (osn4 - tx4)*1e9
let td_rep_p_ns = (orp4 - ty4)*1e9
let td_rep_n_ns = (orn4 - ty4)*1e9

* chopped delays: mean of both polarities, as over one period
let td_ns = 0.5*(td_p_ns + td_n_ns)
let td_rep_ns = 0.5*(td_rep_p_ns + td_rep_n_ns)
let td_half_ns = 0.5*(osp4h + osn4h - 2*tx4)*1e9
let td_rep_half_ns = 0.5*(orp4h + orn4h - 2*ty4)*1e9
let dtd_half_ns = abs(td_half_ns - td_ns)
let dtd_rep_half_ns = abs(td_rep_half_ns - td_rep_ns)
let dtd_sens_rep_ns = abs(td_ns - td_rep_ns)
let ddtd_half_ns = abs((td_half_ns - td_rep_half_ns) - (td_ns - td_rep_ns))
let td_2mvns_ns = 0.5*(osp2 + osn2 - 2*tx2)*1e9
let td_8mvns_ns = 0.5*(osp8 + osn8 - 2*tx8)*1e9
let td_rep_2mvns_ns = 0.5*(orp2 + orn2 - 2*ty2)*1e9
let td_rep_8mvns_ns = 0.5*(orp8 + orn8 - 2*ty8)*1e9

* offset from the polarity split of the sensing delay at 4 mV/ns
let vos_mv = 0.5*(td_p_ns - td_n_ns)*4
let idd_comp_ua = 1e6*(idd_low*(idd_low gt idd_high) + idd_high*(idd_low le idd_high))
let idd_comp_half_ua = 1e6*(iddh_low*(iddh_low gt iddh_high) + iddh_high*(iddh_low le iddh_high))

print td_ns td_rep_ns td_half_ns td_rep_half_ns dtd_half_ns dtd_rep_half_ns
print dtd_sens_rep_ns ddtd_half_ns td_p_ns td_n_ns td_rep_p_ns td_rep_n_ns
print td_2mvns_ns td_8mvns_ns td_rep_2mvns_ns td_rep_8mvns_ns
print vos_mv idd_comp_ua idd_comp_half_ua

* headroom: tail source's V_SD at 0.6 V, input pair's V_SD at 0.4 V
meas tran vtail6 avg v(xcm6.xdut.tail) from=100n to=120n
meas tran vtail4 avg v(xcm4.xdut.tail) from=100n to=120n
meas tran vd4 avg v(xcm4.xdut.d1) from=100n to=120n
meas tran vx4 avg v(xcm4.xdut.x) from=100n to=120n
let tail_vsd_cm06_mv = 1000*(vsupply - vtail6)
let pair_vsd_cm04_mv = 1000*(vtail4 - vd4*(vd4 gt vx4) - vx4*(vd4 le vx4))
print tail_vsd_cm06_mv pair_vsd_cm04_mv

* input capacitance at 0.5 V, from the charge over the 60 mV ramp
meas tran qcip integ i(vcip) from=95n to=170n
meas tran qcin integ i(vcin) from=95n to=170n
let cin_p_ff = abs(qcip)/0.06*1e15
let cin_n_ff = abs(qcin)/0.06*1e15
print cin_p_ff cin_n_ff
.endc
.end
