# mikosc

mikosc is a 4.00 MHz trimmed relaxation-oscillator IP in SKY130 at 1.8 V (1.62 V to
1.98 V, -40 C to 105 C). It clocks the management controller of a crystal-less
optical-transceiver chip. Two integrators take turns ramping a MIM capacitor, one
chopped sensing comparator ends each ramp, and a replica comparator measures that
comparator's delay on a falling ramp of known slope. A slow loop advances the threshold
by the measured delay, so delay and offset cancel over a full period and the frequency
is set by R and C alone. A 7-bit segment trim on the reference resistor sets it to
4.00 MHz at one point.

```
 vref --> V2I --pg,pc--> MIRROR --ich1,ich2 (I)----> INTEG1 --vc1--+
 trim --> | res_high_po  |      --idis1,idis2 (-I)-> INTEG2 --vc2--+
          | Kelvin string|      --icp (I/8 sink)--+                v
 en ----> (all biases)   +--ibc----------> RCC: chopper, sensing and replica
                                                comparators, threshold-advance loop
                                                (C_S, C_L) --s,r--+
          LOGIC (SystemVerilog, sky130_fd_sc_hd) <---------------+
          --> phases, integrator and loop switches --> INTEG1/2, RCC; clk
```

## Results

Every figure below comes from the CI run (commit 0f18e2a, a clean clone) of `signoff run signoff/mikosc.toml` and
`signoff run signoff/rcc.toml` unless another run is named ("by hand" is `signoff sim`). The replica chopped
comparator rcc and its two comparators are simulated from their drawn layouts, extracted
by Magic with their wiring capacitance ("extracted rcc"); the converter, mirror,
integrators, timer and logic are simulated from their schematics with estimated wire
loads. Figures marked "schematic" are from runs with rcc on its schematic too, before it
was drawn and before the trim range was reworked. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high),
ff_hot (ff, 1.98 V, 105 C, res and cap low). Rows marked open are listed, with their
reasons, in `signoff/pending`.

| specification row | limit | figure (extracted rcc) | run |
|---|---|---|---|
| 1. frequency at the best trim code | within 0.25 % | 0.148 % (code 68, 3.9941 MHz), tt | `trim_search` |
| 2. comparator bias halved | at most 0.3 % | 0.093 % (tt), 0.176 % (ss_cold), 0.103 % (ff_hot), at the code in use; schematic 0.004 %, 0.030 %, 0.007 % | `bias_half` |
| 2. the same on rcc alone | at most 0.3 % | 0.159 % (tt), 0.231 % (ss_cold), 0.243 % (ff_hot), rcc alone with bench stand-ins | `rcc_bias` (signoff/rcc.toml) |
| 3. mismatch sigma before trim | at most 0.6 % | 0.376 % (40 samples, 3.896 to 3.963 MHz), tt; schematic 0.351 % | `osc_mc` |
| 4. trim range covers 4.00 MHz | margin at least 0 % | 23.8 % (tt), 3.20 % (ss_cold), 4.17 % (ff_hot); at least 23.2 % over 40 samples | `osc_trim`, `osc_mc` |
| 4. the same at the crossings, each end run whole | margin at least 0 % | +0.10 % (ss, 1.8 V, 27 C), +0.13 % (ff, 1.8 V, 27 C); -4.38 % (ss, 1.62 V, 105 C) and -2.85 % (ff, 1.98 V, -40 C), missed: the trim does not reach 4.00 MHz there | `trim_reach`, `make trim_reach` (crossings/trim_reach.toml) |
| 4. trim step at typical | at most 0.4 % | 0.3996 %, tt (the converter alone, schematic) | `trim_steps` |
| 5. supply range at fixed trim | at most 0.4 % | 0.106 % (tt, code 68), 0.231 % (ss_cold, code 119), 0.223 % (ff_hot, code 11) | `supply`, code in use |
| 6. start-up, ten good periods | at most 5 us | 3.70 us (tt), 4.05 us (ss_cold), 3.84 us (ff_hot) | `startup`, code in use |
| 7. supply current at typical | at most 200 uA | 138.0 uA | `osc`, tt |
| untrimmed frequency at typical | 3.8 to 4.2 MHz | 3.932 MHz (3.207 MHz at ss_cold, 4.939 MHz at ff_hot) | `osc` |
| duty cycle | 40 to 60 % | 50.03 % (tt), 50.14 % (ss_cold), 49.86 % (ff_hot) | `osc` |
| I_REF within 1 % after enable | at most 1.5 us | 1.53 us (tt), 1.87 us (ss_cold), open; 1.40 us (ff_hot) | `startup` |
| threshold-advance overshoot | at most 10 % | 53.7 % (tt), 186 % (ff_hot), open; 0.78 % (ss_cold) | `startup` |
| converter phase margin, worst code | at least 45 deg | 51.1 deg (ss_cold, code 127; the converter alone, schematic) | `v2i_loop` |
| replica start margin (the project's row) | at least 30.5 mV | 45.6 mV (tt), 50.5 mV (ss_cold), 48.8 mV (ff_hot); 40.6 mV to 49.1 mV over 40 samples | `osc_trim`, `osc_mc` |
| logic bench failures, unknowns after reset | 0 and 0 | 0 and 0 (seed 1; seeds 1 to 8 by hand) | `logic_bench`, Icarus |
| stock flow violations and slack (slow, fast) | 0; at least 0 ns | 0; 1.77 ns, 3.98 ns | `flow`, sky130hd |
| rcc and comp DRC (KLayout deck, Magic) and LVS | no error; match | no error; match (98 devices) | signoff/rcc.toml |
| model agreement, code 64 | at most 0.5 % | 0.019 % (tt), 0.096 % (ss_cold), 0.073 % (ff_hot): the timed model with its parameters from block runs at each corner, against the whole oscillator | `model` |
| stretch: drift from -40 C to 105 C | at most 1 % | 7.30 %, missed | `temp_drift`, tt |

The drawn rcc is 132.0 um x 88.8 um (11,658 um2; `doc/rcc_layout.png`, made by
`make layout_png`), each comparator 30.2 um x 33.7 um (1,018 um2). The layout moved the
figures against the schematic; the review's third part (`doc/design_review.rst`, R17 to
R21) gives each change with its run: the comparator takes 4.95 ns on the 4 mV/ns ramp
extracted against 2.87 ns on its schematic (`comp_delay`, by hand; over the plan's 4 ns,
open), and before the trim range was reworked the untrimmed frequency at tt was
3.895 MHz against 3.925 MHz on the schematic and the trim margin at ss_cold 1.19 %
against 1.61 %.

