// mikosc timed model: the trimmed relaxation oscillator as its period equation
//
// Each half-period of clk is
//
//     T_half = (vref + V_OFF) * C / I(code) + T_DEL
//     I(code) = I * (vref / VREF) * (1 + STEP/100)^(code - 64)
//
// the time the integrator's ramp takes to reach the threshold at vref, plus the residual
// of the comparators' delay and the charges that reach the ramps and the threshold. The
// current follows I_REF = vref / R(code): the trim string's segments are a geometric
// series, so the current rises by STEP % a code, and vref cancels from vref * C / I.
// clk starts T_START after en rises, low first, and is held low while en is low.
//
// Parameters for a corner come from block runs of that corner (benches/model.tcl writes
// them, model_params.txt in each run's folder); the defaults are those of the schematic
// at tt. The supply is an input only to stop the clock below VDD_MIN (clk is x there):
// the frequency's small supply dependence (row 5 of the specification) is not modelled.

`timescale 1ns/1fs

module mikosc #(
  parameter real VREF    = 0.5,      // V, reference at which I was taken
  parameter real I       = 9.9e-6,   // A, integrator current at code 64 and VREF
  parameter real C       = 2.61e-12, // F, integrator capacitance with its switch's charge
  parameter real STEP    = 0.398,    // %, trim step of the current, a code
  parameter real V_OFF   = 0.0,      // V, residual offset of the threshold on the ramps
  parameter real T_DEL   = 0.0,      // s, residual delay in each half-period
  parameter real T_START = 1.5e-6,   // s, from the rise of en to the first clock edge
  parameter real VDD_MIN = 1.55      // V, below it the model gives no clock
) (
  input  logic       en,
  input  logic [6:0] trim,
  input  real        vref,
  input  real        vdd,
  output logic       clk
);

  // half-period in ns at the present code and reference
  function automatic real half_ns();
    real current;
    current = I * (vref / VREF) * ((1.0 + STEP / 100.0) ** ($itor(trim) - 64.0));
    return 1.0e9 * ((vref + V_OFF) * C / current + T_DEL);
  endfunction

  function automatic bit powered();
    return vdd >= VDD_MIN && vref > 0.0 && !$isunknown(trim);
  endfunction

  // each change of en starts a new run; a run that en has ended stops at its next edge
  int unsigned run = 0;

  initial clk = 1'b0;

  always @(en) begin
    run = run + 1;
    clk = 1'b0;
    if (en === 1'b1)
      start(run);
  end

  task automatic start(input int unsigned mine);
    fork
      begin
        #(T_START * 1.0e9);
        while (run == mine) begin
          clk = powered() ? ~clk : 1'bx;
          #(powered() ? half_ns() : 10.0);
        end
      end
    join_none
  endtask

endmodule
