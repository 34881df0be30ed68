mikosc design
=============

mikosc is a 4.00 MHz relaxation oscillator for SKY130 at 1.8 V (1.62 V to 1.98 V,
-40 C to 105 C). Two integrators take turns ramping a MIM capacitor from 0 V, one
chopped sensing comparator ends each ramp at the threshold V_TH, and a replica
comparator measures the delay of that decision on a falling ramp of known slope. A
slow loop moves V_TH below V_REF by that delay, so delay and offset cancel over a
full period and the period is set by R and C alone (f = k/(2RC), k = I/I_REF).

Operating point
---------------

=====================  ==============  ===========================================
quantity               value           note
=====================  ==============  ===========================================
V_REF                  0.5 V           from outside, source 1 kOhm or less
I_REF                  2.5 uA          V_REF across the string below the tap
R (code 64)            about 199 kOhm  res_high_po, 127 geometric segments
unit current           1.25 uA         I_REF/2, one unit PMOS of the mirror
I (each integrator)    10 uA           8 units
I/8 (loop sink)        1.25 uA         1 unit, NMOS turn-around
I_BC (comparators)     5 uA            4 units, into the bias diode at ibc
C (each integrator)    about 2.5 pF    2 MIM units of 24.75 um
C_S, C_L               C/4 each        1 MIM unit of 17.5 um each
ramp slope I/C         4 mV/ns
half period            V_REF*C/I       125 ns
=====================  ==============  ===========================================

C_S and C_L are each one cap_mim_m3_1 unit of 17.5 um x 17.5 um, and each integrator's C
is two units of 24.75 um x 24.75 um, the area of four small units. The kit's model widens
every plate by 0.15 um, so C_S/C is 0.5 % above 1/4 at typical, and it moves by 0.3 %
either way at the capacitor corners, which moves the threshold advance by as much. The
larger units carry less edge for their area: the kit's 95 nm edge shift at cap high and
low moves a 24.75 um unit by 0.76 % against 1.08 % for a 17.5 um unit, and the trim range
needs that 0.6 % less spread of C (see "Trim range").

While a sink is not discharging its integrator, its current comes from park, a node
that a follower in the mirror holds about one V_GS above vss (0.46 V at tt, 0.53 V at
ss_cold, 0.39 V at ff_hot), close to the top of the ramp. The sink line therefore
meets the ramp at nearly its own voltage when the sink switch closes, whatever the
supply. Fed from vdd instead, it put about 30 fF times (vdd - 0.5 V) onto the ramp at
each closing, which made the frequency follow the supply (see the design notes).

In the mirror each group of equal units (8 for each integrator's source, sink and the
loop's turn-around, 4 for the comparators' bias, 1 for the park bias) is one kit device with mult set to
the count. The kit scales a device's mismatch by 1/sqrt(mult), so a group draws the
spread of that many independent units while the simulator evaluates one device.

Blocks and ports
----------------

Every block has vdd and vss. Control pairs named x and xb are complements (xb drives
the PMOS of a transmission gate), except ph and phb, which are two non-overlapping
active-high phases.

========  ========================================================================
block     ports (order of the subcircuit)
========  ========================================================================
v2i       vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 pg pc
mirror    vdd vss en pg pc ich1 ich2 idis1 idis2 icp ibc park
integ     vdd vss ich idis vc chg chgb dis disb rst rstb park
rcc       vdd vss en vc1 vc2 vref ib icp ph phb rw1 rw1b rw2 rw2b up upb pre preb
          shr shrb s r
logic     vdd vss en s r ph phb rw1 rw1b rw2 rw2b up upb pre preb shr shrb chg1
          chg1b dis1 dis1b rst1 rst1b chg2 chg2b dis2 dis2b rst2 rst2b clk line
          tap_shr tap_margin tap_end tap_blank tap_arm en_dly back_now back ph_fb_n
          phb_fb_n
timer     vdd vss line tap_shr tap_margin tap_end tap_blank tap_arm en en_dly
          back_now back ph phb ph_fb_n phb_fb_n
mikosc    vdd vss en vref trim0 trim1 trim2 trim3 trim4 trim5 trim6 clk ibc
========  ========================================================================

The chopper
-----------

Phase A (phb high) ends the ramp on vc1, phase B (ph high) the ramp on vc2. The
comparator inputs are mapped as follows (sp, sn: sensing; rp, rn: replica).

=====  ========  ========  ==============================  ==============================
phase  sp        sn        rp                              rn
=====  ========  ========  ==============================  ==============================
A      vc1       V_TH      vc2 while rw2 high, else held   V_TH
B      V_TH      vc2       V_TH                            vc1 while rw1 high, else held
=====  ========  ========  ==============================  ==============================

Each comparator output is high when its p input is above its n input. The sensing
output s therefore rises at the end of phase A and falls at the end of phase B, and
the replica output r falls when vc2 crosses V_TH downwards in phase A and rises when
vc1 does so in phase B. With the logic's delays, s follows the phase and r follows it
one measurement window later. The undecided state of the replica in one phase is its
decided state in the other.

The replica's ramp input of a phase is connected to its falling ramp by rw1 or rw2
only inside that phase's window, and only once the old phase has fallen. It is
therefore on a ramp still above V_TH before the other replica input reaches V_TH, so
the replica starts every window undecided whatever it held before. The switch opens
when the logic has taken the replica's decision, and the input keeps the voltage it
had just below V_TH; it later moves onto V_TH with a charge of only C_in times that
step. While en is low rp is tied to vss, and C_S and C_L are held at vref.

Switch order
------------

One half-period starts at a sensing edge. Integrator a has just finished its ramp
and integrator b starts one.

1. Sensing edge (s changes). pre falls, then the phase latch opens and up rises;
   the old phase falls, the ramp switch of the new phase closes (rw), and after a gap
   the new phase rises. chg_a falls, chg_b rises and dis_a rises after the margin
   below. chg_b and dis_a take the phase through the same pin of the same cell, and
   the sensing and replica events reach up through the same cells, because
   differences between them enter the period.
