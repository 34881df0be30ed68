# Keep the matched event paths as synthesised

# The sensing and replica paths, their load match and the switch drivers
# must keep equal cells, so the flow may not resize, buffer or remove them.
set matched {
    u_sense_x u_replica_x u_sense_g u_replica_g
    u_sense_hold u_replica_hold u_sense_gate u_replica_gate
    u_phase u_rphase u_phase_buf u_rphase_buf u_phase_load u_phase_ramp
    u_up_n u_chg1_n u_chg2_n u_dis1_n u_dis2_n
    u_up.u_true u_chg1.u_true u_chg2.u_true u_dis1.u_true u_dis2.u_true
}
foreach name $matched {
    set_dont_touch [get_cells $name]
}
