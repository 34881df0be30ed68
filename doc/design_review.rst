Design review
=============

The plan was reviewed before any design work, by reading and hand calculation, and a
second set of cases was raised later against the plan and the specification. Each
finding below keeps its failing case, its severity, the fix or the reason for none, the
test or run that would show the fault again, and the latest result with the run that
made it. Every figure is from the schematic unless it says extracted (rcc and comp
from their layouts, the other blocks from their schematics).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest result
   * - R1
     - The loop sank I/2 straight from C_L during the measurement window, so V_TH drooped
       at 0.86 mV/ns against a 4 mV/ns ramp while the replica decided (1.4 % of f, and
       lock-up for C_L < C/2).
     - critical
     - The I/8 sink discharges an isolated C_S = C/4 during the window; C_S is shared
       with C_L afterwards, so V_TH is still while any comparator decides.
     - ``startup.vth_droop_mv``, printed against the review's 0.1 mV; an unmet figure is
       listed in ``signoff/pending``
     - extracted rcc: 3.06 mV at tt, 7.26 mV at ss_cold, 4.38 mV at ff_hot, open
       (``startup``, CI); schematic 2.50 mV, 2.08 mV and 3.96 mV; three attempts in the
       design notes, the best 1.32 mV at tt on the schematic
   * - R2
     - The replica sees a common-mode step 13 ns before its crossing while the sensing
       comparator approaches over 100 ns; at 12 ns of delay, halving the bias moved f by
       0.27 % to 0.65 % (row 2 allows 0.3 %).
     - high
     - Comparator delay at most 4 ns on the 4 mV/ns ramp and at most 2 ns change when the
       bias halves.
     - ``comp_delay`` bench (delay against bias, slope and history)
     - extracted: 4.95 ns, 1.73 ns more at half bias, tt (``comp_delay``, ``signoff
       sim``, by hand; schematic 3.20 ns and 1.08 ns with wire estimates), over 4 ns (R17,
       open); the whole oscillator moves 0.176 % at most when the bias halves
       (``bias_half``, CI, extracted rcc)
   * - R3
     - Each chopper swap moved a comparator input from 0 V onto V_TH, taking 4.5 fC to
       9 fC from C_L each half-period (0.35 % to 0.7 % of f).
     - high
     - A replica input is held just below V_TH from its decision to the next sensing edge
       and tied to vss only while en is low, so the input that moves onto V_TH carries
       C_in times the ramp overshoot (see the chopper section of the design document).
     - ``startup.cl_charge_fc``, printed against the budget's 0.625 fC a half-period (the
       0.05 % line); an unmet figure is listed in ``signoff/pending``
     - extracted rcc: 7.02 fC at tt, 6.93 fC at ss_cold, 8.83 fC at ff_hot, open
       (``startup``, CI); schematic 2.53 fC, 1.62 fC and 3.70 fC, with opposite signs in
       the two phases; three attempts in the design notes
   * - R4
     - An integrator still in reset when the chopper moves a comparator input onto it
       sinks C_in*V_TH to vss; a skew change of 0.1 ns moved f by 0.5 % to 1.5 %.
     - high
     - The idle integrator leaves reset at shr with its source on the dump node; only chg
       and ph change at the sensing edge; chopper phases do not overlap.
     - ``supply`` at every corner; the logic bench's order checks
     - logic bench: 0 failures; ``supply`` 0.184 % at tt (code 69), 0.181 % at ss_cold
       (code 124), 0.110 % at ff_hot (code 9), met (``signoff sim``)
   * - R5
     - pfet_01v8 input pairs had no headroom at ss_cold (tail above a 1.62 V supply).
     - high
     - pfet_01v8_lvt input pairs and cascodes.
     - block benches print tail and cascode V_SD at ss_cold (at least 150 mV)
     - converter tail 0.33 V, cascode 0.27 V at ss_cold, code 127 (converter decks run by hand, schematic); not printed by a bench yet
   * - R6
     - 10 pF to 14 pF on pg forced a Miller capacitor near 7 pF; slewing onto pg took
       2.5 us against the 1.5 us row.
     - high
     - pg's load in the compensation and the start-up budget.
     - ``startup.iref_us`` at every corner; ``v2i_loop`` with pg's load
     - 1.53 us at tt and 1.87 us at ss_cold, open; 1.40 us at ff_hot (``startup``, CI,
       extracted rcc)
   * - R7
     - Start-up was budgeted at 4 MHz; at ss_cold (3.2 MHz) it came to 4.9 us to 5.7 us
       against 5 us.
     - medium
     - alpha = 0.5 (C_L = C_S), both held at vref while en is low, I_REF settled within
       0.7 us at ss_cold.
     - ``startup`` at every corner
     - 3.70 us at tt, 4.05 us at ss_cold, 3.84 us at ff_hot, met (``startup``, CI,
       extracted rcc)
   * - R8
     - One shift column served rows 2 and 5 and came to 133 % of row 2's limit.
     - medium
     - Separate columns of 0.19 % (row 2) and 0.30 % (row 5) in the error budget.
     - ``bias_half`` and ``supply`` at every corner
     - ``bias_half`` 0.004 % at tt, 0.030 % at ss_cold, 0.007 % at ff_hot (met, CI on
       the schematic, before rcc was drawn);
       ``supply`` as R4 (``signoff sim``)
   * - R9
     - The C_S precharge drew about 1 uA from vref through 1 kOhm, a 45 mV dip at the V2I
       input each half-period (0.2 % of f).
     - medium
     - C_S = C/4 with an I/8 sink, an on-chip reservoir on vref, and the source limit in
       the port table.
     - ``bias_half`` and ``supply`` with vref through 1 kOhm
     - as R8, with vref through 1 kOhm in every bench
   * - R10
     - About 1,200 devices and 81 runs of 8 us did not fit CI's time.
     - medium
     - Time one run first; at most 2 core-minutes a run; trim steps and code ends from the
       string's tap voltages in the same run.
     - CI's elapsed time and each bench's time in its log
     - 38.0 s of CPU per simulated microsecond at tt alone (a 1 us run by hand); CI
       took 145.6, 134.2 and 157.5 core-minutes in its last three runs of the same
       benches, the last over the 150 core-minute budget (see R16)
   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest result
   * - S1
     - The corner benches ran at code 64 only. A slow part trimmed near code 123 puts the
       string top at about 0.80 V instead of 0.64 V, so a pass device and cascode that
       need 0.9 V pass at code 64 and leave saturation at the code in use.
     - high
     - ``supply``, ``bias_half`` and ``startup`` run at the code that brings their corner
       to 4.00 MHz, found from a short run at code 64; a part is only used trimmed.
     - ``supply``, ``bias_half``, ``startup`` at every corner
     - fixed: the three benches run at the code in use and print it