2. Until the blank tap of the window line (about 7.6 ns at tt) the replica output is
   not listened to: it still shows the old phase for one comparator delay after its
   ramp input is connected. At the margin tap (about 3.7 ns) the integrators switch.
   The finished ramp goes on rising until then, which sets the replica's start margin
   (the falling ramp starts about 37 mV above V_TH at tt), and the new ramp starts as
   late, so the margin cancels in the period.
3. Replica edge (r changes). The replica-phase latch opens; up, rw and dis_a fall and
   rst_a rises.
4. At the shr tap, about 0.9 ns later, shr rises (C_S shares its charge with C_L). shr
   stays high until the end tap, about 4.7 ns; rst_a falls with shr, so integrator a
   leaves reset with its source on the dump node and its sink on park, long before it
   is used again.
5. At the arm tap, about 2.7 ns after shr falls, pre rises and precharges C_S to vref
   until the next sensing edge; the phase latch may open again from then on.

Both latches are opened only while their own event stands and close once their output
has moved, so an event that arrives in any state moves the sequence on. A sensing
output that returns to the old phase, and holds there for about 3 ns (the timer's
back filter), ends a window that the replica never ended, so no state is a dead end.

Only chg and ph change at the sensing edge on the ramp that starts. While en is low
every integrator is held in reset with its source on the dump node, up, rw, shr
and clk are low, pre is high and phase A is selected. After en rises, integrator 1
ramps at once and integrator 2 leaves reset with a first shr pulse, which shares C_S
with C_L while both still sit at vref.

Layout of rcc
-------------

``layout/rcc.tcl`` draws rcc in Magic (``make layout``) from the kit's device generators
and wires that it draws itself, over the cell comp that ``layout/comp.tcl`` draws. From
the bottom up: the six MIM units in one row (Cr1, Cr2, C_L, C_S, Cr3, Cr4: C_L and C_S
side by side in the middle, C_L under the chopper and C_S under the loop's switches, the
vref units two on each side, all bottom plates joined on metal3 to vss), the PMOS row, a
channel of horizontal metal3 tracks (one a net), the NMOS row, a metal1 vss band that
ties the NMOS guard rings, a metal1 vdd band under the comparators' vdd rails, the two
comparators upside down, and a metal1 vss band over their vss rails. Every transistor
stands in its own guard ring, tied to its row's rail on the side away from the channel;
its terminals leave the row on metal2 columns to their tracks (0.16 um wide for vc1,
vc2, sp, sn, rp, rn, cs and vth), and the comparator pins and the capacitor plates reach
theirs on metal4 columns.

The comparators stand upside down so that their inputs, near comp's top, face the
channel, whose top rows hold their tracks: the inputs' metal4 columns are 14 um and 10
um long, against 52 um and 54 um on the first layout. xreplica is xsense flipped
left-right about the cell's vertical axis, their pin edges facing each other across a 37
um gap. Each pin takes the same metal2 stub and metal4 column on its own side, the
columns 3.5 um apart, s leaves at the left edge and r at the right, so the inputs and
outputs of the two comparators carry mirror-image wires of equal length (the script
stops when they differ, or when the pins are not mirror images). In the gap the output's
column lies outermost and en's column separates it from the inputs', so that the
decision does not couple back onto the input and from there onto V_TH. Under the axis
the chopper's transmission gates stand in mirrored order, c1 Mboff c2 c3 c4 | c8 c7 c6
Mtie c5: each sensing switch has its replica counterpart at the same distance from the
axis, so sp and rp (sn and rn) each meet two equal gates on mirrored stretches of one
track. Mboff stands opposite Mtie, which holds rp while en is low and is the only
difference between the two comparators' inputs; both turn their vss strip inwards, so
that the vth columns of c2 and c6 see vss on both sides of the axis. The inverters and
the bias diode sit left of the chopper, the loop's switches right of it above C_S and
the vref units; Mpre's cs strip lies away from its PMOS gate column, which runs the
whole channel (a gate line that couples more onto cs than its complement leaves a charge
on C_S each period, see the design notes). From the bottom the tracks keep V_TH between
vdd and vref, vc1 between cs and icp, which stop short of it, and vc2 between two empty
rows (all that the ramps carry adds to the integrators' capacitors), then the chopper's
and the loop's gate lines (pre, preb, shr and shrb each beside its complement, up in the
row of ib low in the channel, so that Mup's NMOS gate column runs beside its cs strip
about as far as upb's column does, and rw2 and rw2b sharing the rows of ph and phb), and
at the top the comparator inputs and above them s and r. The rows beside the inputs hold
nothing over their stretches (shrb and r start right of rp, s ends where sp starts), so
they need no vss shields.

The cell is 132.0 um x 88.8 um (``doc/rcc_layout.png``, drawn by ``make layout_png``).
``signoff run signoff/rcc.toml --only drc,lvs`` passes: no error in the kit's KLayout
deck or in Magic's full rules, and the extracted layout matches the schematic (98
devices, comp included). The wire estimates Cw_* left the schematic with the layout.

``signoff extract signoff/rcc.toml rcc`` gives the flat netlist with its wiring: 20.0 fF
on sp, 20.2 fF on rp (Mtie's column), 18.2 fF on sn and 18.3 fF on rn (comp's own input
wiring, 8.1 fF and 7.7 fF, included), 8.9 fF on s and 9.2 fF on r (1.1 fF of it to
shrb), 16.6 fF on vc1 and 18.4 fF on vc2, and about 51 fF on cs and 69 fF on vth (26.8,
29.6, 24.5, 24.8, 13.2, 13.5, 17.7, 24.1, 56.9 and 71.8 fF on the first layout). Of
these, 27.7 fF is the capacitance that Magic's extraction puts between a MIM unit's two
plates beside the device itself (one unit extracted alone shows it), the same on C_S and
C_L. Before the trim range was reworked, the whole oscillator with rcc and comp from
their layouts settled at 256.8 ns at tt, against 254.8 ns on the schematic and 260.2 ns
with the first layout (``signoff sim signoff/mikosc.toml osc --corner tt``; the design
notes give the causes and the steps); it now settles at 254.3 ns (``osc``, CI).
``rcc_loop`` at tt on that netlist (``signoff sim signoff/mikosc.toml rcc_loop --corner
tt -j 1``), against the schematic without wire estimates and the first layout:

