// mikosc_core: the analog core of mikosc as timed equations
//
// Two integrators ramp their capacitors C with I from 0 V, the chopper maps vc1, vc2 and
// V_TH onto the sensing and the replica comparator, and the threshold-advance loop
// discharges C_S with the sink I_S = K_SINK*I through each window (up) and shares C_S
// with C_L (shr). Every switch is a control output of mikosc_logic; the core gives back
// the comparators' outputs s and r. Settled, each half-period is
//
//   T/2 = VREF*C/I + (T_D1 - T_D2)/2
//
// (doc/design.rst): the advance V_REF - V_TH = (I_S/C_S)*P holds half the window P in
// volts of the ramp when I_S/C_S = (I/C)/2, and the logic's delays and both offsets cancel
// over a full period.
//
// The parameters are in volts, amperes, farads and seconds. The defaults are the design's
// typical values at tt; a bench sets them per corner. States are advanced in closed form
// from one switch change to the next, so a switch acts at the instant the logic moves it,
// and each comparator looks at its inputs every T_STEP and places its crossing inside
// that step by linear interpolation.

`timescale 1ns/1fs

module mikosc_core #(
  parameter real VREF = 0.5,        // V, precharge of C_S and C_L; V_TH sits the advance below it
  parameter real VDD = 1.8,         // V, a ramp stops at the supply
  parameter real I = 10.0e-6,       // A, each integrator's source and sink: 8 units of I_REF/2
  parameter real C = 2.6e-12,       // F, each integrator: 2 MIM units and their wiring
  parameter real K_SINK = 0.125,    // loop sink over I: 1 unit against 8
  parameter real C_S = C / 4.0,     // F, sampling capacitor: 1 unit MIM capacitor
  parameter real C_L = C_S,         // F, loop capacitor: 1 unit, so each share moves V_TH by half its error
  parameter real T_D1 = 5.5e-9,     // s, sensing comparator delay on the ramp (rcc_loop, extracted, tt)
  parameter real T_D2 = 5.5e-9,     // s, replica comparator delay on the falling ramp
  parameter real V_OS1 = 2.0e-3,    // V, sensing offset, a few mV of either sign: s is high when sp - sn > V_OS1
  parameter real V_OS2 = -3.0e-3,   // V, replica offset: r is high when rp - rn > V_OS2
  parameter real TAU_RST = 0.5e-9,  // s, an integrator's reset switch into C
  parameter real TAU_SW = 1.0e-9,   // s, the precharge switch into C_S and the share switch
  parameter real T_STEP = 0.1e-9    // s, how often the comparators look at their inputs
) (
  input  logic en,
  input  logic ph,
  input  logic phb,
  input  logic rw1,
  input  logic rw2,
  input  logic up,
  input  logic pre,
  input  logic shr,
  input  logic chg1,
  input  logic dis1,
  input  logic rst1,
  input  logic chg2,
  input  logic dis2,
  input  logic rst2,
  output logic s,
  output logic r,
  output real  vc1,                 // V, integrator 1
  output real  vc2,                 // V, integrator 2
  output real  vth,                 // V, V_TH on C_L
  output real  vcs                  // V, C_S
);

  localparam real NS = 1.0e-9;      // the time unit of this file, in s

  // Switch settings that have held since the last update; a switch that is unknown is open
  bit en_q = 0, ph_q = 0, phb_q = 0, rw1_q = 0, rw2_q = 0, up_q = 0, pre_q = 0, shr_q = 0;
  bit chg1_q = 0, dis1_q = 0, rst1_q = 0, chg2_q = 0, dis2_q = 0, rst2_q = 0;
  real t_last = 0.0;

  // Comparator inputs: an input whose switches are all open holds its voltage
  real sp = 0.0, sn = VREF, rp = 0.0, rn = VREF;

  // Comparator decisions before their delay, and where each input difference stood at
  // the last look
  bit  s_now = 0, r_now = 0;
  real ds_last = -VREF, dr_last = -VREF, t_look = 0.0;

  initial begin
    vc1 = 0.0;
    vc2 = 0.0;
    vth = VREF;
    vcs = VREF;
    s = 1'b0;
    r = 1'b0;
  end

  // Integrator: C dv/dt = I (chg - dis), from 0 V up to the supply; reset pulls v to 0 V
  function automatic real integrate(input real v, input bit chg, input bit dis, input bit rst,
                                    input real dt);
    if (rst) return v * $exp(-dt / TAU_RST);
    v = v + I / C * dt * (real'(chg) - real'(dis));
    if (v < 0.0) v = 0.0;
    if (v > VDD) v = VDD;
    return v;
  endfunction

  // States from the last update to now, with the switches that held over that time
  task automatic advance();
    real dt, v_mean, v_diff;
    dt = ($realtime - t_last) * NS;
    t_last = $realtime;

    vc1 = integrate(vc1, chg1_q, dis1_q, rst1_q, dt);
    vc2 = integrate(vc2, chg2_q, dis2_q, rst2_q, dt);

    // Threshold-advance loop; both capacitors are held at VREF while en is low
    if (!en_q) begin
      vcs = VREF;
      vth = VREF;
    end else begin
      // pre: C_S charges to VREF through its switch
      if (pre_q) vcs = VREF + (vcs - VREF) * $exp(-dt / TAU_SW);
      // up: C_S dv/dt = -K_SINK*I, until the sink runs out of headroom
      if (up_q) vcs = vcs - K_SINK * I / C_S * dt;
      if (vcs < 0.0) vcs = 0.0;
      // shr: C_S and C_L keep their charge and their difference decays through the switch
      if (shr_q) begin
        v_mean = (C_S * vcs + C_L * vth) / (C_S + C_L);
        v_diff = (vcs - vth) * $exp(-dt / TAU_SW);
        vcs = v_mean + v_diff * C_L / (C_S + C_L);
        vth = v_mean - v_diff * C_S / (C_S + C_L);
      end
    end
  endtask

  // Chopper (doc/design.rst): phase A (phb) senses vc1 against V_TH, phase B (ph) V_TH
  // against vc2; the replica sees the falling ramp through rw1 or rw2 against V_TH, and
  // rp is tied to vss while en is low
  task automatic chop();
    if (phb_q && !ph_q) begin
      sp = vc1;
      sn = vth;
    end else if (ph_q && !phb_q) begin
      sp = vth;
      sn = vc2;
    end
    if (!en_q) begin
      rp = 0.0;
      rn = vth;
    end else begin
      if (phb_q) rn = vth;
      if (ph_q) rp = vth;
      if (rw2_q) rp = vc2;
      if (rw1_q) rn = vc1;
    end
  endtask

  // Comparators: each output follows its decision T_D later; a decision that changed
  // since the last look is placed where the input difference crossed zero
  task automatic look();
    real now, ds, dr, t_cross;
    now = $realtime;
    ds = sp - sn - V_OS1;
    dr = rp - rn - V_OS2;
    if ((ds > 0.0) != s_now) begin
      s_now = ds > 0.0;
      t_cross = now - (now - t_look) * ds / (ds - ds_last);
      s <= #(T_D1 / NS - (now - t_cross)) s_now;
    end
    if ((dr > 0.0) != r_now) begin
      r_now = dr > 0.0;
      t_cross = now - (now - t_look) * dr / (dr - dr_last);
      r <= #(T_D2 / NS - (now - t_cross)) r_now;
    end
    ds_last = ds;
    dr_last = dr;
    t_look = now;
  endtask

  task automatic take_switches();
    en_q = en === 1'b1;
    ph_q = ph === 1'b1;
    phb_q = phb === 1'b1;
    rw1_q = rw1 === 1'b1;
    rw2_q = rw2 === 1'b1;
    up_q = up === 1'b1;
    pre_q = pre === 1'b1;
    shr_q = shr === 1'b1;
    chg1_q = chg1 === 1'b1;
    dis1_q = dis1 === 1'b1;
    rst1_q = rst1 === 1'b1;
    chg2_q = chg2 === 1'b1;
    dis2_q = dis2 === 1'b1;
    rst2_q = rst2 === 1'b1;
  endtask

  // Up to now with the old switches, then on from now with the new ones: a comparator
  // input that a switch moves counts from the switching instant
  task automatic update();
    advance();
    chop();
    look();
    take_switches();
    chop();
    look();
  endtask

  always @(en, ph, phb, rw1, rw2, up, pre, shr, chg1, dis1, rst1, chg2, dis2, rst2) update();

  always #(T_STEP / NS) update();

endmodule
