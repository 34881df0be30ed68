mikosc_timer transient: tap delays of the window line, hold stages and phase feedback

* Supplies
vdd_src vdd 0 {vdd}
vss_src vss 0 0

* Inputs from kit cells, as in the logic, fed by 100 ps edges
* The line carries a 15 ns window, the hold inputs a 10 ns high level
vline line_drv 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd})
vback back_drv 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
ven en_drv 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vph ph_drv 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd} 20.1n 0)
xline line_drv line_drv vss vss vdd vdd line sky130_fd_sc_hd__nand2_1
xback back_drv vss vss vdd vdd back_now sky130_fd_sc_hd__inv_1
xen en_drv vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xph ph_drv vss vss vdd vdd ph sky130_fd_sc_hd__buf_2
xphb ph vss vss vdd vdd phb sky130_fd_sc_hd__inv_1

xdut vdd vss line tap_shr tap_margin tap_end tap_blank tap_arm en en_dly back_now back
+ ph phb ph_fb_n phb_fb_n mikosc_timer

* Logic inputs behind each output: one kit gate input each
xl1 tap_shr vss vss vdd vdd o1 sky130_fd_sc_hd__inv_1
xl2 tap_margin vss vss vdd vdd o2 sky130_fd_sc_hd__inv_1
xl3 tap_end vss vss vdd vdd o3 sky130_fd_sc_hd__inv_1
xl4 tap_blank vss vss vdd vdd o4 sky130_fd_sc_hd__inv_1
xl5 tap_arm vss vss vdd vdd o5 sky130_fd_sc_hd__inv_1
xl6 en_dly vss vss vdd vdd o6 sky130_fd_sc_hd__inv_1
xl7 back vss vss vdd vdd o7 sky130_fd_sc_hd__inv_1
xl8 ph_fb_n vss vss vdd vdd o8 sky130_fd_sc_hd__inv_1
xl9 phb_fb_n vss vss vdd vdd o9 sky130_fd_sc_hd__inv_1

.save v(vdd) v(line) v(tap_shr) v(tap_margin) v(tap_end) v(tap_blank) v(tap_arm) v(en) v(en_dly)
+ v(back_now) v(back) v(ph) v(phb) v(ph_fb_n) v(phb_fb_n) i(vdd_src)

.control
set num_threads=1
tran 10p 40n
let half = v(vdd)[0] / 2

* Window line, from the line's edge to each tap, rising and falling
meas tran shr_r trig v(line) val=$&half rise=1 targ v(tap_shr) val=$&half rise=1
meas tran margin_r trig v(line) val=$&half rise=1 targ v(tap_margin) val=$&half rise=1
meas tran end_r trig v(line) val=$&half rise=1 targ v(tap_end) val=$&half rise=1
meas tran blank_r trig v(line) val=$&half rise=1 targ v(tap_blank) val=$&half rise=1
meas tran arm_r trig v(line) val=$&half rise=1 targ v(tap_arm) val=$&half rise=1
meas tran shr_f trig v(line) val=$&half fall=1 targ v(tap_shr) val=$&half fall=1
meas tran margin_f trig v(line) val=$&half fall=1 targ v(tap_margin) val=$&half fall=1
meas tran end_f trig v(line) val=$&half fall=1 targ v(tap_end) val=$&half fall=1
meas tran blank_f trig v(line) val=$&half fall=1 targ v(tap_blank) val=$&half fall=1
meas tran arm_f trig v(line) val=$&half fall=1 targ v(tap_arm) val=$&half fall=1

* Hold stages: delayed rise, fast fall
meas tran back_r trig v(back_now) val=$&half rise=1 targ v(back) val=$&half rise=1
meas tran back_f trig v(back_now) val=$&half fall=1 targ v(back) val=$&half fall=1
meas tran en_r trig v(en) val=$&half rise=1 targ v(en_dly) val=$&half rise=1

* Phase feedback, the edge that opens the other phase
meas tran ph_f trig v(ph) val=$&half fall=1 targ v(ph_fb_n) val=$&half rise=1
meas tran phb_f trig v(phb) val=$&half fall=1 targ v(phb_fb_n) val=$&half rise=1

let shr_ns = 1e9 * shr_r
let margin_ns = 1e9 * margin_r
let end_ns = 1e9 * end_r
let blank_ns = 1e9 * blank_r
let arm_ns = 1e9 * arm_r
let shr_fall_ns = 1e9 * shr_f
let margin_fall_ns = 1e9 * margin_f
let end_fall_ns = 1e9 * end_f
let blank_fall_ns = 1e9 * blank_f
let arm_fall_ns = 1e9 * arm_f
let back_ns = 1e9 * back_r
let back_reset_ns = 1e9 * back_f
let en_dly_ns = 1e9 * en_r
let feedback_ns = 1e9 * (ph_f + phb_f - abs(ph_f - phb_f)) / 2
print shr_ns margin_ns end_ns blank_ns arm_ns shr_fall_ns margin_fall_ns end_fall_ns blank_fall_ns arm_fall_ns
print back_ns back_reset_ns en_dly_ns feedback_ns
.endc

.end