===============================  =============  ============  ============
figure                           schematic      first layout  extracted
===============================  =============  ============  ============
sensing delay, rise / fall (ns)  2.95 / 3.19    5.69 / 5.82   5.39 / 5.52
replica delay, rise / fall (ns)  2.93 / 3.21    5.65 / 5.87   5.34 / 5.57
C_S seen by the sink (pF)        0.627          0.679         0.666
step on C_S (mV)                 71.1           65.7          67.1
V_TH still while deciding (mV)   0.52, 0.54     1.27, 4.37    1.30, 1.12
charge on C_L, phase A / B (fC)  -6.8 / -0.6    -9.4 / 0.6    -10.2 / 1.2
half-period change, A / B (%)    -0.59 / -0.05  -0.80 / 0.05  -0.88 / 0.10
===============================  =============  ============  ============

Most of the longer delay is the comparator's own wiring: on the first layout, with the
capacitances inside the two comp instances taken out of the netlist (a scratch ngspice
run of the same deck), the delays were 3.36 ns to 3.64 ns, V_TH moved 0.82 mV and 0.87
mV while they decided, and the charge on C_L in phase A was -8.6 fC. What was left
against the schematic came from rcc's wiring: C_S 8 % larger, and sp, sn, rp and rn
carrying 22 fF to 28 fF more than the 2 fF each that the schematic estimated. On the
present layout the charge on C_L in phase A is larger (-10.2 fC against -9.4 fC), while
the whole oscillator's period is shorter. The checks of the replica with its pair's
threshold shifted do not run on the flat netlist, which has no device names.

rcc on its own
--------------

``signoff/rcc.toml`` signs off the drawn rcc: DRC in the kit's KLayout deck and Magic's
full rules, LVS, and the specification's row 2 on the block alone, ``bias_halved_block``
(``rcc_bias.shift_pct``, at most 0.3 % at every corner). ``benches/rcc_bias.tcl`` runs
the extracted rcc alone inside ``benches/rcc_alone.spice``, whose stand-ins belong to the
bench and not to the IP:

* two integrators of two 24.75 um MIM units each, with PMOS and NMOS copies of 10 uA
  bench references and kit NMOS switches;
* the I/8 loop sink as an NMOS copy of a 1.25 uA diode, and the comparators' bias at ib
  as a PMOS copy of a bench reference;
* a sequencer of kit logic cells (``sky130_fd_sc_hd``) driven by s and r alone. It keeps
  the logic's order: the phase follows s with one delay stage of non-overlap, a window
  (up) runs from each sensing edge to the replica edge that follows it, the finished ramp
  keeps rising for a margin of four delay stages and then falls until r, shr runs from
  the first to the fifth tap of a delay line after r, the finished ramp is reset until
  the eighth tap, and pre rises there until the next sensing edge.

Because the window ends on the replica's own decision, the threshold advance follows
the replica's delay, as in the oscillator. The deck runs 4.0 us at full bias (5 uA into
ib) and again with the reference halved, and prints the shift of the settled
half-period from the sensing edges. With I and C held by the stand-ins, a half-period is
V_REF C / I plus the compensated decision time (delay less advance), so the half-period
moves as the decision time does.

=========  ===============  ===========  ===========
corner     half-period      shift (ns)   shift (%)
=========  ===============  ===========  ===========
tt         127.35 ns        0.202        0.159
ss_cold    142.49 ns        0.329        0.231
ff_hot     112.63 ns        0.274        0.243
=========  ===============  ===========  ===========

These are extracted rcc figures from the CI run of ``signoff run signoff/rcc.toml``
(runs of 4.0 us, about 265 s each inside CI). With each stand-in integrator's C as four
17.5 um units, before they became two 24.75 um units as in integ, the same run gave
0.183 %, 0.264 % and 0.098 %; the shift at ff_hot, 0.11 ns then and 0.27 ns now, moves
with small changes of the sequence's timing. With rcc inside its integrators, mirror,
logic and timer from their schematics, the same bench gave 0.152 %, 0.161 % and 0.156 %
before, a figure that signoff judged on the schematic. The stand-in sequencer is faster
than the project's logic and has no blanking or back filter, so the two benches do not
give the same figure; the row at ff_hot keeps about 19 % of its limit.

The timer
---------

The logic's intervals are timed by ``mikosc_timer``, a block of RC stages on the kit's
devices (32 MOS, res_high_po resistors of 18 kOhm to 82 kOhm and MIM capacitors of
3 um x 3 um and 4 um x 4 um). A kit delay cell costs 8 MOS for about 0.35 ns, so the
27 that timed the logic before were 216 of its 601 MOS; the mapped logic now has 341
(``scripts/count_mos.tcl`` on ``build/spice/mikosc_logic.spice``), of which 28 stretch
each phase latch's gate by one kit delay stage (see the design notes: a latch that
fell back at ff_hot).

The window line is five stages in a chain. The logic drives its input, line, with
window | ~en. Each stage is a resistor into a MIM capacitor, sensed by an inverter whose
threshold sits at half the supply and restored by a second inverter that drives the
next resistor, so rising and falling edges take the same time and every tap is a sharp
logic level. Two hold stages delay only a rising edge and reset at once on a falling
one (the back filter, and the late enable en_dly). Each chopper phase feeds the logic
back through one RC stage and one inverter, which sets the non-overlap gap.