CI took 450.2 core-minutes in its last run (72 min 45 s on 8 cores, of which 68 min 0 s
in `signoff run signoff/mikosc.toml` and 4 min 39 s in `signoff/rcc.toml`), with rcc
extracted, the timed model's bench and four planted faults, against the 150 core-minutes
that it is meant to stay under and the 30 minutes that it must finish in: this is open
(`signoff/pending`, `ci_time`). For 53 minutes of that run one more ngspice job (the
`trim_reach` bench at one corner) shared the machine, so its time is not a clean
measure. Inside CI the `osc` run at tt took 287 s; the same run of the same commit took
183 s by hand with one other job beside it, as long as the commit before took there
(186 s), so the runs slow down when eight or nine share the machine. The run before last
took 306.1 core-minutes and 57 min 53 s with two more ngspice jobs beside it. The `model`
bench takes 6 to 9 minutes of CPU a corner inside CI (a converter run, a core run and a
whole-oscillator run). A whole-oscillator microsecond costs about 21 % more on the
extraction (a 0.5 us run at tt by hand: 20.7 s of analysis against 16.2 s), and the runs
had to grow where the extracted loop settles more slowly (2.4 us for the mismatch
samples, 1.8 us after a bias step, 2.6 us at ss).

The whole oscillator runs at every corner and at tt and -40 C (`temp_drift`) without
stopping. The logic maps to 341 MOS and its timer has 32. The whole set of figures at
every corner is written by `signoff run` to `build/signoff/mikosc/spec/table.md`.

## Use

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| en | in | high runs; low powers every bias down and resets the logic |
| vref | in | 0.5 V reference, source impedance 1 kOhm or less |
| trim0..trim6 | in | static trim code 0 to 127; frequency rises with the code; 64 is untrimmed |
| clk | out | 4 MHz clock, about 50 % duty, drives a kit buffer |
| ibc | test | comparator bias node |

The datasheet is `doc/datasheet.rst`, with its plots made by `make datasheet` from a
CI run's folder. The timed SystemVerilog model for the chip's simulations is
`model/mikosc.sv` (the same ports, vref and vdd as `real` inputs); its parameters at each
corner are written by the `model` bench into `model_params.txt` in its run folder. The
design, its operating point, its switch order and the model's equation are in
`doc/design.rst`; the design review is in `doc/design_review.rst` and the failures met
while designing are in `doc/design_notes.rst`.

## Build and test

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Magic, Netgen,
KLayout, Yosys (with read_slang), Icarus Verilog, tclsh with tcllib, OpenROAD's flow in
`$FLOW_HOME`, and the sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, `signoff/pending`.

Run the oscillator at typical (builds the netlists and draws rcc and comp in Magic, then
runs the whole oscillator at code 64 with rcc extracted):

    make all && signoff sim signoff/mikosc.toml osc --corner tt

Run the tests:

    make test

CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on
each configuration in `signoff/` and prints `signoff/pending`. Four planted faults, each a
patch in `tests/faults/` that signoff applies to a copy, must be caught: the converter's
Miller capacitor a quarter of its size (`converter_stability`), an integrator MIM unit
drawn at half its length, which moves the model's C (`function_tt`: 4.375 MHz at tt
in the last CI run), the chopper phases
allowed to overlap (`logic_bench`), and a chopper gate wired to the wrong phase in the
rcc layout (LVS, `signoff/rcc.toml`).

Outside CI, recorded make targets: `make crossings` (block benches at five more corners),
`make trim_reach` (both trim ends of the whole oscillator at four crossings with paired
passives, row `trim_reach` of `crossings/trim_reach.toml`), `make noise` (the period jitter, estimated from `.noise`), `make area` (drawn and
estimated areas), `make layout_png` and `make datasheet` (the datasheet's plots, from
`RUN=build/signoff/mikosc` by default; needs gnuplot).

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: v2i, mirror, integ, rcc, mikosc_timer and their sub-cells |
| `layout/` | Tcl scripts that draw comp and rcc in Magic (`make layout`, into `build/layout/`) |
| `spice/` | the top level `mikosc` |
| `rtl/` | the sequencing logic |
| `model/` | the timed SystemVerilog model and its analog core for the logic bench |
| `benches/` | signoff benches (decks and Tcl command benches) |
| `scripts/` | synthesis, SPICE conversion and the measurement library |
| `flow/` | the stock OpenROAD flow set-up for the logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `crossings/` | configurations of the crossing corners, run outside CI by `make crossings` and `make trim_reach` |
| `tests/` | tcltest tests of the measurements and layout geometry, logic testbenches, cases, planted faults |
| `doc/` | datasheet and its plots, design, review and design notes |