Review of the first cut
-----------------------

A second set of cases was raised against the first whole oscillator, from its netlists,
logic and benches and from whole-oscillator runs with the inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest result
   * - R11
     - Each event flop's clock pulse ended only when its own output moved. A replica
       already decided when its window opened clocked the flop as the phase moved, the
       clock stayed low and the oscillator stopped for good (ff_hot, tt at -40 C).
     - critical
     - Events are taken by level: the phase and replica-phase latches are open only while
       their event stands and close one delay stage after their output has moved. The
       replica is not listened to until the timer's blanking tap (7.6 ns at tt) after a
       window opens; a sensing output back at the old phase for the timer's hold stage
       (3 ns at tt) ends a window the replica never ended.
     - ``logic_bench`` with a replica decided as its window opens, a replica that never
       decides, a sensing edge inside the shr sequence, chatter and short en pulses, each
       back to regular windows within two half-periods; the whole oscillator at every
       corner
     - ``logic_bench``: 0 failures and 0 unknowns on the RTL and the netlist for seeds 1
       to 8 (by hand) and seed 1 in CI. The whole oscillator runs without stopping at tt,
       ss_cold, ff_hot and tt at -40 C (CI: ``osc``, ``temp_drift``); fixed
   * - R12
     - Twenty comparator copies with mismatch tripped with a sigma of 33 mV against a
       start margin of about 25 mV: in most samples the replica was decided as its window
       opened, the largest term of the 1.38 % frequency sigma.
     - high
     - Larger input pairs (24/1) and mirrors in the comparator; the integrators switch
       at the timer's margin tap (3.7 ns at tt), so the finished ramp starts its fall
       above V_TH by more than four sigma of both comparators' offsets together at
       every corner; the logic ends a window only after the blanking.
     - ``comp_mc`` (40 copies: offset and delay) at every corner; row
       replica_start_margin (``osc_trim.start_margin_mv``, at least 30.5 mV, four
       sigma at the worst corner); window widths and start margins printed by
       ``osc_mc``; the oscillator with the replica's pair shifted by four sigma
     - Offset sigma 4.45 mV to 4.65 mV at tt, 4.26 mV to 4.30 mV at ss_cold, 4.87 mV to
       5.39 mV at ff_hot, delay sigma 0.13 ns to 0.20 ns (``comp_mc``, two draws of 40
       copies a corner, ``signoff sim``). Start margin 36.7 mV at tt, 41.2 mV at ss_cold,
       37.5 mV at ff_hot (``osc_trim``, ``signoff sim``). With the replica's pair shifted
       by 26.3 mV at tt, 24.3 mV at ss_cold and 30.5 mV at ff_hot, either sign, every window outlasts the
       blanking and f moves by at most 0.06 % (``osc`` deck by hand). With rcc extracted
       (CI) the start margin is 45.6 mV at tt, 50.5 mV at ss_cold and 48.8 mV at ff_hot,
       and over the 40 ``osc_mc`` samples the windows last 19.6 ns to 28.7 ns against a
       blanking of 7.6 ns and the start margin is 40.6 mV to 49.1 mV (26.7 mV to 37.9 mV
       on the schematic). Fixed
   * - R13
     - In phase A rn was tied to V_TH, so at the swap both replica inputs sat at V_TH; if r
       rose first, rb fell, the ramp switch never closed and the window measured nothing.
     - medium
     - The ramp switches are driven by the logic (rw1, rw2) inside their own window once
       the old phase has fallen, so the ramp input reaches its ramp before the other input
       reaches V_TH; the gating by the replica's own output is gone.
     - ``rcc_loop`` with the replica's input pair shifted by +10 mV and -10 mV, both swaps
     - ``rcc_loop`` (``signoff sim``): the replica's output is right at all four checks
       as drawn and with its pair shifted by 10 mV and by 26 mV either way, at tt,
       ss_cold and ff_hot and at the five crossings (``make crossings``); the bench now
       places its sensing edges on its ramps. Fixed
   * - R14
     - The mismatch and supply runs averaged periods that had not settled (every mismatch
       sample 1.8 % above the settled tt run; code 64 moved 1.7 % between two supply
       points where code 65 moved 0.28 %).
     - high
     - Every frequency figure averages the last two periods and fails when they differ by
       more than 0.15 % from the two before. Frequency runs start enabled from the
       operating point with the ramps held at 0 V and the threshold preset, so only the
       threshold loop has to settle.
     - the settle check and its tcltests (``measure.test``); every frequency run in CI
     - Every frequency figure in CI passed the settle check, after the runs were made
       longer where the extracted loop settles more slowly (two mismatch samples and one
       bias step failed it in a CI run before); with rcc extracted sigma/mean 0.376 %
       over 40 samples and supply spread 0.106 % (tt), 0.231 % (ss_cold), 0.223 % (ff_hot),
       each point its own run (CI); the settle check's tcltests pass. Fixed
   * - R15
     - After enable the string top dipped to -0.2 V and rose to 1.3 V against 0.64 V;
       I_REF overshot 177 % and settled within 1 % after 1.67 us, driving the advance 59 %
       past its final value.
     - high
     - The converter's nulling resistor opens and its first stage's output is held low
       while en is low (the converter drew 5 uA while disabled), so the string top no
       longer falls below ground. The overshoot is not fixed: over 60 start-up circuits
       were tried on the converter alone (see the design notes).
     - ``startup`` at every corner with the string top's lowest and highest voltage;
       ``v2i_start`` at every corner
     - ``startup`` (CI, extracted rcc): string top -0.04 mV to 1.12 V at tt, -5.9 mV to
       0.88 V at ss_cold, 0.1 mV to 1.34 V at ff_hot; I_REF within 1 % after 1.53 us,
       1.87 us and 1.40 us; advance overshoot 53.7 %, 0.78 % and 186 %. The string top is
       fixed; the overshoot is open
   * - R16
     - Each whole-oscillator microsecond cost about 100 s of CPU; CI took 64 minutes on
       8 cores and would not finish within 2 hours on 2 cores.
     - medium
     - No self-timed pulses; the long intervals are timed by the RC stages of
       ``mikosc_timer`` (32 MOS), so the logic maps to 341 MOS instead of 699; 15 mirror
       devices instead of 84; the supply through 1 Ohm; KLU as the solver; the latches
       start in a defined state, so the operating point converges at every corner;
       frequency runs start preset and last 2.4 us.
     - CI prints each bench's time and the CPU time of the whole run; ``make test``
       fails when the mapped logic has more than 349 MOS
     - One whole-oscillator microsecond at tt costs 38.0 s of CPU run alone on the
       schematic (a 1 us run by hand; 31.0 s of it the analysis) and about 21 % more with
       rcc extracted (0.5 us runs by hand); CI took 145.6, 134.2 and 157.5 core-minutes on
       the schematic and 209.5 core-minutes with rcc extracted (28 min 42 s on 8 cores),
       over the 150 core-minute budget; the logic maps to 341 MOS
   * - R22
     - The trim range missed 4.00 MHz at paired crossings: span 1.63 against an R*C
       spread of 1.79.
     - high
     - 0.3985 % steps, larger MIM units, centred at 27 C; 105 C and -40 C are out of reach.
     - ``trim_reach``
     - 27 C met; hot and cold open
       (``tests/count_mos.test`` fails over 349). The logic and time step are fixed; the
       CI budget is open (``signoff/pending``)
   * - minor
     - The integrators' reset and steering switches are single NMOS with half-size
       dummies, where the specification describes transmission gates.
     - low
     - None: every switched node lies between 0 V and 0.56 V, where the PMOS half of a
       transmission gate does not conduct. At 0.56 V with 20 mV across it, a W = 1 um
       pfet_01v8 carries 1.1 nA at tt, 59 nA at ff and 105 C and 3 pA at ss and -40 C,
       against 11 uA in the NMOS beside it; it would add only capacitance and charge.
     - a switch operating point run by hand at tt, ff and 105 C, ss and -40 C
     - reason recorded, no change