The delays below are from the schematic (``timer_tran``, each tap loaded by a kit gate
input, ``signoff sim`` at each corner). The line's falling edges differ from its rising
ones by at most 0.46 ns at ss_cold and 0.21 ns at the other corners.

==================  =======  =======  =======  =====================================
rising edge, ns     tt       ss_cold  ff_hot   use
==================  =======  =======  =======  =====================================
tap_shr             0.86     1.32     0.66     shr rises after the window closes
tap_margin          3.75     5.53     2.93     the integrators switch
tap_end             5.52     8.19     4.30     shr and the finished reset end
tap_blank           7.61     11.29    5.93     the replica is listened to
tap_arm             8.18     12.19    6.36     the phase latch is armed again
back                3.01     4.67     2.29     s back at the old phase ends a window
en_dly              1.08     1.74     0.80     integrator 1 ramps after enable
ph, phb feedback    0.83     1.36     0.61     non-overlap of the chopper phases
==================  =======  =======  =======  =====================================

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and
ff_hot (ff, 1.98 V, 105 C, res and cap low). The RC product alone spreads from 0.78 to
1.25 of its typical value over them; the inverters add the rest at ss_cold. The
blanking stays above the replica's 4.5 ns at half bias at every corner, and each
window lasts at least the blanking, because the replica is not listened to before it.

Comparator layout
-----------------

``layout/comp.tcl`` draws ``comp`` in Magic from the kit's device generators and draws its
wires itself, metal1 up and down and metal2 across; ``make layout`` runs it and writes
``build/layout/comp.mag``. The geometry it computes (finger order, centroids, pitches) is
in ``layout/place.tcl``, which ``tests/layout_comp.test`` checks. The cell is 30.23 um wide
and 33.67 um high with its origin at the lower left, a metal1 vss rail over substrate taps
along the bottom and a metal1 vdd rail over n-well taps along the top.

From the bottom up: R1 as 20 segments of 8 um in series, beside the bias chain Mn0d to
Mn0a in one diffusion (vss, n3, n2, n1, pb) between two dummies of its size; a row of
substrate taps; the mirror row, where M3 and M4 share their source (d1, vss, x) between two
dummies of their size, followed by M5b, M5 and Mo2; then the n-well, with the input pair in
one row of eight 6 um fingers in the order ABBAABBA (A is XM1, B is XM2, so both centroids
sit at 3.5 pitches) between two dummies, M6a, M6b, Mo1 and Men beside it over M5b, M5 and
Mo2, and at the top the tail row: a dummy, Mt's 14 fingers and Mp0 in one diffusion, and a
dummy at its right end. Every dummy has its gate, source and drain on its well's rail, so
LVS drops it. The pair's drains face down onto the mirror, about 2 um away, and its gates
face up: inp and inn take 6.46 um of metal1 and 25.70 um of metal2 each from the gates to
the right edge, inn's step up beside the tail row making up for its shorter gate stubs.
The pair's outer diffusions are drains of XM1, so d1 carries three 6 um drain diffusions
and x two.

The ports are metal2 stubs 0.5 um long on the right edge (x = 30.23 um), nothing else of
metal2 reaches that edge, and no metal3 or above is drawn:

====  ==========
port  y, um
====  ==========
inn   30.985
inp   27.985
en    19.450
out   17.850
nb    4.040
====  ==========

DRC and LVS were run on ``comp`` alone with a configuration written under ``build/`` (kind
analog, kit sky130, the three corners, one cell ``comp`` with schematic
``build/spice/rcc.spice`` and layout ``build/layout/comp.mag``): ``signoff run
build/comp_check.toml --only drc,lvs`` passes both, the kit's KLayout deck and Magic's full
rules with no error and LVS with 18 devices and 7 ports matched; ``layout/comp.tcl`` also
runs Magic's full rules and ``make layout`` fails on any error. R1's segments each carry a
head of about 0.72 kOhm and 0.25 um of extra length in the kit's model, so the drawn R1
comes to about 179 kOhm against 160 kOhm for the one device of the schematic at tt.

On ``comp_delay`` at tt with the extracted netlist (the scratch configuration with the
bench added, ``signoff sim build/comp_check.toml comp_delay --corner tt``) the drawn
comparator takes 4.95 ns on the 4 mV/ns ramp and 1.73 ns more at half bias, against
2.87 ns and 0.96 ns for the schematic without its wire estimates (the same with
``--schematic``). The half-bias step stays under its 2 ns, but the delay is over the 4 ns
that the comparator is held to, and this is open. Magic finds 127 fF of wiring capacitance
in the cell. On the drawing before last (128 fF, 4.99 ns) the delay was 4.05 ns with all
of it scaled to 0.51, and 4.95 ns with R1 as one device of 160 um and its inner wiring
left out, so the wiring as a whole, not R1's segments, makes up the 2.1 ns. The design
notes give the steps from the first drawing's 5.69 ns.

Error budget
------------

Each source was given a share of rows 1 to 5 before sizing. Shares of row 3 add as
root-sum-square, shifts of rows 2 and 5 as a sum. The measured column gives each
source's sigma of frequency from the block mismatch benches, ``budget_mc`` (v2i with
its mirror, and capacitor pairs, 80 copies at tt in four draws of 20) and ``comp_mc``
(the comparator, 80 copies at tt in two draws of 40), both ``signoff sim`` on the
schematic, and the whole oscillator's figures from CI. ``budget_mc`` ran with each
integrator's C as four 17.5 um units and was not run again after they became two
24.75 um units of the same area, whose mismatch is the same to first order.

==============================  ========  ========  ========  ==================================
source                          row 3     row 2     row 5     measured, sigma of f
                                sigma %   shift %   shift %
==============================  ========  ========  ========  ==================================
V2I op-amp offset, PSRR         0.25      -         0.05      0.197 % (sigma(V_os) 0.98 mV)
PMOS mirror ratio               0.30      -         0.05      0.294 % (both integrators'
                                                              mean against I_REF)
