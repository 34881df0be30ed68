* core alone: the decision core of mikosc (rcc, the logic and its timer) with both
* integrators, fed by bench references in place of the converter and the mirror
* The model bench runs it to find C, the comparators' delays and the charges that reach
* the ramps and the threshold, from the levels and edges of its last periods. The
* instances and nodes carry the names of the top level (xrcc, xlogic, xtimer, vc1, vc2),
* so that oscsim::preset_ic presets it alike.
* Parameters: iint (ramp current), ibc (comparators' bias) and vpark (the voltage of the
* mirror's park node), each from the model bench's converter run at the same corner.
.subckt core_alone vdd vss en vref s r clk

* bench references: a PMOS copy of iint into each integrator's charge input, an NMOS
* copy into each discharge input, an NMOS copy of iint/8 into the loop's sink input and
* a PMOS copy of ibc into the comparators' bias. L=2 W=8 PMOS and L=2 W=2 NMOS as in the
* stand-ins of rcc_alone, so each output stays saturated over the ramps' 0 to 0.6 V.
iref_p pref vss {iint}
xpd pref pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xpo1 ich1m pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xpo2 ich2m pref vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
* ammeters of the integrators' charge currents
vich1 ich1m ich1 0
vich2 ich2m ich2 0
iref_n vdd nref {iint}
xnd nref nref vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xno1 idis1 nref vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xno2 idis2 nref vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* I/8 sink: L=4 W=2 keeps it saturated down to about 0.2 V on C_S
isink_ref vdd sink_g {iint/8}
xsink_d sink_g sink_g vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xsink_o icpm sink_g vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
* ammeter of the loop's sink current
vicp icp icpm 0
iref_bias bias_g vss {ibc}
xbias_d bias_g bias_g vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
xbias_o ibc bias_g vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0
* the mirror's park node, where the idle discharge current goes
vpark park vss {vpark}

* integrators
xinteg1 vdd vss ich1 idis1 vc1 chg1 chg1b dis1 dis1b rst1 rst1b park integ
xinteg2 vdd vss ich2 idis2 vc2 chg2 chg2b dis2 dis2b rst2 rst2b park integ

* replica chopped comparator
xrcc vdd vss en vc1 vc2 vref ibc icp ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb s r rcc

* sequencing and its RC timer
xlogic vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb
+ chg1 chg1b dis1 dis1b rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b clk
+ line tap_shr tap_margin tap_end tap_blank tap_arm en_dly back_now back ph_fb_n phb_fb_n mikosc_logic
xtimer vdd vss line tap_shr tap_margin tap_end tap_blank tap_arm en en_dly back_now back
+ ph phb ph_fb_n phb_fb_n mikosc_timer

* wire estimates between blocks, as in the top level
cw_ich1 ich1 vss 8f
cw_ich2 ich2 vss 8f
cw_idis1 idis1 vss 8f
cw_idis2 idis2 vss 8f
cw_park park vss 10f
cw_icp icp vss 8f
cw_ibc ibc vss 8f
cw_s s vss 5f
cw_r r vss 5f
cw_clk clk vss 5f
cw_line line vss 3f
cw_back_now back_now vss 3f

.ends core_alone
