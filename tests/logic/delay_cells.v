// Timed models of the kit delay cells in mikosc_logic

// The kit's functional models give these cells no delay, which would take away
// the stretch that holds each phase latch's gate open. Defining the kit's guard
// first makes the kit file skip its own model of each cell listed here.

`timescale 1ns/1ps

`define SKY130_FD_SC_HD__CLKDLYBUF4S50_1_V

module sky130_fd_sc_hd__clkdlybuf4s50_1 (
  output X,
  input  A
);

  assign #0.4 X = A;

endmodule
