// Timed model of mikosc_timer for the logic bench

// Each stage of the window line is an inertial delay, as an RC stage
// swallows a pulse shorter than its own delay. The times are those of the
// schematic at tt (timer_tran).

`timescale 1ns/1ps

module mikosc_timer (
  input  wire line,
  output wire tap_shr,
  output wire tap_margin,
  output wire tap_end,
  output wire tap_blank,
  output wire tap_arm,
  input  wire en,
  output wire en_dly,
  input  wire back_now,
  output wire back,
  input  wire ph,
  input  wire phb,
  output wire ph_fb_n,
  output wire phb_fb_n
);

  // Window line: taps at 0.88, 2.47, 4.25, 6.33 and 6.90 ns
  assign #0.88 tap_shr = line;
  assign #1.59 tap_margin = tap_shr;
  assign #1.78 tap_end = tap_margin;
  assign #2.08 tap_blank = tap_end;
  assign #0.57 tap_arm = tap_blank;

  // Hold stages: delayed rise, fast fall
  assign #(1.10, 0.30) en_dly = en;
  assign #(3.00, 0.40) back = back_now;

  // Phase feedback
  assign #0.86 ph_fb_n = ~ph;
  assign #0.89 phb_fb_n = ~phb;

endmodule
