* mikosc top level

.subckt mikosc vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk ibc

* reference current and its copies
xv2i vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 pg pc v2i
xmirror vdd vss en pg pc ich1 ich2 idis1 idis2 icp ibc park mirror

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

* wire estimates between blocks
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

.ends mikosc
