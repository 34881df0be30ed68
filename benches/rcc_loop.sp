rcc_loop: threshold-advance loop of rcc with two integrator ramps

* timing: half-period, measurement window, enable, and the margin tap after a sensing edge,
* where the integrators switch (the logic's order at tt)
.param th=119n p=36n ten=20n t1={ten+th} tr=200p tm=4.8n

* supplies, reference and bias
vsup vdd 0 {vdd}
vvref vref_src 0 0.5
rvref vref_src vref 1k
ibias vdd ib 5u

* I/8 sink: NMOS copy of a 1.25 uA diode
isinkref vdd nsink 1.25u
xsinkd nsink nsink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsink icp_m nsink 0 0 sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
vicp icp icp_m 0

* integrator stand-in: 2 MIM units of 24.75 um as in integ, PMOS source and NMOS sink of 10 uA
.subckt integ_tb vdd vc chg chgb dis disb rst dump
irefp pg 0 10u
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xpo ps pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
irefn vdd ng 10u
xnd ng ng 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xno ns ng 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsc ps chg vc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xscd ps chgb dump 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsd ns dis vc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsdd ns disb dump 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsr vc rst 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xc1 vc 0 sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1
xc2 vc 0 sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1
.ends
vdump dump 0 0.25
xint1 vdd vc1 chg1 chg1b dis1 dis1b rst1 dump integ_tb
xint2 vdd vc2 chg2 chg2b dis2 dis2b rst2 dump integ_tb

* control lines: 1 kOhm sources with 200 ps edges, in the switch order of one half-period
* (sensing edge at t1 + k*th; up for p; the replica ramp switch of the new phase
* once the old phase has fallen; shr 1 ns after up; pre 1 ns after shr)
ven en_s 0 pulse(0 {vdd} {ten} {tr} {tr} 10u 20u)
vpre pre_s 0 pulse({vdd} 0 {t1} {tr} {tr} {p+12.3n} {th})
vpreb preb_s 0 pulse(0 {vdd} {t1} {tr} {tr} {p+12.3n} {th})
vup up_s 0 pulse(0 {vdd} {t1+0.3n} {tr} {tr} {p} {th})
vupb upb_s 0 pulse({vdd} 0 {t1+0.3n} {tr} {tr} {p} {th})
vrw1 rw1_s 0 pulse(0 {vdd} {t1+0.7n} {tr} {tr} {p-0.4n} {2*th})
vrw1b rw1b_s 0 pulse({vdd} 0 {t1+0.7n} {tr} {tr} {p-0.4n} {2*th})
vrw2 rw2_s 0 pulse(0 {vdd} {t1+th+0.7n} {tr} {tr} {p-0.4n} {2*th})
vrw2b rw2b_s 0 pulse({vdd} 0 {t1+th+0.7n} {tr} {tr} {p-0.4n} {2*th})
vshr shr_s 0 pulse(0 {vdd} {t1+p+1.3n} {tr} {tr} 10n {th})
vshrb shrb_s 0 pulse({vdd} 0 {t1+p+1.3n} {tr} {tr} 10n {th})
vph ph_s 0 pulse(0 {vdd} {t1+1n} {tr} {tr} {th-0.5n} {2*th})
vphb phb_s 0 pulse({vdd} 0 {t1+0.5n} {tr} {tr} {th+0.5n} {2*th})
rin1 en_s en 1k
rin2 pre_s pre 1k
rin3 preb_s preb 1k
rin4 up_s up 1k
rin5 upb_s upb 1k
rin6 rw1_s rw1 1k
rin7 rw1b_s rw1b 1k
rin12 rw2_s rw2 1k
rin13 rw2b_s rw2b 1k
rin8 shr_s shr 1k
rin9 shrb_s shrb 1k
rin10 ph_s ph 1k
rin11 phb_s phb 1k

* integrator controls: 1 ramps in phase A, 2 in phase B; reset from the replica edge to shr's end
vchg1 chg1 0 pulse(0 {vdd} {ten+tm} {tr} {tr} {th} {2*th})
vchg1b chg1b 0 pulse({vdd} 0 {ten+tm} {tr} {tr} {th} {2*th})
vdis1 dis1 0 pulse(0 {vdd} {t1+tm} {tr} {tr} {p+0.1n-tm} {2*th})
vdis1b dis1b 0 pulse({vdd} 0 {t1+tm} {tr} {tr} {p+0.1n-tm} {2*th})
vrst1a rst1 rst1x pulse(0 {vdd} {t1+p+0.3n} {tr} {tr} 11n {2*th})
vrst1b rst1x 0 pwl(0 {vdd} {ten} {vdd} {ten+tr} 0)
vchg2 chg2 0 pulse(0 {vdd} {t1+tm} {tr} {tr} {th} {2*th})
vchg2b chg2b 0 pulse({vdd} 0 {t1+tm} {tr} {tr} {th} {2*th})
vdis2 dis2 0 pulse(0 {vdd} {t1+th+tm} {tr} {tr} {p+0.1n-tm} {2*th})
vdis2b dis2b 0 pulse({vdd} 0 {t1+th+tm} {tr} {tr} {p+0.1n-tm} {2*th})
vrst2a rst2 rst2x pulse(0 {vdd} {t1+th+p+0.3n} {tr} {tr} 11n {2*th})
vrst2b rst2x 0 pwl(0 {vdd} {ten+12n} {vdd} {ten+12n+tr} 0)

* device under test; s and r drive one kit inverter each (the logic's input)
xdut vdd 0 en vc1 vc2 vref ib icp ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb s r rcc
xls_n ls s 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
xls_p ls s vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xlr_n lr r 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88 nrd=0.45 nrs=0.45 sa=0 sb=0 sd=0
xlr_p lr r vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.save v(vdd) v(vref) v(xdut.vth) v(xdut.cs) v(vc1) v(vc2) v(s) v(r) v(up) v(shr) i(vicp)
.tran 20p 1.8u

.control
set num_threads=1

* place the sensing edges on the ramps: the capacitor corner moves the ramps, so a first
* run finds the half-period that puts edge 12 4.5 ns after its ramp crosses V_TH, as the
* sensing comparator and the logic do at tt
run
let tw0 = 20n + 12*119n - 40n
meas tran tcross0 when v(vc2)=v(xdut.vth) rise=1 td=tw0
let lead0 = 20n + 12*119n - tcross0
let th_new = 119n - lead0 + 4.5n
set th_kept = "$&th_new"
alterparam th = $th_kept
reset
run
let thalf = $th_kept
let vmid = 0.5*v(vdd)[0]

* sensing edges 11 (ta, end of a vc1 ramp) and 12 (tb, vc2)
let ta = 20n + 11*thalf
let tb = ta + thalf
let tc = tb + thalf
let tw = ta - 30n
let tw2 = tb - 30n

* decisions near edge 9 (vc1) and edge 10 (vc2)
meas tran tcs9 when v(vc1)=v(xdut.vth) rise=1 td=tw
meas tran ts9 when v(s)=vmid rise=1 td=tw
meas tran tcr9 when v(vc1)=v(xdut.vth) fall=1 td=ta
meas tran tr9 when v(r)=vmid rise=1 td=ta
meas tran tcs10 when v(vc2)=v(xdut.vth) rise=1 td=tw2
meas tran ts10 when v(s)=vmid fall=1 td=tw2
meas tran tcr10 when v(vc2)=v(xdut.vth) fall=1 td=tb
meas tran tr10 when v(r)=vmid fall=1 td=tb
let a1 = tcs9 - 2n
let a2 = tcr9 - 2n
let a3 = tcs10 - 2n
let a4 = tcr10 - 2n
meas tran pp1 pp v(xdut.vth) from=a1 to=ts9
meas tran pp2 pp v(xdut.vth) from=a2 to=tr9
meas tran pp3 pp v(xdut.vth) from=a3 to=ts10
meas tran pp4 pp v(xdut.vth) from=a4 to=tr10

* window, sink current and C_S drop in half-period 12 (unit MIM at typical: 0.6258 pF)
let unit_c = 0.6258e-12
meas tran tup_r when v(up)=vmid rise=1 td=tw2
meas tran tup_f when v(up)=vmid fall=1 td=tw2
meas tran isink avg i(vicp) from=tup_r to=tup_f
meas tran vcs_a find v(xdut.cs) at=tup_r
meas tran vcs_b find v(xdut.cs) at=tup_f
meas tran vref_v avg v(vref) from=ta to=tc

* threshold just before shr, and between two shares
meas tran tshr9_f when v(shr)=vmid fall=1 td=ta
meas tran tshr10_r when v(shr)=vmid rise=1 td=tb
meas tran tshr10_f when v(shr)=vmid fall=1 td=tb
meas tran tshr11_r when v(shr)=vmid rise=1 td=tc
let b1 = tshr9_f + 2n
let b2 = tshr10_r - 0.5n
let b3 = tshr10_f + 2n
let b4 = tshr11_r - 0.5n
meas tran vth_b1 find v(xdut.vth) at=b1
meas tran vth_b2 find v(xdut.vth) at=b2
meas tran vth_b3 find v(xdut.vth) at=b3
meas tran vth_b4 find v(xdut.vth) at=b4

* figures
let p_ns = (tup_f - tup_r)*1e9
let isink_ua = isink*1e6
let dv_cs_mv = (vcs_a - vcs_b)*1e3
let cs_pf = isink*(tup_f - tup_r)/(vcs_a - vcs_b)*1e12
let dv_formula_mv = isink*(tup_f - tup_r)/unit_c*1e3
let vth_v = vth_b2
let dv_th_mv = (vref_v - vth_b2)*1e3
let dv_err_mv = dv_th_mv - dv_cs_mv
let vth_still_mv = 1e3*(pp1*(pp1 ge pp2) + pp2*(pp1 lt pp2))
let vth_still2_mv = 1e3*(pp3*(pp3 ge pp4) + pp4*(pp3 lt pp4))
let q_cl_a_fc = (vth_b2 - vth_b1)*cs_pf*1e3
let q_cl_b_fc = (vth_b4 - vth_b3)*cs_pf*1e3
let th_ns = thalf*1e9
let dt_half_a_pct = 100*q_cl_a_fc*1e-15/10u/thalf
let dt_half_b_pct = 100*q_cl_b_fc*1e-15/10u/thalf
let td_sense_rise_ns = (ts9 - tcs9)*1e9
let td_sense_fall_ns = (ts10 - tcs10)*1e9
let td_rep_rise_ns = (tr9 - tcr9)*1e9
let td_rep_fall_ns = (tr10 - tcr10)*1e9
print th_ns p_ns isink_ua cs_pf dv_cs_mv dv_formula_mv vth_v dv_th_mv dv_err_mv
print vth_still_mv vth_still2_mv q_cl_a_fc q_cl_b_fc dt_half_a_pct dt_half_b_pct
print td_sense_rise_ns td_sense_fall_ns td_rep_rise_ns td_rep_fall_ns

* replica state at the end of the blanking (7.9 ns into the windows after edges 11 and
* 12) and just before their ends: it must start undecided and end decided in both phases
* (4 of 4), as drawn, with the replica's input pair shifted by 10 mV either way, and by
* 26 mV either way (four sigma of both comparators' offsets together at tt, comp_mc);
* times and levels are kept as strings across runs
let t_a0 = ta + 7.9n
let t_a1 = ta + 35.8n
let t_b0 = tb + 7.9n
let t_b1 = tb + 35.8n
set ta0 = "$&t_a0"
set ta1 = "$&t_a1"
set tb0 = "$&t_b0"
set tb1 = "$&t_b1"
set mid = "$&vmid"
let vt_pair = @m.xdut.xreplica.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto]
set vt0 = "$&vt_pair"
meas tran ra0 find v(r) at=$ta0
meas tran ra1 find v(r) at=$ta1
meas tran rb0 find v(r) at=$tb0
meas tran rb1 find v(r) at=$tb1
let replica_ok = (ra0 lt $mid) + (ra1 gt $mid) + (rb0 gt $mid) + (rb1 lt $mid)
print replica_ok
foreach shift 0.01 -0.01 0.026 -0.026
  let vt_new = $vt0 + $shift
  alter @m.xdut.xreplica.xm1.msky130_fd_pr__pfet_01v8_lvt[delvto] = $&vt_new
  run
  meas tran ra0 find v(r) at=$ta0
  meas tran ra1 find v(r) at=$ta1
  meas tran rb0 find v(r) at=$tb0
  meas tran rb1 find v(r) at=$tb1
  let ok = (ra0 lt $mid) + (ra1 gt $mid) + (rb0 gt $mid) + (rb1 lt $mid)
  if $shift eq 0.01
    let replica_ok_pos = ok
    print replica_ok_pos
  end
  if $shift eq -0.01
    let replica_ok_neg = ok
    print replica_ok_neg
  end
  if $shift eq 0.026
    let replica_ok_pos4 = ok
    print replica_ok_pos4
  end
  if $shift eq -0.026
    let replica_ok_neg4 = ok
    print replica_ok_neg4
  end
end
.endc
.end