residual delay t_d1 - t_d2      0.20      0.11      0.10      0.085 % (delay sigma 0.15 ns a
                                                              comparator, half of the
                                                              difference enters)
sink ratio and C_S/C            0.10      0.02      0.02      0.073 % (icp/I 0.92 % times
                                                              0.08), 0.018 % falling slope
resistor and MIM mismatch       0.13      -         -         0.097 % (string 0.096 %, C
                                                              0.010 %)
charge reaching C_L and ramps   -         0.03      0.05      see R1 and R3 of the review
vref loading                    -         0.03      0.03      icp dumps into vref: 1.25 uA
total                           0.47      0.19      0.30      0.378 % by root-sum-square;
                                                              whole oscillator 0.376 %
                                                              (``osc_mc``, CI, extracted
                                                              rcc; 0.351 % schematic), at
                                                              most 0.176 % at half bias,
                                                              supply 0.231 % (``supply``,
                                                              ss_cold)
==============================  ========  ========  ========  ==================================

The current terms enter one for one, because f = I/(2 C V_REF). Both comparators'
offsets cancel over a full period: the chopper moves the sensing trip point up in one
phase and down in the other, and the replica's trip point and the finished ramp's peak
move the two windows in opposite directions, so the loop, which integrates both
windows, keeps their mean. A relative error e of the loop sink against C_S/C moves the
threshold by e times the advance, about 40 mV at tt, so it enters f as
e (V_REF - V_TH)/V_REF, 0.08 e; a falling slope off by d enters as 0.04 d. The largest
term is the mirror's two-unit reference inside the converter, which both integrators
share (ich1 - ich2 has a sigma of only 0.19 %). Its cause is the reference's
size: two units of 3/20 against sixteen. Halving the term needs
about four times the reference's area. Four times the units at the same unit current
would either raise I_REF fourfold (a quarter of the string's resistance and 7.5 uA more
supply current) or grow every copy with it, so that pg would carry 124 units instead of
31 and the converter's pg pole would fall fourfold against a phase margin of 51.1 deg
at ss_cold. A longer unit (L = 40 um) would need about 0.2 V more of V_SG, which the
pass device does not have at ss_cold and code 127. The term is therefore not reduced;
row 3 is met with 0.25 % to spare.

Row 1 needs half a trim step plus the residuals: with steps of at most 0.3996 %
(``trim_steps``, tt, CI) the half step is at most 0.200 %; the best code at tt came
within 0.148 % (``trim_search``, CI: code 68 gives 3.9941 MHz and code 69
4.0082 MHz).

The tap tree is built of NMOS pass gates. The selected tap and every node on its path
sit at V_REF, where the PMOS half of a transmission gate never conducts, and the tree
carries no current.

Trim range
----------

I_REF is V_REF over the string below the selected tap. The string's 127 segments form a
geometric series: each code up takes 0.3985 % off the resistance below the tap, from
256.6 kOhm at code 0 to 154.8 kOhm at code 127 (twelve bottom units of 38.49 um at
W = 1 um; the segments are 1.47 um to 3.21 um at W = 1.41 um). ``tclsh
scripts/v2i_string.tcl 0.3985 256.54`` writes the lengths into ``xschem/v2i_str.sch``
from the step and the resistance at code 0, with each device's head resistance as the
kit's model has it, on the 0.005 um grid, each length rounded against the running
total. The steps come out at 0.3982 % to 0.3996 % on the converter alone and the
current spans 1.6575 from code 0 to code 127 (``trim_steps``, tt, schematic, CI).

Row 4 asks the untrimmed frequency to lie inside that range at every corner. The
frequency goes as 1/(R C), and 127 steps of at most 0.4 % can never span more than
1.004^127 = 1.660. The fixed time in each period (the timed model's residual delay
T_DEL) makes the frequency span about 0.2 % narrower than the current's (1.653 and 1.655
at 27 C against 1.6575). At the specification's three corners the resistor's temperature
coefficient works against the process spread, so ``trim_covers`` has room there. The row
``trim_reach`` of ``crossings/trim_reach.toml`` runs both ends of the range as
whole-oscillator runs (codes 0, 64 and 127, each from its own run, four periods averaged)
at the crossings that stress the range most, with the passives paired as at the corners.
``make trim_reach`` runs it outside CI, four corners at a time, in about 45 minutes
(about 140 core-minutes).

.. list-table:: Trim reach at the crossings (``make trim_reach``, rcc extracted, commit 0f18e2a)
   :header-rows: 1

   * - corner
     - code 64 (MHz)
     - code 0 (MHz)
     - code 127 (MHz)
     - margin over 4.00 MHz
   * - x_ss_hot_rc_high: ss, 1.62 V, 105 C, res and cap high
     - 2.9864
     - 2.3209
     - 3.8249
     - -4.38 %, open
   * - x_ff_cold_rc_low: ff, 1.98 V, -40 C, res and cap low
     - 5.3062
     - 4.1141
     - 6.8209
     - -2.85 %, open
   * - x_ss_room_rc_high: ss, 1.8 V, 27 C, res and cap high
     - 3.1223
     - 2.4221
     - 4.0040
     - +0.10 %
   * - x_ff_room_rc_low: ff, 1.8 V, 27 C, res and cap low
     - 5.1481
     - 3.9949
     - 6.6101
     - +0.13 %

Code 0 ran for 5.6 us at three of the corners and for 7.6 us at ff and -40 C, where a
kick at 3.5 us had left its 5.6 us run unsettled; the bench now runs it for 7.6 us.

