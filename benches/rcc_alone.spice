* rcc alone: bench stand-ins around the replica chopped comparator

* Stand-ins of the bench's own, none of them the project's blocks: two integrators on the
* kit's MIM units with mirror copies of bench references, the I/8 loop sink, a PMOS copy
* of the comparators' bias into ib, and a sequencer of kit logic cells that follows s and
* r. The sequencer keeps the logic's order of events: a window runs from a sensing edge
* to the replica edge that follows it, so the threshold advance is set by the replica's
* own delay.

.subckt rcc_alone vdd vss en vc1 vc2 vref ib s r
+ ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb

* comparators' bias: a PMOS copy of the bench reference ibc (parameter); L=2 W=8 as the
* mirror's units, so ib sees a long-channel output
iref_bias bias_g vss {ibc}
xbias_d bias_g bias_g vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xbias_o ib bias_g vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
cw_ib ib vss 8f

* I/8 loop sink: NMOS copy of a diode at an eighth of the ramp current iint (parameter);
* L=4 W=2 keeps it saturated down to about 0.2 V on C_S
isink_ref vdd sink_g {iint/8}
xsink_d sink_g sink_g vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsink_o icp sink_g vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
cw_icp icp vss 8f

* integrators
vdump dump vss 0.25
xint1 vdd vss vc1 chg1 chg1b dis1 dis1b rst1 dump integ_stand_in
xint2 vdd vss vc2 chg2 chg2b dis2 dis2b rst2 dump integ_stand_in

* device under test
xrcc vdd vss en vc1 vc2 vref ib icp ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb s r rcc
cw_s s vss 5f
cw_r r vss 5f

* sequencer
xseq vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb
+ chg1 chg1b dis1 dis1b rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b sequencer_stand_in

.ends rcc_alone

* integrator: 2 MIM units of 24.75 um as in integ, PMOS source and NMOS sink of iint (parameter, 10 uA
* in rcc_bias) from bench references (L=2 copies, as in rcc_loop), minimum-length NMOS
* switches of W=1 (the ramp stays under 0.7 V); the reset switch is W=10 to empty C in
* the 4 ns from r to the last tap at every corner; 20 fF of wire on vc
.subckt integ_stand_in vdd vss vc chg chgb dis disb rst dump
iref_p pg vss {iint}
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xpo ps pg vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
iref_n vdd ng {iint}
xnd ng ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xno ns ng vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsc ps chg vc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xscd ps chgb dump vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsd ns dis vc vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsdd ns disb dump vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xsr vc rst vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=11.58 ps=23.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0
xc1 vc vss sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1
xc2 vc vss sky130_fd_pr__cap_mim_m3_1 W=24.75 L=24.75 MF=1
cw_vc vc vss 20f
.ends integ_stand_in

* Sequencer of kit cells, all from s and r: phase B while s is high; a window from each
* sensing edge until r follows it (up = s xor r); the finished ramp falls from the margin
* delay after the sensing edge until r; shr from tap 1 to tap 5 after r, the finished
* ramp reset until tap 8, and pre from tap 8 until the next sensing edge (about 0.5 ns a
* tap at tt). Delays are chains of dlygate4sd3, gates the smallest kit cells.
.subckt sequencer_stand_in vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb
+ chg1 chg1b dis1 dis1b rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b

* events, held off while en is low
xen_n en vss vss vdd vdd en_n sky130_fd_sc_hd__inv_1
xs_g s en vss vss vdd vdd sg sky130_fd_sc_hd__and2_1
xr_g r en vss vss vdd vdd rg sky130_fd_sc_hd__and2_1
xs_n sg vss vss vdd vdd sn sky130_fd_sc_hd__inv_1
xr_n rg vss vss vdd vdd rn sky130_fd_sc_hd__inv_1

* non-overlapping phases, one delay stage apart
xs_d1 sg vss vss vdd vdd s_d1 sky130_fd_sc_hd__dlygate4sd3_1
xph s_d1 sg vss vss vdd vdd ph sky130_fd_sc_hd__and2_1
xphb s_d1 sg vss vss vdd vdd phb sky130_fd_sc_hd__nor2_1

* window
xup_n sg rg vss vss vdd vdd upb sky130_fd_sc_hd__xnor2_1
xup upb vss vss vdd vdd up sky130_fd_sc_hd__inv_1

