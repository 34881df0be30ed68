// mikosc phase and chop sequencing logic

module mikosc_logic (
  input  logic en,
  input  logic s,
  input  logic r,
  output logic ph,
  output logic phb,
  output logic rw1,
  output logic rw1b,
  output logic rw2,
  output logic rw2b,
  output logic up,
  output logic upb,
  output logic pre,
  output logic preb,
  output logic shr,
  output logic shrb,
  output logic chg1,
  output logic chg1b,
  output logic dis1,
  output logic dis1b,
  output logic rst1,
  output logic rst1b,
  output logic chg2,
  output logic chg2b,
  output logic dis2,
  output logic dis2b,
  output logic rst2,
  output logic rst2b,
  output logic clk,
  output logic line,
  input  logic tap_shr,
  input  logic tap_margin,
  input  logic tap_end,
  input  logic tap_blank,
  input  logic tap_arm,
  input  logic en_dly,
  output logic back_now,
  input  logic back,
  input  logic ph_fb_n,
  input  logic phb_fb_n
);

  logic phase, rphase, phase_buf, rphase_buf, rphase_n, phase_ramp;
  logic sense_x, replica_x, sense_gate_n, replica_gate_n;
  logic sense_open_n, replica_open_n, sense_held_n, replica_held_n;
  logic window, listen, armed, idle, taken, taken_clear_n;
  logic en_late;
  logic shr_d, rst1_d, rst2_d, pre_d, rw1_d, rw2_d;
  logic up_n, chg1_n, chg2_n, dis1_n, dis2_n;
  logic ph_d, phb_d;

  // Events, taken by level
  // The sensing event is s away from the settled phase, the replica event is
  // r away from it too. Both go through the same cells to the same latch, so
  // the sensing path (s to up and chg) and the replica path (r to up) match.
  sky130_fd_sc_hd__xor2_1  u_sense_x   (.A(s), .B(rphase_buf), .X(sense_x));
  sky130_fd_sc_hd__xor2_1  u_replica_x (.A(r), .B(rphase_buf), .X(replica_x));
  sky130_fd_sc_hd__o21ai_1 u_sense_g   (.A1(sense_x), .A2(1'b0), .B1(armed), .Y(sense_open_n));
  sky130_fd_sc_hd__o21ai_1 u_replica_g (.A1(replica_x), .A2(back), .B1(listen), .Y(replica_open_n));

  // Each latch gate stays open one delay stage after its event has gone
  // The event goes as soon as the latch's output moves; closed then, the replica
  // latch at ff_hot fell back to its old state (its storage node had not yet
  // flipped) and took the event again 0.8 ns later, so the window closed twice and
  // the threshold loop took a false step. The gate opens at once through the and2
  // and closes only when the delayed copy has followed; both latches have the same
  // stretch, so the matched paths keep equal cells.
  sky130_fd_sc_hd__clkdlybuf4s50_1 u_sense_hold   (.A(sense_open_n), .X(sense_held_n));
  sky130_fd_sc_hd__clkdlybuf4s50_1 u_replica_hold (.A(replica_open_n), .X(replica_held_n));
  sky130_fd_sc_hd__and2_1 u_sense_gate   (.A(sense_open_n), .B(sense_held_n), .X(sense_gate_n));
  sky130_fd_sc_hd__and2_1 u_replica_gate (.A(replica_open_n), .B(replica_held_n), .X(replica_gate_n));

  // Phase and replica phase
  // Each latch is open while its event stands and one stretch stage after its
  // own output has moved: the data input does not change meanwhile, so no event
  // is lost to a short gate and every state has a way on.
  sky130_fd_sc_hd__dlrtn_1 u_phase  (.D(rphase_n), .GATE_N(sense_gate_n), .RESET_B(en), .Q(phase));
  sky130_fd_sc_hd__dlrtn_1 u_rphase (.D(phase_buf), .GATE_N(replica_gate_n), .RESET_B(en), .Q(rphase));
  sky130_fd_sc_hd__buf_1   u_phase_buf  (.A(phase), .X(phase_buf));
  sky130_fd_sc_hd__buf_1   u_rphase_buf (.A(rphase), .X(rphase_buf));

  // Load match: rphase drives five decode inputs besides its buffer, phase three
  (* keep *)
  sky130_fd_sc_hd__nand2_1 u_phase_load (.A(phase), .B(phase), .Y());

  assign rphase_n = ~rphase_buf;
  assign window = phase_buf ^ rphase_buf;

  // Window line
  // The RC stages of mikosc_timer delay the line by about 0.9, 2.5, 4.2, 6.3
  // and 6.9 ns at tt (taps shr, margin, end, blank, arm). The taps time the
  // blanking at the start of each window and the sequence after it: shr, the
  // reset of the finished integrator and the re-arming. While en is low the
  // line is full, so enable starts a sequence of its own and the phase
  // ignores the comparators until they are biased.
  assign line = window | ~en;

  // Listen to the replica only after the blanking
  // At the swap the replica output still shows the old phase for one
  // comparator delay after its ramp input is connected, up to 4.5 ns at half
  // bias; taken earlier, a replica that had not decided in the old phase
  // would end every later window at its start.
  assign listen = window & tap_blank;

  // Sensing again before the replica decided: close the window anyway
  // A bounce of s right after its edge must not close the window, so s has
  // to stay back at the old phase for about 3 ns (the timer's hold stage)
  // before it counts. A bounce restarts the hold.
  assign back_now = ~(s ^ rphase_buf);

  // Integrators follow the phase a margin later
  // The finished ramp goes on rising until the margin tap after the sensing
  // edge, so the replica's falling ramp starts that much further above V_TH
  // (4 mV a ns) than the comparators' offsets. The ramp that starts waits as
  // long, so the margin cancels in the period.
  sky130_fd_sc_hd__mux2_1 u_phase_ramp (.A0(rphase), .A1(phase), .S(tap_margin), .X(phase_ramp));

  // Switch decode on the matched paths, active low
  // xnor2 into inv_1 rises and falls with nearly equal delays, so up opens
  // and closes the window alike; chg of the ramp that starts and dis of the
  // ramp that ended take the ramp phase through the same pin of the same cell.
  sky130_fd_sc_hd__xnor2_1  u_up_n   (.A(phase), .B(rphase), .Y(up_n));
  sky130_fd_sc_hd__nand2b_1 u_chg1_n (.A_N(phase_ramp), .B(en_late), .Y(chg1_n));
  sky130_fd_sc_hd__nand2b_1 u_chg2_n (.A_N(1'b0), .B(phase_ramp), .Y(chg2_n));
  sky130_fd_sc_hd__nand2b_1 u_dis1_n (.A_N(rphase), .B(phase_ramp), .Y(dis1_n));
  sky130_fd_sc_hd__nand2b_1 u_dis2_n (.A_N(phase_ramp), .B(rphase), .Y(dis2_n));

  // Late enable: rises 1 ns after en, falls with it
  assign en_late = en & en_dly;

  // Share from the shr tap to the end tap after a window
  // A window lasts at least the blanking, so shr and the reset below last at
  // least that long too.
  assign shr_d = en & ~tap_shr & tap_end;

  // Re-arm once the line has emptied
  // Taps no further apart than the blanking cover every place that a window
  // can occupy in the line.
  assign idle = ~(window | tap_blank | tap_arm);
  assign armed = idle & en_late;

  // Reset the finished integrator until the end tap
  // While en is low both are held in reset; after enable integrator 1 ramps
  // and integrator 2 leaves reset as the first shr ends.
  assign rst1_d = ~en | (phase_buf & ~window & tap_end);
  assign rst2_d = ~en | (~phase_buf & ~window & tap_end);

  // Replica ramp switches
  // The ramp input of the new phase is connected to its falling ramp once the
  // old phase has fallen, before the other replica input reaches V_TH, so the
  // replica starts each window undecided whatever it held before. Each opens
  // as soon as the replica phase has followed.
  assign rw1_d = phase_buf & ~rphase_buf & ~phb;
  assign rw2_d = ~phase_buf & rphase_buf & ~ph;

  // Precharge drops on the sensing event itself, ahead of up
  // The latch keeps it low if s bounces before the phase latch has moved.
  assign taken_clear_n = en & ~window;
  sky130_fd_sc_hd__dlrtp_1 u_taken (.D(1'b1), .GATE(sense_x), .RESET_B(taken_clear_n), .Q(taken));
  assign pre_d = (armed & ~sense_x & ~taken) | ~en;

  // Non-overlapping chopper phases
  // Each phase rises only once the timer's RC stage has seen the other one
  // low, which keeps both phases low for more than 0.5 ns at the fastest
  // corner.
  assign ph_d = phase_buf & phb_fb_n;
  assign phb_d = ~phase_buf & ph_fb_n;
  sky130_fd_sc_hd__buf_2 u_ph  (.A(ph_d), .X(ph));
  sky130_fd_sc_hd__buf_2 u_phb (.A(phb_d), .X(phb));

  // Output drivers
  sky130_fd_sc_hd__buf_2 u_clk (.A(phase_buf), .X(clk));
  mikosc_logic_pair u_up   (.n(up_n),    .x(up),   .xb(upb));
  mikosc_logic_pair u_chg1 (.n(chg1_n),  .x(chg1), .xb(chg1b));
  mikosc_logic_pair u_chg2 (.n(chg2_n),  .x(chg2), .xb(chg2b));
  mikosc_logic_pair u_dis1 (.n(dis1_n),  .x(dis1), .xb(dis1b));
  mikosc_logic_pair u_dis2 (.n(dis2_n),  .x(dis2), .xb(dis2b));
  mikosc_logic_pair u_rst1 (.n(~rst1_d), .x(rst1), .xb(rst1b));
  mikosc_logic_pair u_rst2 (.n(~rst2_d), .x(rst2), .xb(rst2b));
  mikosc_logic_pair u_shr  (.n(~shr_d),  .x(shr),  .xb(shrb));
  mikosc_logic_pair u_pre  (.n(~pre_d),  .x(pre),  .xb(preb));
  mikosc_logic_pair u_rw1  (.n(~rw1_d),  .x(rw1),  .xb(rw1b));
  mikosc_logic_pair u_rw2  (.n(~rw2_d),  .x(rw2),  .xb(rw2b));

endmodule

// Switch control pair from an active-low node
// xb is the node itself and x comes through one inverter, about 40 ps later.
// Near the 0.5 V of the switched nodes the NMOS carries the current of each
// transmission gate, so x sets the switching instant. Each gate it drives is
// a few fF.
module mikosc_logic_pair (
  input  logic n,
  output logic x,
  output logic xb
);

  sky130_fd_sc_hd__inv_1 u_true (.A(n), .Y(x));
  assign xb = n;

endmodule