At 27 C the untrimmed frequency of slow and fast parts spans 1.649 (3.122 MHz to
5.148 MHz), and the range is centred on it, so both ends reach 4.00 MHz by about 0.1 %.
That is about the size of the period's wander from one period to the next at ff, so the
margin is thin. From a slow part at 105 C to a fast part at -40 C the span is 1.777
(2.986 MHz to 5.306 MHz): the resistor body's +514 ppm/K adds 7.8 % to a process spread
that takes the whole range alone. No centring or shape of a 7-bit trim with steps of at
most 0.4 % reaches both, so a slow part at 105 C and a fast part at -40 C cannot be
trimmed to 4.00 MHz. The row stays open in ``signoff/pending`` after three recorded
attempts (design notes). A temperature compensation of the reference resistor, which the
specification leaves to later work, would close it.

Two changes bought the room at 27 C: the steps at the largest size that the 0.4 % row
allows after rounding (the span was 1.6295 with steps of 0.385 %), and C made of
24.75 um MIM units, whose edge moves them less at the capacitor corners.

At ff the whole oscillator's period wanders by up to 0.2 % at -40 C and 0.1 % at 27 C
from one period to the next. In 4 of the 28 distinct runs at ff that ``trim_reach`` made
while the range was reworked, one period was cut in two: clk fell, rose again within
0.5 ns and fell 13 ns to 14 ns later, after which the loop settled over about six
periods (ff, 1.8 V, 27 C, code 64, at 3.12 us, and three runs at ff, 1.98 V, -40 C, at
0.94 us to 1.99 us). The same deck run again with more nodes saved and a shorter stop
time did not cut that period. Its cause is not found, and it is open in
``signoff/pending``.

Crossings of the ranges
-----------------------

The specification's three corners pair slow transistors with a cold, low supply and high
passives, and fast transistors with a hot, high supply and low passives. The ranges allow
other crossings too, so each block's shortest bench is run once at five more corners
before the corners count as closed. ``crossings/mikosc.toml`` includes
``signoff/mikosc.toml`` and adds these corners, and ``make crossings`` runs the six block
benches at each of them with ``signoff sim`` on the schematic, three runs at a time and one
core each. Every run keeps what signoff printed, its figures and the rows they bear on, in
``build/crossings/BENCH.CORNER.log``, and its deck and ngspice log in
``build/signoff/crossings.sim.BENCH.CORNER/``. The target fails only when a run fails to
run. CI does not run this configuration, because it lies outside ``signoff/``. The whole
target took about 78 minutes of CPU time, or 32 minutes on three cores, in its last run,
where ``comp_delay`` ran on the extracted comp (28 minutes of CPU on the schematics).

=============  =======  ======  ======  ==================
corner         process  supply  temp    resistors and caps
=============  =======  ======  ======  ==================
x_ss_cold      ss       1.62 V  -40 C   nominal
x_ss_hot       ss       1.62 V  105 C   nominal
x_ff_hot_low   ff       1.62 V  105 C   low
x_ss_rc_low    ss       1.62 V  -40 C   low
x_ff_rc_high   ff       1.98 V  105 C   high
=============  =======  ======  ======  ==================

A corner that names no resistor or capacitor corner takes the kit's typical models for
both.

Of the specification's rows only ``converter_stability`` (``v2i_loop.pm_deg``, at least
45 deg) reads these benches, and it is met at every crossing. The other figures are held to
the targets that the design document and the design review give the blocks. I_REF should
settle within the 1.5 us that row ``converter_startup`` allows the whole oscillator
(judged on the ``startup`` bench, so no row is printed here). The comparator should take
at most 4 ns on the 4 mV/ns ramp and at most 2 ns more at half bias, and its tail should
keep the review's 150 mV of headroom, a line that the table holds the input pair to as
well. The replica should be undecided at the end of the blanking and decided at the end
of the window in all four checks of ``rcc_loop``, also with its input pair shifted by
10 mV and by 26 mV either way. A figure over its target is marked "over".

