mikosc datasheet
================

4.00 MHz trimmed relaxation oscillator, SKY130, 1.8 V

mikosc clocks the management controller of a crystal-less optical-transceiver chip. Two
MIM integrators take turns ramping with a current I = V_REF / R(code); a chopped sensing
comparator ends each ramp and a replica comparator measures that decision's delay on a
falling ramp of known slope, and a slow loop advances the threshold by the measured
delay, so that the comparators' delay and offset cancel over a full period. A 7-bit
segment trim on the reference resistor sets the frequency to 4.00 MHz at one point.

How to read the figures
-----------------------

Every figure names the run that made it and what it was simulated on:

- **extracted**: the replica chopped comparator rcc and its two comparators from their
  drawn layouts, extracted by Magic with their wiring capacitance; the converter,
  mirror, integrators, timer and logic from their schematics with estimated wire loads.
  This is how the specification's rows are signed off.
- **schematic**: every block from its schematic.
- **model**: the timed SystemVerilog model (``model/mikosc.sv``) with the parameters that
  the ``model`` bench took from block runs at that corner.
- **estimate**: a hand-stated calculation from small-signal runs (noise) or from device
  sizes (area), never a simulation of the running oscillator.

"CI" is the run of ``signoff run signoff/mikosc.toml`` (and ``signoff/rcc.toml``) that
``.ci/run`` makes; its figures are in ``build/signoff/mikosc/spec/table.md``. Corners:
tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high), ff_hot (ff,
1.98 V, 105 C, resistors and capacitors low).

The figures and the four plots below come from the CI run of commit 0f18e2a (a clean
clone, ``.ci/run``). The plots ``datasheet_*.png`` are generated files: ``make datasheet
RUN=<that run's build/signoff/mikosc>`` (``scripts/datasheet.tcl``) draws them from the
figures the benches printed, the start-up run's table and the timed model.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - port
     - direction
     - use
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V. Decouple beside the block (the benches use 100 pF behind 1 Ohm).
   * - en
     - in
     - High runs. Low powers every bias down, holds both loop capacitors at vref, resets
       the logic and holds clk low. clk starts within 5 us of the rise of en with ten
       good periods (row 6).
   * - vref
     - in
     - 0.5 V reference from a source of 1 kOhm or less. It loads vref with transistor
       gates, the precharge of C_S, the loop sink's idle current (about 1.2 uA) and an
       on-chip reservoir of four MIM units. The frequency does not depend on vref to
       first order (I and the ramp's end both scale with it).
   * - trim0..trim6
     - in
     - Static trim code 0 to 127, trim0 the least significant bit. The frequency rises
       by about 0.398 % a code; code 64 is untrimmed. Hold the code steady while en is
       high; a new code changes I_REF through the converter, which settles within about 2 us.
   * - clk
     - out
     - About 50 % duty. The benches load it with a kit buffer (sky130_fd_sc_hd__buf_2).
   * - ibc
     - test
     - Comparator bias node, for production test only: leave open in use.

Trimming: run at code 64 and measure the frequency f64; the code that gives 4.00 MHz is
the nearest to 64 + ln(4.00 MHz / f64) / ln(1.00398). The ``trim_search`` bench does the
same from one code-64 run and the string's tap voltages, then checks that code and its
neighbours.

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 14 32 24

   * - parameter
     - limit
     - figure
     - source and run
   * - frequency error at the best trim code, tt
     - 0.25 % max
     - 0.148 % (code 68, 3.9941 MHz)
     - extracted, CI ``trim_search``
   * - untrimmed frequency, code 64
     - 3.8 to 4.2 MHz at tt
     - 3.932 MHz (tt), 3.207 MHz (ss_cold), 4.939 MHz (ff_hot)
     - extracted, CI ``osc``
   * - trim step, tt
     - 0.4 % max
     - 0.3996 % largest
     - schematic (converter alone), CI ``trim_steps``
   * - trim range margin over 4.00 MHz
     - 0 % min
     - 23.8 % (tt), 3.20 % (ss_cold), 4.17 % (ff_hot); at least 23.2 % over 40
       mismatch samples at tt
     - extracted, CI ``osc_trim``, ``osc_mc``
   * - trim range margin over 4.00 MHz at the crossings, each end run whole, passives
       paired
     - 0 % min
     - +0.10 % (ss, 1.8 V, 27 C), +0.13 % (ff, 1.8 V, 27 C); -4.38 % (ss, 1.62 V,
       105 C), -2.85 % (ff, 1.98 V, -40 C): **not met**
     - extracted, ``make trim_reach`` (commit 0f18e2a)
   * - mismatch sigma before trim, tt
     - 0.6 % max
     - 0.376 % (40 samples)
     - extracted, CI ``osc_mc``
   * - frequency change with the comparator bias halved
     - 0.3 % max
     - 0.093 % (tt), 0.176 % (ss_cold), 0.103 % (ff_hot)
     - extracted, CI ``bias_half``
   * - frequency spread over 1.62 V to 1.98 V at fixed trim
     - 0.4 % max
     - 0.106 % (tt), 0.231 % (ss_cold), 0.223 % (ff_hot)
     - extracted, CI ``supply``
   * - start-up: start of the tenth period within 1 % of the settled one, from en
     - 5 us max
     - 3.70 us (tt), 4.05 us (ss_cold), 3.84 us (ff_hot)
     - extracted, CI ``startup``
   * - I_REF within 1 % of its final value, from en
     - 1.5 us max
     - 1.53 us (tt), 1.87 us (ss_cold): **not met**; 1.40 us (ff_hot)
     - extracted, CI ``startup``
   * - overshoot of the threshold advance after en
     - 10 % max
     - 53.7 % (tt), 186 % (ff_hot): **not met**; 0.78 % (ss_cold)
     - extracted, CI ``startup``
   * - supply current, running, code 64, tt
     - 200 uA max
     - 138.0 uA
     - extracted, CI ``osc``
   * - duty cycle
     - 40 % to 60 %
     - 50.03 % (tt), 50.14 % (ss_cold), 49.86 % (ff_hot)
     - extracted, CI ``osc``
   * - frequency drift from -40 C to 105 C at code 64, tt (stretch)
     - 1 % max
     - 7.30 %: **not met**
     - extracted, CI ``temp_drift``
   * - timed model against the transistors, code 64
     - 0.5 % max
     - 0.019 % (tt), 0.096 % (ss_cold), 0.073 % (ff_hot)
     - model against extracted, CI ``model``
   * - period jitter, tt, code 64
     - none
     - about 181 ps rms, 724 ppm of the period
     - estimate from ``.noise``, schematic, ``make noise``

The rows marked not met are open in ``signoff/pending`` with their reasons; the design
notes keep the attempts made on each.

Frequency against trim code
---------------------------

.. image:: datasheet_trim.png

The lines are the timed model at every code with each corner's parameters (the full
curve is too long a record for CI, so it comes from the model); the points are the
transistors at code 64 and, from the same code-64 run and the string's tap voltages, at
codes 0 and 127 (``osc_trim``, extracted, CI). The trim reaches 4.00 MHz at these three
corners and, for slow and fast parts at 1.8 V and 27 C, by about 0.1 %. It does not
reach 4.00 MHz for a slow part at 105 C (code 127 gives 3.825 MHz at 1.62 V) or a fast
part at -40 C (code 0 gives 4.114 MHz at 1.98 V): whole-oscillator runs of both ends
with paired passives (``make trim_reach``, extracted, commit 0f18e2a). Trimming such a
part at those temperatures needs a temperature compensation of the reference resistor,
which is not built.

