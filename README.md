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

Every figure below is from the schematic (no block is drawn yet) and comes from the CI
run of `signoff run signoff/mikosc.toml` unless another run is named. Corners: tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V,
105 C, res and cap low). Rows marked open are listed, with their reasons, in
`signoff/pending`.

| specification row | limit | figure | run |
|---|---|---|---|
| 1. frequency at the best trim code | within 0.25 % | 0.066 % (code 69, 4.0026 MHz), tt | `trim_search` |
| 2. comparator bias halved | at most 0.3 % | 0.004 % (tt), 0.030 % (ss_cold), 0.007 % (ff_hot), at the code in use | `bias_half` |
| 3. mismatch sigma before trim | at most 0.6 % | 0.351 % (40 samples, 3.896 to 3.951 MHz), tt | `osc_mc` |
| 4. trim range covers 4.00 MHz | margin at least 0 % | 23.3 % (tt), 1.61 % (ss_cold), 3.28 % (ff_hot); at least 22.8 % over 40 samples | `osc_trim`, `osc_mc` |
| 4. trim step at typical | at most 0.4 % | 0.386 %, tt | `trim_steps` |
| 5. supply range at fixed trim | at most 0.4 % | 0.184 % (tt, code 69), 0.181 % (ss_cold, code 124), 0.110 % (ff_hot, code 9) | `supply`, code in use |
| 6. start-up, ten good periods | at most 5 us | 3.68 us (tt), 3.77 us (ss_cold), 3.82 us (ff_hot) | `startup`, code in use |
| 7. supply current at typical | at most 200 uA | 135.9 uA | `osc`, tt |
| untrimmed frequency at typical | 3.8 to 4.2 MHz | 3.925 MHz (3.184 MHz at ss_cold, 4.941 MHz at ff_hot) | `osc` |
| duty cycle | 40 to 60 % | 49.96 % (tt), 50.07 % (ss_cold), 49.71 % (ff_hot) | `osc` |
| I_REF within 1 % after enable | at most 1.5 us | 1.53 us (tt), 1.87 us (ss_cold), open; 1.41 us (ff_hot) | `startup` |
| threshold-advance overshoot | at most 10 % | 69.8 % (tt), 242 % (ff_hot), open; 3.1 % (ss_cold) | `startup` |
| converter phase margin, worst code | at least 45 deg | 51.2 deg (ss_cold, code 127) | `v2i_loop` |
| replica start margin (the project's row) | at least 30.5 mV | 36.7 mV (tt), 41.2 mV (ss_cold), 37.5 mV (ff_hot); 26.7 mV to 37.9 mV over 40 samples | `osc_trim`, `osc_mc` |
| logic bench failures, unknowns after reset | 0 and 0 | 0 and 0 (seed 1; seeds 1 to 8 by hand) | `logic_bench`, Icarus |
| stock flow violations and slack (slow, fast) | 0; at least 0 ns | 0; 1.77 ns, 3.98 ns | `flow`, sky130hd |
| model agreement | at most 0.5 % | not built, open | |
| stretch: drift from -40 C to 105 C | at most 1 % | 7.02 %, missed | `temp_drift`, tt |

The whole oscillator runs at every corner and at tt and -40 C (`temp_drift`) without
stopping. The logic maps to 341 MOS and its timer has 32. One simulated microsecond of
the whole oscillator at tt costs 38.0 s of CPU run alone (31.0 s of it the analysis; a
1 us run of the `osc` deck by hand), and CI took 145.6, 134.2 and 157.5 core-minutes in
its last three runs of the same benches (19 min 22 s, 17 min 32 s and 20 min 51 s on 8
cores). Each run's CPU time varies with the load on the machine; the last one is over the
150 core-minutes that CI is meant to stay under, and cutting the cost further (for
example fewer ngspice runs for the code in use) is still open.

The comparator itself takes 3.20 ns on the 4 mV/ns ramp and 1.08 ns more at half bias
(`comp_delay`, tt, `signoff sim`). The whole set of figures at every corner is written
by `signoff run` to `build/signoff/mikosc/spec/table.md`.

## Use

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V |
| en | in | high runs; low powers every bias down and resets the logic |
| vref | in | 0.5 V reference, source impedance 1 kOhm or less |
| trim0..trim6 | in | static trim code 0 to 127; frequency rises with the code; 64 is untrimmed |
| clk | out | 4 MHz clock, about 50 % duty, drives a kit buffer |
| ibc | test | comparator bias node |

The design, its operating point and its switch order are in `doc/design.rst`; the
design review is in `doc/design_review.rst` and the failures met while designing are in
`doc/design_notes.rst`.

## Build and test

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice 45, xschem, Yosys (with
read_slang), Icarus Verilog, tclsh with tcllib, OpenROAD's flow in `$FLOW_HOME`, and the
sign-off command `signoff`. `signoff` is the project's sign-off: its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the list of open items, `signoff/pending`.

Run the oscillator at typical (builds the netlists, then the whole oscillator at code 64):

    make all && signoff sim signoff/mikosc.toml osc --corner tt

Run the tests:

    make test

CI (`.ci/run`) builds everything from source, runs `make test`, runs `signoff run` on
each configuration in `signoff/` and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf schematics: v2i, mirror, integ, rcc, mikosc_timer and their sub-cells |
| `spice/` | the top level `mikosc` |
| `rtl/` | the sequencing logic |
| `benches/` | signoff benches (decks and Tcl command benches) |
| `scripts/` | synthesis, SPICE conversion and the measurement library |
| `flow/` | the stock OpenROAD flow set-up for the logic |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | tcltest tests of the measurements, logic testbenches, cases |
| `doc/` | design, review and design notes |