.. list-table:: Block benches at the crossings (``make crossings``, schematic)
   :header-rows: 1

   * - bench and figure
     - x_ss_cold
     - x_ss_hot
     - x_ff_hot_low
     - x_ss_rc_low
     - x_ff_rc_high
   * - ``v2i_loop`` phase margin at the worst of codes 0, 64 and 127, deg (row
       converter_stability, at least 45)
     - 50.3 met
     - 61.3 met
     - 58.5 met
     - 46.5 met
     - 69.6 met
   * - ``v2i_loop`` unity-gain frequency over the three codes, MHz
     - 0.76 to 1.07
     - 0.42 to 0.51
     - 0.51 to 0.61
     - 0.83 to 1.11
     - 0.44 to 0.64
   * - ``v2i_start`` I_REF within 1 % after enable, us (1.5 us)
     - 1.81 over
     - 1.57 over
     - 1.26
     - 1.80 over
     - 2.44 over
   * - ``v2i_start`` I_REF overshoot after enable, %
     - 18.3
     - 28.2
     - 70.0
     - 18.7
     - 254
   * - ``v2i_start`` final I_REF, uA
     - 2.61
     - 2.44
     - 2.80
     - 3.06
     - 2.10
   * - ``v2i_start`` highest string top after enable, V
     - 0.73
     - 0.78
     - 0.95
     - 0.73
     - 1.49
   * - ``comp_delay`` delay on 4 mV/ns, mean of both input orders, ns
     - 3.41
     - 3.65
     - 3.04
     - 3.33
     - 3.22
   * - ``comp_delay`` slowest of the four input orders, ns (4 ns)
     - 3.84
     - 4.03 over
     - 3.10
     - 3.82
     - 3.66
   * - ``comp_delay`` delay added at half bias, sensing and replica, ns (2 ns)
     - 1.20, 1.17
     - 1.27, 1.25
     - 1.10, 1.09
     - 1.24, 1.21
     - 1.09, 1.10
   * - ``comp_delay`` offset from the split of the input orders, mV
     - -1.73
     - -1.37
     - -0.05
     - -1.94
     - 1.74
   * - ``comp_delay`` supply current, uA
     - 25.2
     - 27.5
     - 30.5
     - 25.2
     - 32.8
   * - ``comp_delay`` tail V_SD at 0.6 V and pair V_SD at 0.4 V common mode, mV (150)
     - 233, 398
     - 433, 211
     - 574, 146 over
     - 233, 403
     - 877, 180
   * - ``comp_delay`` input capacitance at 0.5 V, p and n input, fF
     - 47, 54
     - 49, 60
     - 48, 63
     - 48, 53
     - 45, 60
   * - ``rcc_loop`` replica checks held as drawn, at +10 mV, -10 mV, +26 mV and -26 mV, of 4
     - 4, 4, 4, 4, 4
     - 4, 4, 4, 4, 4
     - 4, 4, 4, 4, 4
     - 4, 4, 4, 4, 4
     - 4, 4, 4, 4, 4
   * - ``rcc_loop`` half-period that the bench finds for its ramps, ns
     - 114.0
     - 110.1
     - 102.2
     - 102.6
     - 124.9
   * - ``rcc_loop`` replica delay, rising and falling output, ns
     - 2.98, 3.90
     - 3.42, 4.25
     - 2.89, 2.99
     - 2.81, 3.73
     - 3.60, 2.45
   * - ``rcc_loop`` V_TH before the second share, V
     - 0.414
     - 0.411
     - 0.401
     - 0.405
     - 0.417
   * - ``timer_tran`` tap_shr and tap_arm after the line's rising edge, ns
     - 1.07, 9.79
     - 1.06, 9.85
     - 0.74, 6.99
     - 0.86, 7.71
     - 1.08, 10.64
   * - ``timer_tran`` tap_blank after the line's rising and falling edge, ns
     - 9.04, 9.50
     - 9.13, 7.62
     - 6.50, 5.72
     - 7.09, 7.45
     - 9.98, 9.35
   * - ``timer_tran`` largest difference between a tap's rising and falling delay, ns
     - 0.46
     - 1.60
     - 0.83
     - 0.37
     - 0.66
   * - ``timer_tran`` back filter, en_dly and phase feedback, ns
     - 3.71, 1.41, 1.09
     - 2.95, 1.13, 0.86
     - 2.24, 0.82, 0.62
     - 2.87, 1.12, 0.86
     - 3.88, 1.31, 1.01
   * - ``logic_tran`` s to chg, s to up and r to up, ns
     - 7.44, 1.68, 1.56
     - 7.21, 1.52, 1.39
     - 5.02, 1.06, 0.98
     - 6.46, 1.68, 1.56
     - 6.30, 0.77, 0.69
   * - ``logic_tran`` window mismatch (r to up against s to up), ns
     - 0.116
     - 0.135
     - 0.087
     - 0.116
     - 0.083
   * - ``logic_tran`` shr width and phase non-overlap, ns
     - 5.57, 1.34
     - 4.33, 1.07
     - 3.35, 0.70
     - 4.41, 1.13
     - 5.33, 1.03
   * - ``logic_tran`` supply current, uA
     - 9.0
     - 9.7
     - 11.2
     - 8.6
     - 21.1

The ``v2i_loop``, ``v2i_start`` and ``rcc_loop`` rows are from a run of the target after
the trim range was reworked (commit 0f18e2a), ``rcc_loop`` on the rcc schematic, which
has carried no wire estimates since rcc was drawn. The ``comp_delay``, ``timer_tran`` and
``logic_tran`` rows are from the first run of the target, on the schematics with their
wire estimates; the rework does not touch those blocks, and that rerun simulated
``comp_delay`` on the extracted comp (its logs are in ``build/crossings``).

