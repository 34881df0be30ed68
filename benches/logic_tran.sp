mikosc_logic transient: path delays, shr width, phase gap and supply current

* Supplies
vdd_src vdd 0 {vdd}
vss_src vss 0 0

* Enable, sensing and replica comparator outputs through 1 kOhm, 200 ps edges
* Half-periods of 125 ns, replica edges 12 ns after the sensing edges
ven en_drv 0 pwl(0 0 5n 0 5.2n {vdd})
vs s_drv 0 pwl(0 0 150n 0 150.2n {vdd} 275n {vdd} 275.2n 0 400n 0 400.2n {vdd} 525n {vdd} 525.2n 0)
vr r_drv 0 pwl(0 0 162n 0 162.2n {vdd} 287n {vdd} 287.2n 0 412n 0 412.2n {vdd} 537n {vdd} 537.2n 0)
ren en_drv en 1k
rs s_drv s 1k
rr r_drv r 1k

xdut vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb chg1 chg1b dis1 dis1b
+ rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b clk
+ line tap_shr tap_margin tap_end tap_blank tap_arm en_dly back_now back ph_fb_n phb_fb_n mikosc_logic
xtimer vdd vss line tap_shr tap_margin tap_end tap_blank tap_arm en en_dly back_now back
+ ph phb ph_fb_n phb_fb_n mikosc_timer
cw_line line 0 3f
cw_back_now back_now 0 3f

* Switch gate loads
cph ph 0 5f
cphb phb 0 5f
crw1 rw1 0 5f
crw1b rw1b 0 5f
crw2 rw2 0 5f
crw2b rw2b 0 5f
cup up 0 5f
cupb upb 0 5f
cpre pre 0 5f
cpreb preb 0 5f
cshr shr 0 5f
cshrb shrb 0 5f
cchg1 chg1 0 5f
cchg1b chg1b 0 5f
cdis1 dis1 0 5f
cdis1b dis1b 0 5f
crst1 rst1 0 5f
crst1b rst1b 0 5f
cchg2 chg2 0 5f
cchg2b chg2b 0 5f
cdis2 dis2 0 5f
cdis2b dis2b 0 5f
crst2 rst2 0 5f
crst2b rst2b 0 5f

* Clock into a kit buffer
xclk clk vss vss vdd vdd clk_out sky130_fd_sc_hd__buf_2
cclk clk_out 0 5f

.save v(vdd) v(s) v(r) v(ph) v(phb) v(up) v(shr) v(chg1) v(chg2) v(dis1) v(dis2) i(vdd_src)

.control
set num_threads=1
tran 0.1n 600n
let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10

* Sensing edge to the rising chg of the ramp that starts, both phases
meas tran s_chg_ab trig v(s) val=$&half rise=1 td=390n targ v(chg2) val=$&half rise=1 td=390n
meas tran s_chg_ba trig v(s) val=$&half fall=1 td=515n targ v(chg1) val=$&half rise=1 td=515n

* Sensing edge to the rising dis of the ramp that ended, and to the rise of up
meas tran s_dis_ab trig v(s) val=$&half rise=1 td=390n targ v(dis1) val=$&half rise=1 td=390n
meas tran s_dis_ba trig v(s) val=$&half fall=1 td=515n targ v(dis2) val=$&half rise=1 td=515n
meas tran s_up_ab trig v(s) val=$&half rise=1 td=390n targ v(up) val=$&half rise=1 td=390n
meas tran s_up_ba trig v(s) val=$&half fall=1 td=515n targ v(up) val=$&half rise=1 td=515n

* Replica edge to the fall of up, both phases
meas tran r_up_ab trig v(r) val=$&half rise=1 td=405n targ v(up) val=$&half fall=1 td=405n
meas tran r_up_ba trig v(r) val=$&half fall=1 td=530n targ v(up) val=$&half fall=1 td=530n

* shr width
meas tran shr_width trig v(shr) val=$&half rise=1 td=405n targ v(shr) val=$&half fall=1 td=405n

* Phase gap, both below a tenth of the supply
meas tran gap_ab trig v(phb) val=$&tenth fall=1 td=395n targ v(ph) val=$&tenth rise=1 td=395n
meas tran gap_ba trig v(ph) val=$&tenth fall=1 td=520n targ v(phb) val=$&tenth rise=1 td=520n

* Supply current over one full period
meas tran idd_avg avg i(vdd_src) from=300n to=550n

let t_s_chg_ns = 1e9 * (s_chg_ab + s_chg_ba) / 2
let t_s_dis_ns = 1e9 * (s_dis_ab + s_dis_ba) / 2
let t_s_up_ns = 1e9 * (s_up_ab + s_up_ba) / 2
let t_r_up_ns = 1e9 * (r_up_ab + r_up_ba) / 2
let dt_path_ns = abs(t_s_chg_ns - t_s_dis_ns)
let dt_window_ns = abs(t_r_up_ns - t_s_up_ns)
let shr_ns = 1e9 * shr_width
let nonoverlap_ns = 1e9 * (gap_ab + gap_ba - abs(gap_ab - gap_ba)) / 2
let idd_ua = -1e6 * idd_avg
print t_s_chg_ns t_s_dis_ns t_s_up_ns t_r_up_ns dt_path_ns dt_window_ns shr_ns nonoverlap_ns idd_ua
.endc

.end