Review of the drawn comparator
------------------------------

Cases that the layout of rcc and comp raised, each found by comparing a run on the
extracted netlist (``signoff extract``, Magic, capacitance only) with the same run on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest result
   * - R17
     - The comparator's own wiring, mostly on the first stage's drains d1 and x, made its
       delay on the 4 mV/ns ramp 5.69 ns on the first drawing, against 2.87 ns on the
       schematic without wire estimates and the plan's 4 ns (R2).
     - medium
     - The mirror under the pair, y and y2 on short facing drains, 0.2 um wires: 4.95 ns.
       The loop cancels the delay itself; what it leaves grows with it (R19).
     - ``comp_delay`` on the extracted comp, ``signoff sim`` by hand
     - 4.95 ns at tt, 1.73 ns more at half bias (the 2 ns bound holds); the 4 ns bound is
       open (``signoff/pending``)
   * - R18
     - rcc's wiring slowed the oscillator by 2.2 % at tt (260.3 ns against 254.8 ns) and
       took the trim margin at ss_cold from 1.6 % to 0.03 %: 30 fF on each comparator
       input, charge coupled onto C_S by the loop's gate lines, and 35 fF more on cs.
     - high
     - Comparators upside down with their inputs facing the channel, short input and ramp
       tracks, the loop's gate lines in balanced pairs beside cs (258.2 ns, 256.8 ns).
     - ``osc`` and ``osc_trim`` at every corner (CI)
     - 256.8 ns at tt by hand after the cuts; in CI 3.932 MHz at tt, trim margin 3.20 %
       at ss_cold, 23.8 % at tt, 4.17 % at ff_hot, met (after the trim rework, R22)
       (``osc``, ``osc_trim``, extracted rcc)
   * - R19
     - Halving the bias moved the half-period of rcc with its integrators by 0.28 % at
       ff_hot on the first layout (0.017 % on the schematic), against 0.3 %: the larger
       delay change at half bias is not cancelled in full; without the comparators' inner
       wiring it was 0.11 %, without the input nodes' 0.18 % (by hand).
     - high
     - The input and comparator wiring cuts of R17 and R18.
     - ``rcc_bias`` (row ``bias_halved_block``) and ``bias_half`` at every corner (CI)
     - ``rcc_bias`` on rcc alone with the bench's stand-ins 0.159 % at tt, 0.231 % at
       ss_cold, 0.243 % at ff_hot (CI, extracted rcc); ``bias_half`` 0.093 %,
       0.176 % and 0.103 % at the code in use (CI, extracted rcc), met, with little to
       spare at ff_hot on rcc alone; the residual is not reduced further
   * - R20
     - R1 (res_high_po, 0.35 um by 160 um) is drawn as 20 segments of 8 um; each segment
       brings its own head resistance in the kit's model, so the extracted R1 simulates
       at about 179 kOhm against the schematic's 160 kOhm (+11.4 %). LVS compares the
       total length only and passes.
     - low
     - None yet: fewer, longer segments need a taller comp, or the schematic can draw the
       same 20 segments.
     - ``comp_delay`` on both netlists (by hand)
     - open; the rows simulate the extracted R1
   * - R21
     - Magic's extraction puts 27.7 fF between the two plates of each MIM unit beside the
       device itself, so C_S and C_L of the extracted rcc are 4.4 % above the schematic
       integrators' units, whose C is not extracted; the loop's sink ratio then enters f
       as 0.08 times 4.4 %, about 0.35 %.
     - low
     - None in rcc: the integrators' MIM units would carry a like share once drawn (not
       checked for their 24.75 um size).
     - ``signoff extract`` of one unit alone (by hand)
     - open until the integrators are drawn