* replica ramp switches, each once the old phase has fallen
xrw1 sn rg phb vss vss vdd vdd rw1 sky130_fd_sc_hd__nor3_1
xrw1b rw1 vss vss vdd vdd rw1b sky130_fd_sc_hd__inv_1
xrw2 sg rn ph vss vss vdd vdd rw2 sky130_fd_sc_hd__nor3_1
xrw2b rw2 vss vss vdd vdd rw2b sky130_fd_sc_hd__inv_1

* margin: the integrators follow the phase four stages later
xs_d2 s_d1 vss vss vdd vdd s_d2 sky130_fd_sc_hd__dlygate4sd3_1
xs_d3 s_d2 vss vss vdd vdd s_d3 sky130_fd_sc_hd__dlygate4sd3_1
xs_d4 s_d3 vss vss vdd vdd sm sky130_fd_sc_hd__dlygate4sd3_1
xsm_n sm vss vss vdd vdd sm_n sky130_fd_sc_hd__inv_1
xchg1 sm en_n vss vss vdd vdd chg1 sky130_fd_sc_hd__nor2_1
xchg1b chg1 vss vss vdd vdd chg1b sky130_fd_sc_hd__inv_1
xchg2 sm vss vss vdd vdd chg2 sky130_fd_sc_hd__buf_1
xchg2b chg2 vss vss vdd vdd chg2b sky130_fd_sc_hd__inv_1
xdis1 sm_n rg vss vss vdd vdd dis1 sky130_fd_sc_hd__nor2_1
xdis1b dis1 vss vss vdd vdd dis1b sky130_fd_sc_hd__inv_1
xdis2 sm rn vss vss vdd vdd dis2 sky130_fd_sc_hd__nor2_1
xdis2b dis2 vss vss vdd vdd dis2b sky130_fd_sc_hd__inv_1

* replica edge taps
xr_d1 rg vss vss vdd vdd r_d1 sky130_fd_sc_hd__dlygate4sd3_1
xr_d2 r_d1 vss vss vdd vdd r_d2 sky130_fd_sc_hd__dlygate4sd3_1
xr_d3 r_d2 vss vss vdd vdd r_d3 sky130_fd_sc_hd__dlygate4sd3_1
xr_d4 r_d3 vss vss vdd vdd r_d4 sky130_fd_sc_hd__dlygate4sd3_1
xr_d5 r_d4 vss vss vdd vdd r_d5 sky130_fd_sc_hd__dlygate4sd3_1
xr_d6 r_d5 vss vss vdd vdd r_d6 sky130_fd_sc_hd__dlygate4sd3_1
xr_d7 r_d6 vss vss vdd vdd r_d7 sky130_fd_sc_hd__dlygate4sd3_1
xr_d8 r_d7 vss vss vdd vdd r_d8 sky130_fd_sc_hd__dlygate4sd3_1

* share from tap 1 to tap 5
xshrb r_d1 r_d5 vss vss vdd vdd shrb sky130_fd_sc_hd__xnor2_1
xshr shrb vss vss vdd vdd shr sky130_fd_sc_hd__inv_1

* reset of the finished ramp from r to tap 8; both held while en is low
xrst1_e r_d8 rg vss vss vdd vdd rst1_e sky130_fd_sc_hd__and2b_1
xrst2_e rg r_d8 vss vss vdd vdd rst2_e sky130_fd_sc_hd__and2b_1
xrst1 rst1_e en_n vss vss vdd vdd rst1 sky130_fd_sc_hd__or2_1
xrst1b rst1 vss vss vdd vdd rst1b sky130_fd_sc_hd__inv_1
xrst2 rst2_e en_n vss vss vdd vdd rst2 sky130_fd_sc_hd__or2_1
xrst2b rst2 vss vss vdd vdd rst2b sky130_fd_sc_hd__inv_1

* precharge from tap 8 until the next sensing edge; high while en is low
xquiet rg r_d8 vss vss vdd vdd quiet sky130_fd_sc_hd__xnor2_1
xpre_e upb quiet vss vss vdd vdd pre_e sky130_fd_sc_hd__and2_1
xpre pre_e en_n vss vss vdd vdd pre sky130_fd_sc_hd__or2_1
xpreb pre vss vss vdd vdd preb sky130_fd_sc_hd__inv_1

.ends sequencer_stand_in
