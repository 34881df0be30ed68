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
R (code 64)            about 200 kOhm  res_high_po, 127 geometric segments
unit current           1.25 uA         I_REF/2, one unit PMOS of the mirror
I (each integrator)    10 uA           8 units
I/8 (loop sink)        1.25 uA         1 unit, NMOS turn-around
I_BC (comparators)     5 uA            4 units, into the bias diode at ibc
C (each integrator)    about 2.5 pF    4 unit MIM capacitors
C_S, C_L               C/4 each        1 unit MIM capacitor each
ramp slope I/C         4 mV/ns
half period            V_REF*C/I       125 ns
=====================  ==============  ===========================================

The unit MIM capacitor is cap_mim_m3_1 with W = L = 17.5 um. C, C_S and C_L are
all built from it, so C_S/C = 1/4 holds by construction.

In the mirror each group of equal units (8 for each integrator's source, sink and the
loop's turn-around, 4 for the comparators' bias) is one kit device with mult set to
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
mirror    vdd vss en pg pc ich1 ich2 idis1 idis2 icp ibc
integ     vdd vss ich idis vc chg chgb dis disb rst rstb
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
2. Until the blank tap of the window line (about 6.3 ns at tt) the replica output is
   not listened to: it still shows the old phase for one comparator delay after its
   ramp input is connected. At the margin tap (about 2.5 ns) the integrators switch: the finished ramp goes on rising until then, which raises the
   replica's start margin by about 10 mV, and the new ramp starts as late, so the
   margin cancels in the period.
3. Replica edge (r changes). The replica-phase latch opens; up, rw and dis_a fall and
   rst_a rises.
4. At the shr tap, about 0.9 ns later, shr rises (C_S shares its charge with C_L). shr
   stays high until the end tap, about 3.4 ns; rst_a falls with shr, so integrator a leaves reset with its source on
   the dump node, long before it is used again.
5. At the arm tap, about 2.7 ns after shr falls, pre rises and precharges C_S to vref until the next
   sensing edge; the phase latch may open again from then on.

Both latches are opened only while their own event stands and close once their output
has moved, so an event that arrives in any state moves the sequence on. A sensing
output that returns to the old phase, and holds there for about 3 ns (the timer's
back filter), ends a window that the replica never ended, so no state is a dead end.

Only chg and ph change at the sensing edge on the ramp that starts. While en is low
every integrator is held in reset with both sources on their dump nodes, up, rw, shr
and clk are low, pre is high and phase A is selected. After en rises, integrator 1
ramps at once and integrator 2 leaves reset with a first shr pulse, which shares C_S
with C_L while both still sit at vref.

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
input). The line's falling edges differ from its rising ones by at most 0.5 ns at
ss_cold and 0.17 ns at the other corners.

==================  =======  =======  =======  =====================================
rising edge, ns     tt       ss_cold  ff_hot   use
==================  =======  =======  =======  =====================================
tap_shr             0.86     1.32     0.66     shr rises after the window closes
tap_margin          2.46     3.72     1.89     the integrators switch
tap_end             4.24     6.39     3.28     shr and the finished reset end
tap_blank           6.32     9.49     4.90     the replica is listened to
tap_arm             6.89     10.39    5.33     the phase latch is armed again
back                3.01     4.67     2.29     s back at the old phase ends a window
en_dly              1.08     1.74     0.80     integrator 1 ramps after enable
ph, phb feedback    0.83     1.36     0.61     non-overlap of the chopper phases
==================  =======  =======  =======  =====================================

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and
ff_hot (ff, 1.98 V, 105 C, res and cap low). The RC product alone spreads from 0.78 to
1.25 of its typical value over them; the inverters add the rest at ss_cold. The
blanking stays above the replica's 4.5 ns at half bias at every corner, and each
window lasts at least the blanking, because the replica is not listened to before it.

Error budget
------------

Each source is given a share of rows 1 to 5 before sizing; the figure measured so far
stands beside it. Shares of row 3 add as root-sum-square, shifts of rows 2 and 5 as a
sum. Every measured figure is from the schematic.

==============================  ========  ========  ========  ==================================
source                          row 3     row 2     row 5     measured
                                sigma %   shift %   shift %
==============================  ========  ========  ========  ==================================
V2I op-amp offset, PSRR         0.25      -         0.05      sigma(V_os) 1.08 mV estimated from
                                                              the matching constants
PMOS mirror ratio               0.30      -         0.05      sigma 0.41 % estimated (16 units
                                                              against 2, L = 20 um)
residual delay t_d1 - t_d2      0.20      0.11      0.10      change at half bias 0.003 ns
                                                              (``comp_delay``, tt)
sink ratio and C_S/C            0.10      0.02      0.02      C_S/C = 1/4 by unit capacitors
resistor and MIM mismatch       0.13      -         -         string body about 830 um^2
charge reaching C_L and ramps   -         0.03      0.05      2.49 fC a half-period
                                                              (``startup``, tt; 3.62 fC
                                                              at ff_hot)
vref loading                    -         0.03      0.03      icp dumps into vref: 1.25 uA static
total                           0.47      0.19      0.30      whole oscillator: at most 0.018 %
                                                              at half bias (``bias_half``,
                                                              ss_cold); sigma 0.391 %
                                                              (``osc_mc``, tt); supply 0.448 %
                                                              (``supply``, ss_cold), all CI
==============================  ========  ========  ========  ==================================

Row 1 needs half a trim step plus the residuals: with steps of at most 0.386 %
(``trim_steps``, tt) the half step is at most 0.193 %; the best code at tt came within
0.157 % (``trim_search``, CI).

The tap tree is built of NMOS pass gates. The selected tap and every node on its path
sit at V_REF, where the PMOS half of a transmission gate never conducts, and the tree
carries no current.