Review of the timed model
-------------------------

Cases that building the timed model raised, each found by comparing the model's parts
with the whole oscillator at the same corner (the model bench's own runs, by hand and
``signoff sim``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 16 14

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - latest result
   * - M1
     - The period equation of the plan, V_REF*C/I + (t_d1 - t_d2)/2, misses the
       oscillator by 2.5 % at tt (128.4 ns against 131.3 ns for the ramp to vref alone):
       the chopper leaves 12 mV to 19 mV of charge on a ramp as it connects it to the
       sensing input, which sat at V_TH, and the threshold-advance loop does not see it.
     - low (trimmed out with R*C)
     - None in the circuit. The model carries it as an offset V_OFF, taken from the
       decision core's levels, with C from the core's own ramps.
     - ``model`` at every corner (CI)
     - err_pct 0.019 % (tt), 0.096 % (ss_cold), 0.073 % (ff_hot) (``model``, CI,
       extracted rcc), met
   * - M2
     - The two integrators' ramps differ: vc2 rises 3.5 % slower than vc1 between 0.1 V
       and 0.4 V at tt and its mean capacitance over its swing is 1.2 % higher, as it
       drives the sensing comparator's negative input in phase B.
     - low
     - None: the half-periods differ by about 0.2 % (duty 50.03 % at tt) and the
       period holds both; the model takes the mean C.
     - ``osc`` duty cycle (CI), ``model`` (C of each ramp in its log)
     - 50.03 % at tt, met