Frequency against supply and temperature
----------------------------------------

.. image:: datasheet_supply.png

Each corner at the code in use there (the code that brings it to 4.00 MHz, from a
code-64 run and the tap voltages), at 1.62 V, 1.8 V and 1.98 V (``supply``, extracted, CI).

.. image:: datasheet_temp.png

Code 64 at tt and 1.8 V, at -40 C, 27 C and 105 C (``temp_drift``, extracted, CI). The
drift is that of the res_high_po string (about +514 ppm/K against a 1/R current) and is
not compensated: the stretch row of 1 % is not met.

Start-up from enable
--------------------

.. image:: datasheet_startup.png

tt at the code in use (``startup``, extracted, CI): en rises at 20 ns; the string top
carries I_REF through its fixed part, overshoots and settles; clk runs once the loop has
settled. The converter's start-up overshoot is the cause of the two start-up rows that
are not met.

Supply current
--------------

138.0 uA running at tt, code 64 (``osc``, extracted, CI), against a plan of 145 uA:
converter about 20 uA, mirror and integrators about 45 uA, comparators about 60 uA,
logic and clock the rest. With en low every bias is off.

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the
period jitter is an **estimate from .noise** runs of the blocks at their operating
points (``make noise``, tt, schematic, code 64), never a simulation of the running
oscillator. Its terms, each as rms jitter of the period: the integrator's charge current
over a half-period (the converter's loop raises it to about 5.7 pA/sqrt(Hz) near 1 MHz)
148 ps; the sensing comparator's input noise over its 47 MHz bandwidth, per decision
divided by the 3.9 mV/ns ramp and chopped over the period, 87 ps; the loop's kT/C and
sink noise on V_TH, 56 ps; the integrators' reset, 14 ps. Together about 181 ps rms
(724 ppm of the 250 ns period). Frequencies below 1 kHz are counted as frequency drift,
not jitter.

Area
----

- Drawn comparator cell comp: 30.23 um x 33.67 um, 1,018 um2; drawn rcc: 132.00 um x
  88.32 um, 11,658 um2 (``make area``, from the layouts that ``make layout`` draws;
  picture ``rcc_layout.png``).
- Whole core, estimated from the schematic netlists (``make area``): 0.035 mm2 (35,167 um2:
  converter 14,320, mirror 9,896, two integrators 3,200, rcc 4,626, logic 1,172, timer
  1,953), device footprints as the kit's generator draws them times 3.0 for transistors
  and resistors (what the drawn comp takes) and 1.17 for MIM units; 0.042 mm2 with rcc at
  its drawn size. Both are over the plan's 0.03 mm2.

Timed model
-----------

``model/mikosc.sv``, module ``mikosc`` (ports en, trim[6:0], clk, and vref and vdd as
``real`` inputs) gives clk with each half-period

    T_half = (vref + V_OFF) * C / I(code) + T_DEL,  I(code) = I * (vref / VREF) * (1 + STEP/100)^(code - 64)

starting T_START after en rises. Its parameters for a corner are in ``model_params.txt``
in the ``model`` bench's run folder of that corner (``build/signoff/mikosc/spec/model/CORNER``
after CI), set with ``-P`` or as parameter overrides. It agrees with the transistors
within 0.1 % at the three corners at code 64; it does not model the supply's or the
temperature's effect between corners, mismatch, or the start-up's shape (clk simply
starts after T_START). See the design document, "The timed model".