In ``logic_tran`` the chg and dis paths differ by less than 0.001 ns at every crossing.
The blanking (tap_blank after the line's rising edge) stays above the replica's delay at
half bias at every crossing, by 2.34 ns at x_ff_hot_low (6.50 ns against 4.16 ns), by
2.56 ns at x_ss_rc_low and by 4.5 ns or more at the others.

Misses and their causes
~~~~~~~~~~~~~~~~~~~~~~~

Converter start-up
^^^^^^^^^^^^^^^^^^

The converter alone brings I_REF within 1 % of its final value later than 1.5 us after
enable at four crossings. At the slow ones (1.57 us to 1.81 us) the pass device's gate pg
falls slowly. It reaches its lowest point 0.74 us to 0.96 us after enable, 40 mV to 77 mV
past its final value, and I_REF, then 18 % to 29 % over its final value, needs about
0.8 us more to come within 1 %. This is the slow start already open at ss_cold (1.87 us on
the whole oscillator).

At x_ff_rc_high the start is the worst of all, 2.44 us with a 254 % overshoot. The
start-up and the second stage pull pg down to about 0.5 V at both fast crossings (0.50 V
at 0.26 us after enable here, 0.46 V at 0.38 us at x_ff_hot_low), but at 1.98 V with the
resistors high pg belongs at 1.11 V. The mirror therefore carries up to 7.4 uA against a
final 2.10 uA, the string top rises to 1.49 V (0.64 V final), and I_REF comes within 1 %
only 2.44 us after enable. At x_ff_hot_low the same pull lands only 0.20 V below a final
0.67 V, and the overshoot is 70 %. The levels and times of pg in this part are from the
run before the trim rework, which gave settling times within 0.01 us and overshoots
within 1.5 points of these.

Comparator delay at x_ss_hot
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

At ss, 1.62 V and 105 C the two input orders whose output falls take 3.99 ns and 4.03 ns,
against 3.31 ns and 3.32 ns for the orders whose output rises. At balance the second
stage's output y sits at 0.66 V while the output inverter switches at 0.85 V, so a falling
output waits for y to climb 0.19 V, and the devices are at their slowest here. This
is the split between input orders that the design notes describe. With the resistors and
capacitors high at the same point the slower order takes 4.10 ns, the figure that the
design notes give (``signoff sim ... --corner ss_cold --at temp=105``).

Replica loop bench
^^^^^^^^^^^^^^^^^^

The first run of ``rcc_loop`` at the crossings failed at four of them because its
sensing edges came every 122 ns whatever its ramps did: with the capacitors low its
ramps stood 75 mV past V_TH at an edge, and with them high they never reached it. The
bench now places its edges on its ramps (see the design notes), and the replica holds
all four checks at every crossing, as drawn and with its input pair shifted by 10 mV and
by 26 mV either way.

Other observations
^^^^^^^^^^^^^^^^^^

The comparator's input pair keeps 146 mV at 0.4 V common mode at x_ff_hot_low, just under
the 150 mV line and the lowest of all crossings. It is the lowest value that the design
notes give for the pair.

The timer's taps come up to 1.60 ns earlier after a falling edge of the line than after a
rising one at x_ss_hot (tap_blank 7.62 ns against 9.13 ns), where the design document gives
at most 0.46 ns at its corners. The stage's sense inverter switches at 0.535 of the supply
at ss and 105 C, against 0.483 at -40 C, so a rising RC node crosses it later and a
falling one earlier. The taps timed from the window's close (shr, end and arm) come
earlier there, while the blanking, timed from its opening, keeps 4.5 ns over the replica's
delay at half bias.

The timed model
---------------

``model/mikosc.sv`` is the oscillator for the transceiver chip's simulations: module
``mikosc`` with the IP's ports (en, trim[6:0], clk, and vref and vdd as real inputs). It
reads like the period equation: each half-period of clk is

    T_half = (vref + V_OFF) * C / I(code) + T_DEL,  I(code) = I * (vref / VREF) * (1 + STEP/100)^(code - 64)

the time the integrator's ramp takes to reach the threshold at vref, plus the residual of
offset and delay. clk starts low, T_START after en rises, and stays low while en is low;
below VDD_MIN, with no vref or with an unknown code it is x. The supply's small effect on
the frequency (row 5) and temperature between the corners are not modelled.

Its parameters come from runs of the blocks at the corner that CI runs, by the command
bench ``model`` (``benches/model.tcl``), which writes them into ``model_params.txt`` in
its run folder, runs the model in Icarus (``benches/model_tb.sv``) at code 64 and prints
``err_pct`` against the whole oscillator at the same corner and code:

- **ramp run**: the converter, the mirror and both integrators with rcc as their load,
  enabled at 20 ns. I is the mirror's current into integrator 1 over its ramp to vref;
  STEP is the geometric step from the current at codes 0 and 127 (operating points);
  T_START is when the charge current has settled within 1 % after en. The same run
  gives the sink's current and C_S (from the slope on C_S while the sink runs), the
  comparators' bias current and the mirror's park voltage for the core run.
- **core run** (``benches/core_alone.spice``): rcc, the logic and its timer and both
  integrators, as drawn and synthesised, fed by bench copies of the ramp run's currents
  in place of the converter and mirror, preset like the whole oscillator and run as long.
  From its last periods: the threshold where each ramp crosses it, each ramp's level as
  its charge switch closes (the charge that the chopper left on it when it connected it
  to the sensing input), the sensing delay t_d1, the delay c from a sensing edge to the
  charge switch of the ramp that starts, the advance dV that the sink took from C_S in a
  window, and C, from each ramp's charge over its swing from its switch to its crossing.
  The core's own ramps are not used for their slope: its copies' output conductance
  bends them (design notes).
- ``scripts/modelparam.tcl`` turns these into V_OFF (the threshold's kick while the
  comparators decide, less the ramp's pedestal) and T_DEL = t_d1 + c - dV * C / I, with
  dV scaled by the oscillator's sink current over the core's. Its tests are in
  ``tests/modelparam.test``.

.. list-table:: Model parameters and agreement (``model``, CI, rcc extracted)
   :header-rows: 1

   * - corner
     - I (uA)
     - C (pF)
     - STEP (%)
     - V_OFF (mV)
     - T_DEL (ns)
     - T_START (us)
     - model (MHz)
     - transistors (MHz)
     - err_pct
   * - tt
     - 9.979
     - 2.619
     - 0.3978
     - -16.13
     - 0.499
     - 1.447
     - 3.93140
     - 3.93214
     - 0.019
   * - ss_cold
     - 9.117
     - 2.923
     - 0.4003
     - -16.09
     - 0.963
     - 1.826
     - 3.21014
     - 3.20704
     - 0.096
   * - ff_hot
     - 11.088
     - 2.339
     - 0.3953
     - -19.81
     - 0.169
     - 1.022
     - 4.94224
     - 4.93866
     - 0.073

The residual is large against the plan's: V_OFF of -16 mV to -20 mV is 3.2 % to 4.0 % of
the half-period. Most of it is the pedestal that the chopper leaves on a ramp as it
connects it to the sensing input, which sat at V_TH: 12.1 mV on vc1 and 18.4 mV on vc2
at tt (the core and whole-oscillator waveforms of ``model``, by hand, before the
integrators' MIM units were enlarged). The
threshold-advance loop does not see it, because it acts on the ramp before the sensing
edge and not on the threshold, so it shortens each half-period by about 4 ns; it is the
same in every period and is trimmed out with the rest of R*C. The two ramps also differ:
vc2 drives the sensing comparator's negative input in phase B, and its effective
capacitance over the swing is 1.2 % above vc1's at tt (2.648 pF against 2.616 pF). The
model takes the mean, as only the full period is compared.

The model's analog core for the logic's bench, ``model/mikosc_core.sv``, turns the
logic's switch lines into the comparators' events: two ramps, the chopper, the
threshold-advance loop with C_S, C_L and the sink, and two comparators with delay and
offset, at the design's typical values. The logic bench (``benches/logic_bench.tcl``)
runs the RTL and the netlist against it, with its hostile cases wrapped around the
core's s and r, and counts a failure for each settled half-period more than 2 % from the
period equation with the core's values (0 on both views in CI).
