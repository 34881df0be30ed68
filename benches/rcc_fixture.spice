* rcc block fixture: the replica chopped comparator with the blocks that it needs to run,
* its two integrators, the current mirror and the logic with its timer, and no converter:
* the mirror's gate lines come from a bench reference of two mirror units, so the
* oscillator's frequency moves only with what happens in rcc. Same ports and inner node
* names as the mikosc fixture, so the whole-oscillator run script drives both.

* reference through 1 kOhm
vss vss 0 0
vvref vref_src 0 0.5
rvref vref_src vref 1k

* enable through 1 kOhm; en_src comes from the bench
ren en_src en 1k

* device under test; the trim lines end on the fixture's 1 kOhm sources
xdut vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk ibc rcc_core

* clock load: a kit buffer on its own supply
xclkload clk vss vss vdd_load vdd_load clk_out sky130_fd_sc_hd__buf_2
cclk_out clk_out vss 20f

.subckt rcc_core vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk ibc

* bench reference for the mirror: I_REF = 2.5 uA into two mirror units (L=20 W=3 under a
* L=1 W=6 cascode, as in the converter) wired as a diode at pg; the cascode line from a
* PMOS diode of the converter's size (L=20 W=2.8) at one unit current, 1.25 uA
iref pg vss 2.5u
xref_m ref_m pg vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=2 m=2
xref_c pg pc ref_m vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=2 m=2
ipc pc vss 1.25u
xpc pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=20 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18 nrd=0.104 nrs=0.104 sa=0 sb=0 sd=0
cref_pg pg vss 20f
cref_pc pc vss 20f

xmirror vdd vss en pg pc ich1 ich2 idis1 idis2 icp ibc park mirror

xinteg1 vdd vss ich1 idis1 vc1 chg1 chg1b dis1 dis1b rst1 rst1b park integ
xinteg2 vdd vss ich2 idis2 vc2 chg2 chg2b dis2 dis2b rst2 rst2b park integ

xrcc vdd vss en vc1 vc2 vref ibc icp ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb s r rcc

xlogic vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb
+ chg1 chg1b dis1 dis1b rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b clk
+ line tap_shr tap_margin tap_end tap_blank tap_arm en_dly back_now back ph_fb_n phb_fb_n mikosc_logic
xtimer vdd vss line tap_shr tap_margin tap_end tap_blank tap_arm en en_dly back_now back
+ ph phb ph_fb_n phb_fb_n mikosc_timer

* estimated wire loads of the top level, as in mikosc
cw_pg pg vss 10f
cw_pc pc vss 10f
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

.ends rcc_core
