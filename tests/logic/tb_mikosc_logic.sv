// mikosc_logic testbench around the analog core of the timed model (model/mikosc_core.sv)

`timescale 1ns/1ps

module tb_mikosc_logic;

  // Time grid of the bench's own behaviour and rule checks, in ns
  localparam real STEP = 0.1;

  // Rule limits, in ns of this simulation (kit cells 1 ns, timer as at tt)
  localparam real GAP_MIN = 0.2;
  localparam real SKEW_MAX = 0.25;
  localparam real SETTLE = 3.0;
  localparam real SHR_WIDTH_MIN = 2.5;
  localparam real SHR_WIDTH_MAX = 8.0;
  localparam real WINDOW_MIN = 3.0;
  localparam real WINDOW_MAX = 60.0;
  localparam real BACK_MIN = 1.0;
  localparam real LOOP_SETTLE = 8.0;

  // Margin between the window opening and the integrators' switching: the
  // margin tap at 2.47 ns and the unit delay of the selecting cell
  localparam real MARGIN_NS = 3.5;
  localparam real MARGIN_TOL = 1.2;
  localparam real HALF_MIN = 115.0;
  localparam real HALF_MAX = 140.0;
  // Settled half-periods against the period equation of the core's parameters
  localparam real HALF_TOL = 0.02;
  localparam real STALL_MAX = 400.0;
  localparam int  MESSAGES_MAX = 40;

  localparam int N_OUT = 25;

  // Output positions in port order
  localparam int I_PH = 0, I_PHB = 1, I_RW1 = 2, I_RW2 = 4, I_UP = 6, I_PRE = 8, I_SHR = 10;
  localparam int I_CHG1 = 12, I_RST1 = 16, I_CHG2 = 18, I_RST2 = 22, I_CLK = 24;

  logic en = 1'b0;
  logic s, r;
  wire  ph, phb, rw1, rw1b, rw2, rw2b, up, upb, pre, preb, shr, shrb;
  wire  chg1, chg1b, dis1, dis1b, rst1, rst1b;
  wire  chg2, chg2b, dis2, dis2b, rst2, rst2b;
  wire  clk;
  wire  line, tap_shr, tap_margin, tap_end, tap_blank, tap_arm;
  wire  en_dly, back_now, back, ph_fb_n, phb_fb_n;

  mikosc_logic dut (
    .en(en), .s(s), .r(r),
    .ph(ph), .phb(phb), .rw1(rw1), .rw1b(rw1b), .rw2(rw2), .rw2b(rw2b), .up(up), .upb(upb),
    .pre(pre), .preb(preb), .shr(shr), .shrb(shrb),
    .chg1(chg1), .chg1b(chg1b), .dis1(dis1), .dis1b(dis1b), .rst1(rst1), .rst1b(rst1b),
    .chg2(chg2), .chg2b(chg2b), .dis2(dis2), .dis2b(dis2b), .rst2(rst2), .rst2b(rst2b),
    .clk(clk),
    .line(line), .tap_shr(tap_shr), .tap_margin(tap_margin), .tap_end(tap_end),
    .tap_blank(tap_blank), .tap_arm(tap_arm), .en_dly(en_dly), .back_now(back_now), .back(back),
    .ph_fb_n(ph_fb_n), .phb_fb_n(phb_fb_n)
  );

  mikosc_timer timer (
    .line(line), .tap_shr(tap_shr), .tap_margin(tap_margin), .tap_end(tap_end),
    .tap_blank(tap_blank), .tap_arm(tap_arm), .en(en), .en_dly(en_dly),
    .back_now(back_now), .back(back), .ph(ph), .phb(phb), .ph_fb_n(ph_fb_n), .phb_fb_n(phb_fb_n)
  );

  // Outputs in port order, with their levels while en is low
  wire [N_OUT-1:0] outs = {ph, phb, rw1, rw1b, rw2, rw2b, up, upb, pre, preb, shr, shrb,
                           chg1, chg1b, dis1, dis1b, rst1, rst1b,
                           chg2, chg2b, dis2, dis2b, rst2, rst2b, clk};
  localparam logic [N_OUT-1:0] IDLE = 25'b0_1_0_1_0_1_0_1_1_0_0_1_0_1_0_1_1_0_0_1_0_1_1_0_0;
  string names [N_OUT] = '{"ph", "phb", "rw1", "rw1b", "rw2", "rw2b", "up", "upb", "pre", "preb", "shr", "shrb",
                           "chg1", "chg1b", "dis1", "dis1b", "rst1", "rst1b",
                           "chg2", "chg2b", "dis2", "dis2b", "rst2", "rst2b", "clk"};

  integer seed = 1;
  int failures = 0;
  int unknowns = 0;
  int messages = 0;
  bit [N_OUT-1:0] unknown_seen = '0;

  function automatic int pick(input int low, input int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return low + value % (high - low + 1);
  endfunction

  task automatic fail(input string what);
    failures++;
    if (messages < MESSAGES_MAX)
      $display("FAIL %0.2f ns: %s", $realtime, what);
    messages++;
  endtask

  // Analog core: the model's integrators, chopper, threshold loop and comparators, driven
  // by the logic's switches. The typical core drives the logic except in the case of
  // unequal comparator delays, which takes the core with a short sensing delay or the one
  // with a short replica delay; all three follow the same switches.
  localparam real T_D_SHORT = 2.0e-9;
  localparam real T_D_LONG = 8.0e-9;
  // The comparators place each crossing inside their step, which lies on a linear ramp,
  // so a step of 0.5 ns gives the same events as 0.1 ns in less time
  localparam real T_LOOK = 0.5e-9;
  localparam int  CORE_TYPICAL = 0, CORE_SHORT_SENSE = 1, CORE_SHORT_REPLICA = 2;
  int  core_in_use = CORE_TYPICAL;
  wire s_typical, r_typical, s_short_sense, r_short_sense, s_short_replica, r_short_replica;
  wire real vc1, vc2, vth, vcs;   // the typical core's states, for a look at the waveforms
  string core_names [3] = '{"typical", "short sensing delay", "short replica delay"};

  mikosc_core #(.T_STEP(T_LOOK)) core (
    .en(en), .ph(ph), .phb(phb), .rw1(rw1), .rw2(rw2), .up(up), .pre(pre), .shr(shr),
    .chg1(chg1), .dis1(dis1), .rst1(rst1), .chg2(chg2), .dis2(dis2), .rst2(rst2),
    .s(s_typical), .r(r_typical), .vc1(vc1), .vc2(vc2), .vth(vth), .vcs(vcs)
  );

  mikosc_core #(.T_D1(T_D_SHORT), .T_D2(T_D_LONG), .T_STEP(T_LOOK)) core_short_sense (
    .en(en), .ph(ph), .phb(phb), .rw1(rw1), .rw2(rw2), .up(up), .pre(pre), .shr(shr),
    .chg1(chg1), .dis1(dis1), .rst1(rst1), .chg2(chg2), .dis2(dis2), .rst2(rst2),
    .s(s_short_sense), .r(r_short_sense), .vc1(), .vc2(), .vth(), .vcs()
  );

  mikosc_core #(.T_D1(T_D_LONG), .T_D2(T_D_SHORT), .T_STEP(T_LOOK)) core_short_replica (
    .en(en), .ph(ph), .phb(phb), .rw1(rw1), .rw2(rw2), .up(up), .pre(pre), .shr(shr),
    .chg1(chg1), .dis1(dis1), .rst1(rst1), .chg2(chg2), .dis2(dis2), .rst2(rst2),
    .s(s_short_replica), .r(r_short_replica), .vc1(), .vc2(), .vth(), .vcs()
  );

  wire s_core = core_in_use == CORE_SHORT_SENSE ? s_short_sense
              : core_in_use == CORE_SHORT_REPLICA ? s_short_replica : s_typical;
  wire r_core = core_in_use == CORE_SHORT_SENSE ? r_short_sense
              : core_in_use == CORE_SHORT_REPLICA ? r_short_replica : r_typical;

  // The period equation of a core, with its own parameters, in ns:
  // VREF*C/I + (T_D1 - T_D2)/2
  function automatic real half_equation(input int which);
    case (which)
      CORE_SHORT_SENSE:
        return (core_short_sense.VREF * core_short_sense.C / core_short_sense.I
                + (core_short_sense.T_D1 - core_short_sense.T_D2) / 2.0) * 1.0e9;
      CORE_SHORT_REPLICA:
        return (core_short_replica.VREF * core_short_replica.C / core_short_replica.I
                + (core_short_replica.T_D1 - core_short_replica.T_D2) / 2.0) * 1.0e9;
      default:
        return (core.VREF * core.C / core.I + (core.T_D1 - core.T_D2) / 2.0) * 1.0e9;
    endcase
  endfunction

  // Comparator outputs: chatter after each decision, junk while unbiased
  logic s_cmp = 1'b0, r_cmp = 1'b0;
  logic s_junk = 1'bx, r_junk = 1'bx;
  logic awake = 1'b0;
  logic junk_toggle = 1'b0;
  int   chatter_s = 0, chatter_r = 0;

  // A bounce comes no sooner than the unit delay of the kit's flop and latch
  // models after an edge; on transistors the lockout takes about 0.3 ns.
  localparam int BOUNCE_MIN = 12;

  always @(s_core) begin : s_bounce
    s_cmp = s_core;
    repeat (pick(0, chatter_s)) begin
      #(pick(BOUNCE_MIN, 30) * STEP) s_cmp = ~s_core;
      #(pick(1, 15) * STEP) s_cmp = s_core;
    end
    s_cmp = s_core;
  end

  always @(r_core) begin : r_bounce
    r_cmp = r_core;
    repeat (pick(0, chatter_r)) begin
      #(pick(BOUNCE_MIN, 30) * STEP) r_cmp = ~r_core;
      #(pick(1, 15) * STEP) r_cmp = r_core;
    end
    r_cmp = r_core;
  end

  always begin
    #(pick(20, 300) * STEP);
    if (junk_toggle) begin
      s_junk = pick(0, 1);
      r_junk = pick(0, 1);
    end
  end

  // Hostile event orders: a replica already decided when its window opens,
  // a replica that never decides, a sensing edge in the middle of the shr
  // sequence
  logic r_early = 1'b0, r_stuck = 1'b0, r_stuck_value = 1'b0;
  logic s_forced = 1'b0, s_forced_value = 1'b0;
  logic s_in_sequence = 1'b0;

  always @(r_cmp) begin : sequence_kick
    if (s_in_sequence && awake && en === 1'b1) begin
      #(40 * STEP);
      s_forced_value = ~s_cmp;
      s_forced = 1'b1;
      #(200 * STEP);
      s_forced = 1'b0;
    end
  end

  wire s_model = s_forced ? s_forced_value : s_cmp;
  wire r_model = r_stuck ? r_stuck_value : (r_early ? s_model : r_cmp);

  assign s = awake ? s_model : s_junk;
  assign r = awake ? r_model : r_junk;

  // Rule checks, sampled between the 0.1 ns grid of every event
  real t_en_rose = -1.0e9, t_en_fell = 0.0, t_awake = 1.0e9, t_relax = -1.0e9;
  real t_lenient = -1.0e9, t_windows = -1.0e9, t_up_rose = -1.0e9;
  real t_clk = 0.0, t_regular = 1.0e9;
  real t_ph_fell = -1.0e9, t_phb_fell = -1.0e9;
  real t_up_fell = -1.0e9, t_shr_rose = -1.0e9, t_shr_fell = -1.0e9;
  real t_rst1_fell = -1.0e9, t_rst2_fell = -1.0e9;
  real t_s_at [2] = '{-1.0e9, -1.0e9};
  real t_s_left [2] = '{-1.0e9, -1.0e9};
  real t_back_held [2] = '{-1.0e9, -1.0e9};
  real t_r_at [2] = '{-1.0e9, -1.0e9};
  real t_pre_rose = -1.0e9;
  real half_last = 0.0;
  int  half_count = 0;
  real settled_min [3], settled_max [3], settled_sum [3] = '{0.0, 0.0, 0.0};
  int  settled_count [3] = '{0, 0, 0};
  logic [N_OUT-1:0] last_outs;
  int  skew_pair [12];
  int  skew_rw = 0, skew_chg = 0, skew_dis = 0;
  bit  stalled = 0;

  function automatic bit rose(input int index);
    return last_outs[N_OUT-1-index] === 1'b0 && outs[N_OUT-1-index] === 1'b1;
  endfunction

  function automatic bit fell(input int index);
    return last_outs[N_OUT-1-index] === 1'b1 && outs[N_OUT-1-index] === 1'b0;
  endfunction

  task automatic check_pair(input int slot, input logic x, input logic xb, input string name);
    if (x === xb && (x === 1'b0 || x === 1'b1)) skew_pair[slot]++;
    else skew_pair[slot] = 0;
    if (skew_pair[slot] * STEP > SKEW_MAX && skew_pair[slot] * STEP <= SKEW_MAX + STEP)
      fail({name, " and its complement are equal"});
  endtask

  initial begin
    last_outs = outs;
    foreach (skew_pair[i]) skew_pair[i] = 0;
    #(STEP / 2);
    forever begin
      check();
      last_outs = outs;
      #(STEP);
    end
  end

  task automatic check();
    real now, half;
    bit running, strict, in_margin, near_margin;
    logic ramp_phase;
    now = $realtime;
    running = en === 1'b1 && now > t_relax;
    strict = now > t_lenient;

    if (s === 1'b0) t_s_at[0] = now;
    if (s === 1'b1) t_s_at[1] = now;
    if (s !== 1'b0) t_s_left[0] = now;
    if (s !== 1'b1) t_s_left[1] = now;
    for (int v = 0; v < 2; v++)
      if (now - t_s_left[v] >= BACK_MIN) t_back_held[v] = now;
    if (r === 1'b0) t_r_at[0] = now;
    if (r === 1'b1) t_r_at[1] = now;

    // Reset: idle levels, and no unknown once en has been low
    if (en === 1'b0 && now - t_en_fell >= SETTLE) begin
      for (int i = 0; i < N_OUT; i++) begin
        if (outs[N_OUT-1-i] !== 1'b0 && outs[N_OUT-1-i] !== 1'b1) begin
          if (!unknown_seen[i]) begin
            unknowns++;
            $display("UNKNOWN %0.2f ns: %s is %b while en is low", now, names[i], outs[N_OUT-1-i]);
          end
          unknown_seen[i] = 1'b1;
        end else if (outs[N_OUT-1-i] !== IDLE[N_OUT-1-i] && last_outs[N_OUT-1-i] === IDLE[N_OUT-1-i]) begin
          fail({names[i], " leaves its idle level while en is low"});
        end else if (outs[N_OUT-1-i] !== IDLE[N_OUT-1-i] && now - t_en_fell < SETTLE + STEP) begin
          fail({names[i], " is not at its idle level after en fell"});
        end
      end
    end
    if (t_en_fell > 0.0 || en === 1'b1) begin
      for (int i = 0; i < N_OUT; i++) begin
        if ((outs[N_OUT-1-i] !== 1'b0 && outs[N_OUT-1-i] !== 1'b1) && !unknown_seen[i]
            && !(en === 1'b0 && now - t_en_fell < SETTLE)) begin
          unknowns++;
          unknown_seen[i] = 1'b1;
          $display("UNKNOWN %0.2f ns: %s is %b", now, names[i], outs[N_OUT-1-i]);
        end
      end
    end

    // Complements
    check_pair(0, up, upb, "up");
    check_pair(1, pre, preb, "pre");
    check_pair(2, shr, shrb, "shr");
    check_pair(3, chg1, chg1b, "chg1");
    check_pair(4, dis1, dis1b, "dis1");
    check_pair(5, rst1, rst1b, "rst1");
    check_pair(6, chg2, chg2b, "chg2");
    check_pair(7, dis2, dis2b, "dis2");
    check_pair(8, rst2, rst2b, "rst2");
    check_pair(9, rw1, rw1b, "rw1");
    check_pair(10, rw2, rw2b, "rw2");

    // Edge times
    if (fell(I_PH)) t_ph_fell = now;
    if (fell(I_PHB)) t_phb_fell = now;
    if (rose(I_UP)) t_up_rose = now;
    if (fell(I_UP)) t_up_fell = now;
    if (rose(I_SHR)) t_shr_rose = now;
    if (fell(I_SHR)) t_shr_fell = now;
    if (rose(I_PRE)) t_pre_rose = now;
    if (fell(I_RST1)) t_rst1_fell = now;
    if (fell(I_RST2)) t_rst2_fell = now;

    if (running) begin
      // Never together
      if (ph === 1'b1 && phb === 1'b1) fail("ph and phb overlap");
      if (pre === 1'b1 && up === 1'b1) fail("pre and up are both high");
      if (pre === 1'b1 && shr === 1'b1) fail("pre and shr are both high");
      if (up === 1'b1 && shr === 1'b1) fail("up and shr are both high");
      if (chg1 === 1'b1 && rst1 === 1'b1) fail("chg1 during rst1");
      if (chg2 === 1'b1 && rst2 === 1'b1) fail("chg2 during rst2");
      if (chg1 === 1'b1 && dis1 === 1'b1) fail("chg1 during dis1");
      if (chg2 === 1'b1 && dis2 === 1'b1) fail("chg2 during dis2");
      if (dis1 === 1'b1 && rst1 === 1'b1) fail("dis1 during rst1");
      if (dis2 === 1'b1 && rst2 === 1'b1) fail("dis2 during rst2");

      // Decode against the phase and the window
      // Replica ramp switches: only in their own window, never on V_TH
      if (rw1 === 1'b1 && phb === 1'b1) fail("rw1 and phb overlap");
      if (rw2 === 1'b1 && ph === 1'b1) fail("rw2 and ph overlap");
      if (rw1 === 1'b1 && rw2 === 1'b1) fail("rw1 and rw2 overlap");
      skew_rw = ((rw1 === 1'b1 && !(up === 1'b1 && clk === 1'b1)) || (rw2 === 1'b1 && !(up === 1'b1 && clk === 1'b0))
                 || (now > t_windows && up === 1'b1 && now - t_up_rose > 3.0 && (clk === 1'b1 ? rw1 : rw2) !== 1'b1))
                ? skew_rw + 1 : 0;
      if (skew_rw * STEP > SKEW_MAX && skew_rw * STEP <= SKEW_MAX + STEP)
        fail("a replica ramp switch does not follow its window");
      // The integrators follow the phase a margin after the window opens
      in_margin = up === 1'b1 && now - t_up_rose < MARGIN_NS;
      near_margin = up === 1'b1 && now - t_up_rose > MARGIN_NS - MARGIN_TOL
                    && now - t_up_rose < MARGIN_NS + MARGIN_TOL;
      ramp_phase = in_margin ? ~clk : clk;
      if (now - t_en_rose > 2.0) begin
        skew_chg = (!near_margin && (chg1 === ramp_phase || chg2 !== ramp_phase)) ? skew_chg + 1 : 0;
        if (skew_chg * STEP > SKEW_MAX && skew_chg * STEP <= SKEW_MAX + STEP)
          fail("chg1 and chg2 do not follow the phase");
      end
      skew_dis = (!near_margin && (dis1 !== (up & ~in_margin & clk) || dis2 !== (up & ~in_margin & ~clk)))
                 ? skew_dis + 1 : 0;
      if (skew_dis * STEP > SKEW_MAX && skew_dis * STEP <= SKEW_MAX + STEP)
        fail("dis1 or dis2 is not the window of the finished integrator");

      // Chopper phases: the old one falls, then after a gap the new one rises
      if (rose(I_PH) && now - t_phb_fell < GAP_MIN) fail("ph rises without a gap");
      if (rose(I_PHB) && now - t_ph_fell < GAP_MIN) fail("phb rises without a gap");

      // A pulse on s that ends within a unit delay of the event can reopen
      // pre until the latch holds it, so the rules on pre skip such pulses
      // and junk from comparators that are not yet biased.

      // Sensing edge: only from an armed state, on the level that ends the phase
      if (rose(I_CLK) || fell(I_CLK)) begin
        if (t_shr_fell < t_up_fell || now - t_shr_fell < 0.5) fail("phase changes before the sequence has ended");
        if (strict && now - t_s_at[clk === 1'b1] > 2.0) fail("phase changes with no sensing event");
        half = now - t_clk;
        if (now > t_regular) begin
          if (half < HALF_MIN || half > HALF_MAX)
            fail($sformatf("half-period of %0.1f ns", half));
          if (half < (1.0 - HALF_TOL) * half_equation(core_in_use)
              || half > (1.0 + HALF_TOL) * half_equation(core_in_use))
            fail($sformatf("half-period of %0.2f ns against %0.2f ns from the period equation",
                           half, half_equation(core_in_use)));
          if (settled_count[core_in_use] == 0 || half < settled_min[core_in_use]) settled_min[core_in_use] = half;
          if (settled_count[core_in_use] == 0 || half > settled_max[core_in_use]) settled_max[core_in_use] = half;
          settled_sum[core_in_use] += half;
          settled_count[core_in_use]++;
          if (half_count > 0 && (half - half_last > 0.1 * half || half_last - half > 0.1 * half))
            fail($sformatf("duty: half-periods of %0.1f and %0.1f ns", half_last, half));
          half_last = half;
          half_count++;
        end
        t_clk = now;
      end
      if (strict && rose(I_UP) && now - t_s_at[clk === 1'b1] > 2.0) fail("up rises with no sensing event");
      if (rose(I_UP) && awake && now - t_awake > 2.0 && now - t_pre_rose > 2.0 && last_outs[N_OUT-1-I_PRE] !== 1'b0)
        fail("up rises before pre has fallen");
      if (strict && fell(I_UP) && now - t_r_at[clk === 1'b1] > 2.0 && now - t_back_held[clk === 1'b0] > 3.0)
        fail("up falls with no replica event and no sensing output back");
      if (fell(I_UP) && now > t_windows && (now - t_up_rose < WINDOW_MIN || now - t_up_rose > WINDOW_MAX))
        fail($sformatf("window of %0.1f ns", now - t_up_rose));

      // Ramp that starts: its reset and discharge were released earlier
      if (rose(I_CHG1) && now - t_en_rose > 2.0 && now - t_rst1_fell < 0.5) fail("chg1 rises right after rst1 fell");
      if (rose(I_CHG2) && now - t_rst2_fell < 0.5) fail("chg2 rises right after rst2 fell");

      // Replica edge: reset of the finished integrator, then shr, then pre
      if ((rose(I_RST1) || rose(I_RST2)) && now - t_up_fell > 1.5) fail("rst rises away from the replica edge");
      if (fell(I_RST1) && now - t_en_rose > 0.5 && (now - t_shr_fell > 0.5 || now < t_shr_fell))
        fail("rst1 falls without shr");
      if (fell(I_RST2) && (now - t_shr_fell > 0.5 || now < t_shr_fell)) fail("rst2 falls without shr");
      if (strict && rose(I_SHR) && !((now - t_up_fell >= 0.3 && now - t_up_fell <= 3.0)
                       || (now - t_en_rose >= 0.3 && now - t_en_rose <= 3.0)))
        fail("shr does not follow the replica edge");
      if (fell(I_SHR) && (now - t_shr_rose < SHR_WIDTH_MIN || now - t_shr_rose > SHR_WIDTH_MAX))
        fail($sformatf("shr is %0.1f ns wide", now - t_shr_rose));
      if (rose(I_PRE) && awake && now - t_awake > 2.0 && (now - t_shr_fell < 0.3 || now - t_shr_fell > 3.0))
        fail("pre does not follow the fall of shr");

      // Start-up: integrator 1 ramps at once, integrator 2 waits for shr
      if (now - t_en_rose > 2.0 && now - t_en_rose < 2.0 + STEP && (chg1 !== 1'b1 || rst1 !== 1'b0))
        fail("integrator 1 does not ramp after enable");
      if (now - t_en_rose > 2.0 && now - t_en_rose < 2.0 + STEP && rst2 !== 1'b1)
        fail("integrator 2 leaves reset before shr after enable");
    end

    // No stall once the comparators decide
    if (en === 1'b1 && awake && !stalled) begin
      if (now - ((t_clk > t_awake) ? t_clk : t_awake) > STALL_MAX
          && now - t_en_rose > STALL_MAX) begin
        fail("the phase has stopped");
        stalled = 1;
      end
    end
  endtask

  // Scenarios
  task automatic enable(input int junk_steps);
    en = 1'b1;
    t_en_rose = $realtime;
    t_clk = $realtime;
    stalled = 0;
    half_count = 0;
    if (junk_steps > 0) begin
      awake = 1'b0;
      junk_toggle = 1'b1;
      #(junk_steps * STEP);
    end
    awake = 1'b1;
    t_awake = $realtime;
    t_regular = $realtime + 2000.0;
    t_windows = t_regular;

    // The switch from junk to decisions is a hostile order of its own
    if (t_lenient < t_awake + 5.0) t_lenient = t_awake + 5.0;
  endtask

  task automatic disable_for(input int steps);
    en = 1'b0;
    t_en_fell = $realtime;
    awake = 1'b0;
    t_regular = 1.0e9;
    t_windows = 1.0e9;
    #(steps * STEP);
  endtask

  // Rules that tie each edge to its comparator event rest during a hostile
  // order; two half-periods after it the sequence and its windows must be
  // regular again. The half-periods are held to their bounds once the
  // threshold loop, which halves its error at each share, has settled.
  task automatic hostile_start();
    t_lenient = 1.0e9;
    t_windows = 1.0e9;
    t_regular = 1.0e9;
  endtask

  task automatic hostile_end();
    t_lenient = $realtime + 2.0 * HALF_MAX;
    t_windows = $realtime + 2.0 * HALF_MAX;
    t_regular = $realtime + LOOP_SETTLE * HALF_MAX;
    run_for(1500.0);
  endtask

  task automatic run_for(input real ns);
    #(ns);
  endtask

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    $display("tb_mikosc_logic: seed %0d", seed);

    // Reset with unknown comparator outputs, then with junk
    #100.0;
    junk_toggle = 1'b1;
    #100.0;
    t_en_fell = 0.0;

    $display("tb_mikosc_logic: clean start");
    enable(0);
    run_for(3000.0);

    $display("tb_mikosc_logic: chatter on both comparators");
    chatter_s = 3;
    chatter_r = 3;
    run_for(4000.0);

    $display("tb_mikosc_logic: en toggling mid-run");
    repeat (16) begin
      run_for(pick(1000, 8000) * STEP);
      disable_for(pick(500, 3000));
      enable(pick(0, 3000));
    end
    run_for(3000.0);

    $display("tb_mikosc_logic: start-up with junk");
    repeat (6) begin
      disable_for(pick(500, 2000));
      enable(pick(200, 4000));
      run_for(2500.0);
    end

    $display("tb_mikosc_logic: sensing output high at enable");
    disable_for(1000);
    s_junk = 1'b1;
    r_junk = 1'b0;
    junk_toggle = 1'b0;
    en = 1'b1;
    t_en_rose = $realtime;
    t_clk = $realtime;
    stalled = 0;
    #300.0;
    awake = 1'b1;
    t_awake = $realtime;
    t_regular = $realtime + 2000.0;
    t_windows = t_regular;
    run_for(2500.0);

    $display("tb_mikosc_logic: unequal comparator delays");
    chatter_s = 0;
    chatter_r = 0;
    disable_for(1000);
    core_in_use = CORE_SHORT_SENSE;
    enable(0);
    run_for(3000.0);
    disable_for(1000);
    core_in_use = CORE_SHORT_REPLICA;
    enable(0);
    run_for(3000.0);

    $display("tb_mikosc_logic: replica decided when its window opens");
    chatter_s = 0;
    chatter_r = 0;
    disable_for(1000);
    core_in_use = CORE_TYPICAL;
    enable(0);
    run_for(1500.0);
    repeat (3) begin
      hostile_start();
      r_early = 1'b1;
      run_for(pick(150, 600) * 1.0);
      r_early = 1'b0;
      hostile_end();
    end

    $display("tb_mikosc_logic: replica never deciding");
    repeat (3) begin
      hostile_start();
      r_stuck_value = r_cmp;
      r_stuck = 1'b1;
      run_for(pick(150, 600) * 1.0);
      r_stuck = 1'b0;
      hostile_end();
    end

    $display("tb_mikosc_logic: sensing edge during the shr sequence");
    repeat (3) begin
      hostile_start();
      s_in_sequence = 1'b1;
      @(posedge shr);
      s_in_sequence = 1'b0;
      run_for(30.0);
      hostile_end();
    end

    $display("tb_mikosc_logic: short en pulses");
    core_in_use = CORE_TYPICAL;
    chatter_s = 2;
    chatter_r = 2;
    repeat (10) begin
      run_for(pick(1000, 5000) * STEP);
      en = 1'b0;
      t_en_fell = $realtime;
      #(pick(5, 40) * STEP);
      en = 1'b1;
      t_en_rose = $realtime;
      t_relax = $realtime + 100.0;
      t_regular = $realtime + 2000.0;
      t_windows = t_regular;
      stalled = 0;
    end
    run_for(3000.0);

    // Settled half-periods of each core against its period equation
    for (int k = 0; k < 3; k++) begin
      if (settled_count[k] == 0) fail({"no settled half-period with the core of ", core_names[k]});
      else $display("tb_mikosc_logic: core of %s: %0d settled half-periods of %0.2f to %0.2f ns, mean %0.3f ns, period equation %0.3f ns",
                    core_names[k], settled_count[k], settled_min[k], settled_max[k],
                    settled_sum[k] / settled_count[k], half_equation(k));
    end
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
