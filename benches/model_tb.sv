// model bench: the timed model at one code, its frequency and its first clock edge
//
// en rises at 100 ns; the frequency is the mean over 16 periods after the first 4; the
// first edge is timed from en. Parameters are set by benches/model.tcl (-P).
// With SWEEP = 1 it steps the code from 0 to 127 instead (the datasheet's trim curve,
// scripts/datasheet.tcl), waits two periods after each step and averages the next four.

`timescale 1ns/1fs

module tb_mikosc_model;

  parameter real VREF = 0.5;
  parameter real I = 9.9e-6;
  parameter real C = 2.61e-12;
  parameter real STEP = 0.38;
  parameter real V_OFF = 0.0;
  parameter real T_DEL = 0.0;
  parameter real T_START = 1.5e-6;
  parameter int  CODE = 64;
  parameter real VREF_IN = 0.5;
  parameter real VDD_IN = 1.8;
  parameter int  SWEEP = 0;

  localparam int SKIP = 4;
  localparam int COUNT = 16;

  logic en = 1'b0;
  logic [6:0] trim = CODE[6:0];
  real vref = VREF_IN;
  real vdd = VDD_IN;
  wire clk;

  mikosc #(.VREF(VREF), .I(I), .C(C), .STEP(STEP), .V_OFF(V_OFF), .T_DEL(T_DEL),
           .T_START(T_START)) dut (.en(en), .trim(trim), .vref(vref), .vdd(vdd), .clk(clk));

  realtime t_en, rises[$];
  int count = 0;
  int unknowns = 0;

  always @(clk) if ($isunknown(clk)) unknowns++;
  always @(posedge clk) begin
    rises.push_back($realtime);
    count++;
  end

  realtime t0;

  initial if (SWEEP) begin
    #100 en = 1'b1;
    for (int code = 0; code < 128; code++) begin
      trim = code[6:0];
      repeat (2) @(posedge clk);
      t0 = $realtime;
      repeat (4) @(posedge clk);
      $display("code %0d f_mhz %.7f", code, 4.0e3 / ($realtime - t0));
    end
    $finish;
  end else begin
    #100 en = 1'b1;
    t_en = $realtime;
    wait (count == SKIP + COUNT + 1);
    if (unknowns > 0) begin
      $display("model_tb: %0d unknown clock levels", unknowns);
      $fatal(1);
    end
    $display("t_first_us = %.6f", (rises[0] - t_en) * 1.0e-3);
    $display("f_mhz = %.7f", 1.0e3 * COUNT / (rises[SKIP + COUNT] - rises[SKIP]));
    // held low while en is low
    en = 1'b0;
    #1;
    if (clk !== 1'b0) begin
      $display("model_tb: clk is %b with en low", clk);
      $fatal(1);
    end
    $finish;
  end

  initial begin
    #(SWEEP ? 1.0e8 : 1.0e6);
    $display("model_tb: no clock within 1 ms");
    $fatal(1);
  end

endmodule
