budget_mc: mismatch terms of the frequency, 20 converters with their mirrors

* Mismatch is switched on by signoff's sample mechanism, not by this deck:
*   signoff sim -j 2 CONFIG budget_mc --corner tt --samples 4
* gives each run its own seed. Every copy below is a separate instance, so each
* device gets its own draw (m= would share one). 20 copies a run, not 40: 40
* took 9.7 GB and over 20 minutes a run, 20 take 5.3 GB and 4 minutes. Pool
* the samples' variances for more copies. One
* operating point, then 40 pairs of the kit's MIM capacitors at one AC
* frequency for the capacitor ratios.

vsup vdd 0 {vdd}
ven en 0 {vdd}
vts ts 0 {vdd}
vref ref 0 0.5
vhold hold 0 0.5
vac ac 0 dc 0 ac 1

* one copy: v2i at code 64 (trim6 high) with en, vref and the code each
* through 1 kOhm, and its mirror loaded as in the oscillator
.subckt bcase vdd en ts ref hold
ren en enx 1k
rref ref refx 1k
rt0 0 c0 1k
rt1 0 c1 1k
rt2 0 c2 1k
rt3 0 c3 1k
rt4 0 c4 1k
rt5 0 c5 1k
rt6 ts c6 1k
xv vdd 0 enx refx c0 c1 c2 c3 c4 c5 c6 pg pc v2i
xm vdd 0 enx pg pc ich1 ich2 idis1 park icp ibc park mirror
* integrator sources into 25 kOhm: 0.25 V, the middle of the ramp
vich1 ich1 l1 0
rl1 l1 0 25k
vich2 ich2 l2 0
rl2 l2 0 25k
* sink 1 from 0.5 V through 5 kOhm: 0.45 V, its falling ramp at V_TH; sink 2
* on park (the mirror's line above), as an integrator's idle sink
vidis1 d1 idis1 0
rd1 hold d1 5k
* loop sink from 0.5 V through 1 kOhm: C_S near vref
vicp p1 icp 0
rp hold p1 1k
* comparator bias into a diode as rcc's (nfet_01v8 L = 1 um, W = 2 um)
vibc ibc b1 0
xbias b1 b1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
.ends

* capacitor pair as in integ and rcc: C = 2 MIM units of 24.75 um, C_S = 1 of 17.5 um,
* both driven through 1 kOhm
.subckt cpair ac
rsrc ac a 1k
vc a c 0
xc1 c 0 sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1
xc2 c 0 sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1
vs a s 0
xs s 0 sky130_fd_pr__cap_mim_m3_1 W=17.5 L=17.5 MF=1
.ends

x1 vdd en ts ref hold bcase
x2 vdd en ts ref hold bcase
x3 vdd en ts ref hold bcase
x4 vdd en ts ref hold bcase
x5 vdd en ts ref hold bcase
x6 vdd en ts ref hold bcase
x7 vdd en ts ref hold bcase
x8 vdd en ts ref hold bcase
x9 vdd en ts ref hold bcase
x10 vdd en ts ref hold bcase
x11 vdd en ts ref hold bcase
x12 vdd en ts ref hold bcase
x13 vdd en ts ref hold bcase
x14 vdd en ts ref hold bcase
x15 vdd en ts ref hold bcase
x16 vdd en ts ref hold bcase
x17 vdd en ts ref hold bcase
x18 vdd en ts ref hold bcase
x19 vdd en ts ref hold bcase
x20 vdd en ts ref hold bcase

xp1 ac cpair
xp2 ac cpair
xp3 ac cpair
xp4 ac cpair
xp5 ac cpair
xp6 ac cpair
xp7 ac cpair
xp8 ac cpair
xp9 ac cpair
xp10 ac cpair
xp11 ac cpair
xp12 ac cpair
xp13 ac cpair
xp14 ac cpair
xp15 ac cpair
xp16 ac cpair
xp17 ac cpair
xp18 ac cpair
xp19 ac cpair
xp20 ac cpair
xp21 ac cpair
xp22 ac cpair
xp23 ac cpair
xp24 ac cpair
xp25 ac cpair
xp26 ac cpair
xp27 ac cpair
xp28 ac cpair
xp29 ac cpair
xp30 ac cpair
xp31 ac cpair
xp32 ac cpair
xp33 ac cpair
xp34 ac cpair
xp35 ac cpair
xp36 ac cpair
xp37 ac cpair
xp38 ac cpair
xp39 ac cpair
xp40 ac cpair

.control
set num_threads=1
op
let n = 20
let iref = vector(n)
let vos = vector(n)
let ich1 = vector(n)
let ich2 = vector(n)
let idis1 = vector(n)
let icp = vector(n)
let ibc = vector(n)
* I_REF: the two unit cascodes' drain currents, all that reaches the string top
let k = 0
while k < n
  let j = k + 1
  set c = "$&j"
  let iref[k] = @m.x{$c}.xv.xu1.xm2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.x{$c}.xv.xu2.xm2.msky130_fd_pr__pfet_01v8_lvt[id]
  let vos[k] = v(x{$c}.xv.vs) - v(x{$c}.refx)
  let ich1[k] = i(v.x{$c}.vich1)
  let ich2[k] = i(v.x{$c}.vich2)
  let idis1[k] = i(v.x{$c}.vidis1)
  let icp[k] = i(v.x{$c}.vicp)
  let ibc[k] = i(v.x{$c}.vibc)
  let k = k + 1
end
* R below the tap: the tap sits at vref + V_os and carries I_REF
let rstr = (0.5 + vos)/iref
let ratio = ich1/iref
let ravg = (ich1 + ich2)/(2*iref)
let diff = ich1 - ich2
let slope = idis1/ich1
let sink = icp/ich1
let iavg = (ich1 + ich2)/2

let iref_mean_ua = 1e6*mean(iref)
let ich1_mean_ua = 1e6*mean(ich1)
let idis1_mean_ua = 1e6*mean(idis1)
let icp_mean_ua = 1e6*mean(icp)
let ibc_mean_ua = 1e6*mean(ibc)
let vos_mean_mv = 1000*mean(vos)
* sigma over the copies, in % of the mean (V_os: in mV, and in % of vref).
* Into f one for one: iref (= vos and rstr), ravg ((I1 + I2)/2 against I_REF),
* iavg (all three). ich12 moves the duty cycle only. sink (icp/I, with C_S/C)
* enters times (vref - V_TH)/vref, slope (falling against rising ramp) times
* (vref - V_TH)/(2 vref).
let iref_sigma_pct = 100*sqrt(mean((iref - mean(iref))^2)*n/(n-1))/mean(iref)
let vos_sigma_mv = 1000*sqrt(mean((vos - mean(vos))^2)*n/(n-1))
let vos_sigma_pct = 100*(vos_sigma_mv/1000)/0.5
let rstr_sigma_pct = 100*sqrt(mean((rstr - mean(rstr))^2)*n/(n-1))/mean(rstr)
let ratio_sigma_pct = 100*sqrt(mean((ratio - mean(ratio))^2)*n/(n-1))/mean(ratio)
let ravg_sigma_pct = 100*sqrt(mean((ravg - mean(ravg))^2)*n/(n-1))/mean(ravg)
let ich12_sigma_pct = 100*sqrt(mean((diff - mean(diff))^2)*n/(n-1))/mean(iavg)
let slope_sigma_pct = 100*sqrt(mean((slope - mean(slope))^2)*n/(n-1))/mean(slope)
let sink_sigma_pct = 100*sqrt(mean((sink - mean(sink))^2)*n/(n-1))/mean(sink)
let iavg_sigma_pct = 100*sqrt(mean((iavg - mean(iavg))^2)*n/(n-1))/mean(iavg)
if iref_sigma_pct lt 1e-4
  echo budget_mc: every copy is equal, so this run has no mismatch and gives no figures
else
  print iref_mean_ua ich1_mean_ua idis1_mean_ua icp_mean_ua ibc_mean_ua vos_mean_mv
  print iref_sigma_pct vos_sigma_mv vos_sigma_pct rstr_sigma_pct
  print ratio_sigma_pct ravg_sigma_pct ich12_sigma_pct slope_sigma_pct sink_sigma_pct iavg_sigma_pct
end

* capacitors at 1 MHz: C = imag(i/v)/(2 pi f); C_S/C, and one C of 2 units
* (a new plot: the vectors above are not seen from it)
ac lin 1 1meg 1meg
let n = 40
let cc = vector(n)
let cs = vector(n)
let k = 0
while k < n
  let j = k + 1
  set c = "$&j"
  let cc[k] = imag(i(v.xp{$c}.vc)/v(xp{$c}.a))
  let cs[k] = imag(i(v.xp{$c}.vs)/v(xp{$c}.a))
  let k = k + 1
end
let cratio = cs/cc
let c_mean_pf = 1e12*mean(cc)/(2*pi*1e6)
let cs_ratio_mean = mean(cratio)
let cs_ratio_sigma_pct = 100*sqrt(mean((cratio - mean(cratio))^2)*n/(n-1))/mean(cratio)
let c_sigma_pct = 100*sqrt(mean((cc - mean(cc))^2)*n/(n-1))/mean(cc)
if c_sigma_pct gt 1e-6
  print c_mean_pf cs_ratio_mean cs_ratio_sigma_pct c_sigma_pct
end
.endc
.end
