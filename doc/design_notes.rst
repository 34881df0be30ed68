Design notes
============

Each entry records a design failure met while building mikosc: what failed, its cause
and its fix.

Comparator: model bins stopped the run
--------------------------------------

nfet_01v8 fingers of 0.5 um to 0.55 um at L = 0.25 um, and pfet_01v8 of 6 um total
width at L = 1 um, stopped ngspice in BSIM4 parameter checking. The continuous models
have gaps between their bins there. The devices were moved to widths that fall inside
working bins.

Comparator: too slow at half bias
---------------------------------

The first comparator took 4.1 ns on the 4 mV/ns ramp and 1.94 ns more at half bias.
The mirror load and second stage at L = 0.5 um and a 4/0.5 input pair loaded the first
stage's output, and its slow recovery from saturation set the delay. With an L = 0.25 um
mirror and second stage and a 2/0.35 input pair the delay is 2.3 ns to 2.9 ns and grows
about 1.05 ns at half bias (``comp_delay``, schematic, all three corners).

Comparator: offset and current at ff_hot
----------------------------------------

At ff_hot the comparator showed 13 mV of offset and drew 74 uA. The regular-Vt NMOS
mirror needed more gate voltage than the input common mode plus the lvt pair's V_SG,
so the input pair sat in triode. An nfet_01v8_lvt mirror and second stage brought it to
7.7 mV and 35 uA.

Threshold pulled down at the B to A sensing edge
------------------------------------------------

V_TH fell about 6 mV at each B to A sensing edge, about 4 fC per half-period. The
replica's ramp switch, gated by phase and phqb alone, closed for a moment between phq
falling and the old phase falling, and put the held input onto the integrator that was
in reset at 0 V. The held value had also dropped 80 mV already, because rst_a rises
together with phq. Each ramp switch is now gated by the replica's own output as well, so
it opens at the replica's decision. The charge reaching C_L fell to -0.68 fC and
+0.42 fC per half-period (``rcc_loop``, schematic, tt).

Converter: trim steps grew with the code
----------------------------------------

The first string gave steps from 0.388 % at code 0 to 0.414 % at code 127, over the
0.4 % limit. The op-amp had a systematic offset that grew with its bias current: the
reference-side input device had only 0.13 V of V_SD because its load diode sat at 0.9 V
against 0.6 V on the other side. The loads were resized so both sides sit near the same
voltage. The offset is now 0.2 mV and the steps run from 0.382 % to 0.389 %
(``v2i_trim``, schematic, tt).

Converter: phase margin of 22 to 28 degrees
-------------------------------------------

Very large, long op-amp loads put a mirror pole near 0.5 MHz, and the string, the tap
tree and the large input gate put another near 0.8 MHz. Smaller loads, a narrower string
(w = 1.41 um and 1.0 um instead of 2.85 um and 1.41 um) and a 90 kOhm nulling resistor
as a lead zero raised the margin to 50 to 58 degrees (``v2i_loop``, schematic, three
corners).

Converter: gain inverted at DC
------------------------------

The tail is biased from pg, and the unequal drain voltages of the load turned that bias
into a positive local loop, so the op-amp's gain changed sign near its working point.
Equal load voltages (the fix above) removed it.

Converter: start-up latched or oscillated
-----------------------------------------

Several start-up circuits failed. Pulling pb also biased the second-stage load, which
drove pg back up. With pc not established, the cascodes blocked the current. A boost
into the tail node kicked the mirror node high through the input pair's gate-bulk
capacitance, because the bulk sat on the tail. A boost triggered from the sense tap
overshot, because the string lags. Current injected at the second-stage gate left a
drop across the nulling resistor that cut the second stage off at release. The input
pair's bulk is now at vdd, the start-up current goes into the Miller capacitor's node
with a pull-down on pc, and while en is low the Miller capacitor is shorted and the
second stage's source is opened.

Converter: model check failed at ss_cold
----------------------------------------

A pfet_01v8 of W = 0.42 um and L = 20 um fails the model's parameter check at ss and
-40 C (Pclm < 0). L = 15 um runs.

Converter: trim table took 9 minutes
------------------------------------

128 operating points with a reset between them each needed gmin stepping, 9 minutes in
all. One DC sweep of a code source, decoded into the trim inputs by behavioural sources
in the bench, takes about 1.5 minutes.

Converter: PMOS half of the tap tree
------------------------------------

The tap tree was first built of transmission gates, 508 devices. The selected tap and
every node on its path sit at V_REF = 0.5 V, where the PMOS of a gate never conducts
(V_SG = 0.5 V against a threshold of about 1 V), so the PMOS devices added only capacitance and a
quarter of the whole oscillator's devices to every transient. The tree is now NMOS pass
gates driven from trim0..6 and their inverses. The converter's phase margin rose from
56 to 58 degrees to 60.3 to 60.9 degrees at tt (``v2i_loop``, schematic).

Whole oscillator: the phase flop missed an edge with coarse time steps
----------------------------------------------------------------------

With a maximum time step of 0.4 ns to 2 ns the whole oscillator stopped after a few
half-periods: the phase flop's clock fell and its output did not move. Each step
crossed the flop's regenerative transition, and Newton iteration settled back into the
old state of its latch, which is also a solution. At 0.3 ns the periods scattered by
0.25 ns; at 0.2 ns they agree within 0.1 ns at 3 us (schematic, tt, run by hand), and
every whole-oscillator run uses 0.2 ns. It sets the CI time (about 100 s of CPU per simulated
microsecond).

Whole oscillator: stops at ff_hot
---------------------------------

At ff_hot the oscillator ran for about 1.2 us after enable and then stopped: vc1 ramped
on to 1.4 V with s high while the phase stayed put (``osc``, schematic, ff_hot, run by
hand with a few nodes saved). The saved nodes show s high and the phase unchanged; which
event flop missed its clock was not traced. The half-periods were still short then,
because I_REF was recovering from its start-up overshoot, and the comparator has 7.7 mV
of offset at ff_hot, so a replica decision can come close to the opening of the window.
Whatever the missed edge, the edge-driven logic had no way back from it: each event
flop's clock pulse ended only when its own output moved, so an event that arrived in the
state it would have set was lost for good. The same stop was seen at tt and -40 C
(``temp_drift``, 1.1 us after enable). The logic now takes each event by level: the phase
and replica-phase latches are open only while their event stands and close once their own
output has moved, and a sensing output that returns to the old phase ends a window the
replica never ended, so every state has a way on (see the next entries).

Converter: start-up overshoot
-----------------------------

After enable I_REF overshoots by about 177 % at tt and ff_hot before it settles, which
also drives the threshold advance 59 % past its final value and keeps ``startup.iref_us``
at 1.67 us at tt. Two changes were tried on the converter alone (``v2i_start``, run by
hand): a longer start-up injector (L = 8 um instead of 2 um) changed nothing, and
holding the first stage's output low while en is low cut the overshoot to 70 % at tt but
left 154 % at ff_hot and slowed ss_cold to 2.19 us. Neither was adopted; the start-up
is open and listed in ``signoff/pending``.

Whole oscillator: CI did not fit its time
-----------------------------------------

The first set of benches simulated about 318 us of the whole oscillator. With eight runs
side by side each simulated microsecond took about 200 s of CPU (one run alone about
110 s, because the runs share memory bandwidth more than cores), so CI would have taken
over two hours. Each bench now steps the supply, the trim code or the bias copy inside
one transient instead of starting again, a run lasts 3 us (5.5 us for start-up) and
averages its last four periods, and a mismatch sample lasts 2 us and averages three
periods. At tt the periods lie within 1.3 % of their final value from 1.1 us on and within 0.06 % from 1.9 us on
(``osc_trim``, schematic, tt). About 195 us remain, still far over the 150 core-minute
budget; this is listed in ``signoff/pending``.

Whole oscillator: frequency follows the supply
----------------------------------------------

At fixed trim the frequency rises with the supply: 3.924 MHz, 3.990 MHz and 4.048 MHz at
1.62 V, 1.8 V and 1.98 V at tt (3.1 %), and 1.5 % at ss_cold, against 0.4 % (``supply``,
code 64, schematic). The same bench at code 65 moved only 0.28 % from 1.8 V to 1.62 V
and then stopped after the step to 1.98 V, so part of the figure may be settling after
the 300 ns supply ramps rather than a static dependence; the two are not separated yet.
Each supply point was then given a settled run of its own, which left 0.424 % at tt
(code 66) and 0.448 % at ss_cold (code 122).

The converter and mirror were not the cause: their output currents change by 0.006 %
from 1.62 V to 1.98 V (DC sweep of v2i and mirror, tt, by hand). The half-periods at
1.62 V and 1.98 V, taken apart edge by edge in runs with the ramps, V_TH and the
switch controls saved (``osc`` deck at tt and code 64, by hand), showed that the
finished ramp rose 10.6 mV above its straight line at 1.62 V and 15.4 mV at 1.98 V when
its sink switch closed. While idle, each sink drew its current from vdd through a PMOS
switch, so the sink line (the 8-unit sink's drain and its wire, about 30 fF) sat at vdd
and put about 30 fF times (vdd - 0.5 V) onto the ramp at every closing. The falling
ramp then started higher, the window grew and V_TH fell, which shortened the
half-period by 0.63 ns at 1.98 V against 1.62 V, most of the 0.65 ns seen. With the
idle line held at 0.5 V instead (a trial with an ideal source, by hand) the change was
0.16 ns. The sinks now idle on park, a node that a follower in the mirror holds about
one V_GS above vss, through an NMOS switch. The spread at the code in use is 0.184 %
at tt (code 69), 0.181 % at ss_cold (code 124) and 0.110 % at ff_hot (code 9)
(``supply``, ``signoff sim``). At code 64 it is 0.13 % at tt, 0.15 % at ss_cold and
0.10 % at ff_hot (``osc`` deck at 1.62 V, 1.8 V and 1.98 V by hand, 2.4 us each, the
mean of the last four half-periods).

Logic: a replica that had not decided ended every later window at its start
---------------------------------------------------------------------------

In the logic bench, after a few windows in which the replica output was forced to its
decided level as the window opened, every later window closed 1 ns after it opened, for
up to seven half-periods after the forcing ended (``logic_bench``, Icarus). The undecided
state of the replica in one phase is its decided state in the other, and the comparator
output still shows the old phase for one comparator delay after the chopper swaps. A
window cut short left the replica undecided, so at the next swap its output read as
decided at once, which cut that window short too. Two changes break the loop: the
logic does not listen to the replica for six stages of the window line (about 2.6 ns)
after a window opens, and the replica's ramp input of the new phase is connected to its
ramp (rw1, rw2) before the other input reaches V_TH, so the replica starts each window
undecided whatever it held.

Logic: sensing chatter ended windows early
------------------------------------------

The first way out of a window that the replica never ends took the sensing output's
return to the old phase at once. With the bench's chatter on s (bounces 1.2 ns to 3 ns
apart, each up to 1.5 ns long), bounces ended windows and moved the phase twice in a few
nanoseconds (``logic_bench``, Icarus). s must now hold the old phase through five delay
stages, each of which restarts on a bounce, before it counts; three stages still let a
1.5 ns bounce through.

Whole oscillator: a closed latch flipped with coarse time steps
---------------------------------------------------------------

With the level-taken logic and a maximum time step of 0.5 ns to 2 ns, the phase latch
flipped in one time step of 0.23 ns while its gate was closed, as the replica event
arrived, and the clock showed 2 ns and 15 ns periods (``osc``, schematic, tt, run by hand
with the latch's inner nodes saved). The storage node of a kit latch holds about 2 fC,
below ngspice's default charge tolerance for the truncation error (chgtol = 10 fC), so
nothing rejected the step in which Newton iteration settled in the other state of the
keeper. chgtol = 1 fC or trtol = 1 removes the flip at 1 ns steps but costs 81 s to 99 s
of CPU per simulated microsecond, against 64 s at the 0.2 ns maximum step that every
whole-oscillator run keeps. At 0.2 ns the periods scatter by about 0.1 % around their
value at 0.1 ns (251.0 ns against 250.8 ns at tt, run by hand), which bounds the
resolution of every whole-oscillator figure.

Whole oscillator: frequency runs from enable did not settle
-----------------------------------------------------------

With the settle check in place, no frequency run that started from enable passed within
2 us at tt: I_REF takes 1.4 us to 1.9 us to settle within 1 % after enable, and its
overshoot moves the threshold advance with it (``osc``, schematic, tt). The frequency
runs now start enabled from the operating point, with both ramps held at 0 V and the
threshold preset 20 mV below vref while it is solved; without the ramps held the
oscillator has no operating point and ngspice falls back to a slow transient one. The
periods are then within 0.1 % of their final value from the third period on
(``osc``, schematic, tt, run by hand for 3.2 us). Start-up from enable is measured by
``startup`` alone.

Flow: the latch data paths borrowed a whole half-period
-------------------------------------------------------

The stock flow on the level-taken logic reported -60 ns of setup slack at both corners:
the timer let the phase latch borrow through its data input, which comes from the other
latch, and then timed the path from there to ph against the 5 ns bound (``flow``). The
data input of each latch is settled long before its gate opens and holds still until the
latch has moved, so it is a false path in the constraints; the slack is then 1.35 ns at
the slow corner and 3.85 ns at the fast one (``flow``).


Converter: 5 uA drawn while disabled
------------------------------------

While en was low the Miller capacitor, shorted to pg at vdd, drove current through the
nulling resistor into o1 and backwards through the input pair into the first stage's
mirror: 5.1 uA at tt, 2.4 uA at ss_cold and 7.7 uA at ff_hot with the converter disabled
(``v2i_start``, schematic, supply current before enable, run by hand). The same path left
o1 at 1.3 V, which turned the second stage hard on at enable. An nfet_01v8_lvt switch
(W = 4 um) in series with the resistor, gated by en, and a pull-down on o1 while en is low
remove it: 0.4 nA at tt, 0.09 uA at ff_hot. The string top no longer falls below ground
after enable (lowest -0.009 V, against -0.15 V to -0.38 V before).

Converter: a switch in the nulling resistor cost the phase margin
-----------------------------------------------------------------

The first switch in series with the 90 kOhm resistor was an nfet_01v8 of W = 1 um. At
ss_cold it added about 50 kOhm: the margin at code 127 fell to 6.9 deg and the start-up
rang at 2 MHz for microseconds (``v2i_loop``, ``v2i_start``, schematic, ss_cold). An
nfet_01v8_lvt of W = 4 um adds 1.2 kOhm at ss_cold and 0.3 kOhm at tt; the margin is 51.7
to 63.4 deg.

Converter: the long mirror devices hide current while pg moves
--------------------------------------------------------------

The pass device and the mirror copies (L = 20 um) take about 100 ns to fill their
channels. While pg falls their drains give up part of that charge: the nodes between
main devices and cascodes, and nb, are pulled below ground (nb to -0.5 V), the mirror
outputs carry no current until pg slows, and a pg step of 5 mV in 5 ns shows as a 15 %
spike at the mirror outputs. A start-up that stops on a measured current, or hands over
with a fast step on pg, overshoots by this hidden current (``v2i_start``, schematic, tt,
run by hand with the inner nodes saved).

Converter: the loop cannot settle in 0.7 us
-------------------------------------------

With en held high, a vref step from 0.475 V to 0.5 V settles I_REF within 1 % in 0.42 us
at tt and 0.46 us at ss_cold; a step from 0.4 V takes 0.94 us and 0.97 us with 2.8 % and
5.4 % overshoot (run by hand on the ``v2i_start`` netlist). The tap lags the string by
124 ns (the 240 um^2 input gate behind the tap's 44 kOhm and the tree) and the loop's unity
gain is 0.6 to 1.0 MHz. A 60 kOhm or 45 kOhm nulling resistor, or a 2.0 pF Miller
capacitor, settled no faster (0.85 us to 1.46 us for the 20 % step at ss_cold) and cost 5
to 15 deg of margin (``v2i_loop``). The 0.7 us budget needs I_REF within about 5 % of its
final value 0.25 us after enable.

Converter: replica pre-bias not adopted
---------------------------------------

A start-up that sets pg from the string was built and dropped. A source follower held
the tree output at vref, the pass current went into a diode instead of the string, a pg
replica (pfet_01v8_lvt, L = 4 um) carrying 20 times the follower current set pg, a copy
of the second stage's load held the Miller node, and the pass current reaching 0.85 of
the follower current, or a timeout, ended it. Best figures (``v2i_start``, schematic,
code 64): overshoot 10 %, 6 % and 14 %, within 1 % after 1.33 us, 1.77 us and 1.28 us at
tt, ss_cold and ff_hot, string top at most 6 % over its final value. It was not adopted:
the margin fell to 36 deg at ss_cold, code 127 (``v2i_loop``); the landing varied from
115 % to 128 % of final between corners; and the hand-over still pushed I_REF 10 % to 14 %
over while the string top settled for 100 to 200 ns.

Converter: nfet of W = 0.42 um, L = 20 um stops the operating point at ss_cold
------------------------------------------------------------------------------

A sink of that size in a start-up stopped ngspice's operating point at ss and -40 C
(gmin and source stepping failed). L = 15 um runs, as for the PMOS of the same size.

Converter: a stronger start-up pull-up latched the converter
------------------------------------------------------------

With the Miller node preset to vref and the start-up's weak pull-up shortened to
L = 6 um, the start-up never released and the converter settled at 1.8 times its I_REF
(``v2i_start``, schematic, tt, run by hand).

Comparator: offset of 33 mV
---------------------------

The 2/0.35 lvt input pair and the 0.84/0.25 mirror gave an offset sigma of about 33 mV
(twenty copies with mismatch, tt), more than the replica's 25 mV start margin. Both
were too small, and the mirror, in weak inversion, entered at more than full weight.
The pair is now 24/1 (bulk on vdd) and the mirror 1.5/2.5; sigma is 4.3 mV to 5.4 mV
over 80 draws (``comp_mc``, schematic, three corners, two samples of 40 copies each).

Comparator: the large input pair slowed it to 4 ns to 5 ns
----------------------------------------------------------

With a 16/1 pair the delay rose from 2.9 ns to 4.1 ns (5.2 ns with a 2/2 mirror) at
tt. The high-gain first stage drove x to 0 V while the input was far from the
threshold, and x then had to slew about 0.6 V after the crossing. A res_high_po of
about 160 kOhm from x to d1, which carries no current at balance, holds the gain near
8; the delay fell to 2.6 ns to 3.3 ns at tt (run by hand, schematic).

Comparator: a long mirror needs a long second stage
---------------------------------------------------

A single-ended second stage trips where its device matches the mirror diode. With the
mirror at L = 2 um to 4 um, a matched second stage put 10 fF to 60 fF on x (8.4 ns at
tt); a short one left a systematic offset of 5 mV to 12 mV. Source degeneration of a
short mirror slowed the second stage to 7.7 ns, and an NMOS differential second stage
had only 66 mV to 100 mV across its tail source. The second stage is now a
pseudo-differential pair that compares x with d1 through two small matched devices
(run by hand, schematic, three corners).

Comparator: input pair in triode at ff_hot
------------------------------------------

With the 2/4 mirror, d1 sat at 0.71 V at ff_hot, while the pair's tail was at 0.78 V at
0.4 V common mode: 67 mV across the pair. The pair's bulk moved from the tail to vdd,
which raises its V_SG by the body effect where the tail is low. The pair keeps 146 mV
to 394 mV at 0.4 V, and the tail source keeps 233 mV at 0.6 V and ss_cold
(``comp_delay``, schematic; crossings run by hand).

Comparator: current of the second stage follows d1
--------------------------------------------------

The pseudo-differential stage's current is set by d1 through short devices, so it
tracks the mirror's size, the tail current and the corner: 36 uA to 49 uA at tt in
early sizes. The reference device is now 0.42/0.9, the bias branch is four stacked
copies of the bias diode (about 1.1 uA), and the comparator draws 29.0 uA at tt
(``comp_delay``, schematic).

Comparator: delay differs between input orders
----------------------------------------------

The two input orders differ by up to 0.8 ns at ss_cold and 1 ns at ff_hot, with
opposite signs: a systematic offset of -1.5 mV to +2 mV. The pseudo-differential stage
balances at the PMOS diode level y2 (0.5 V at ss_cold, 1.1 V at ff_hot), which the
output inverter's threshold does not follow. Shifting the threshold, a threshold
matched to the load device, a longer load and a cascode on the second stage did not
remove it. The worst order is 3.90 ns at ss_cold and 4.10 ns at ss, 1.62 V and 105 C,
against the 4 ns target. This is not fixed yet.

Comparator: hand runs disagreed with signoff
--------------------------------------------

A plain ngspice run of the comp_delay deck gave 2.86 ns and 32.2 uA where signoff gave
2.97 ns and 30.3 uA. signoff starts ngspice with ngbehavior=hsa; hand runs now use the
same start-up file.

Comparator: the larger input pair moves more charge onto C_L
------------------------------------------------------------

The 24/1 input pair puts about 47 fF on inp and 55 fF on inn at 0.5 V (up to 63 fF at
ff, 1.62 V and 105 C), against about 10 fF to 20 fF before (``comp_delay``, schematic).
A replica input held just below V_TH moves onto V_TH at the next swap with C_in times
that step, so the charge that reaches C_L grows in proportion; the figure is measured
by ``startup.cl_charge_fc`` against the budget's 0.625 fC line.

Whole oscillator: the operating point failed at ff_hot
------------------------------------------------------

At ff_hot every stepping method failed on the preset start and ngspice fell back to its
default pseudo-transient of 10 us, so each whole-oscillator run at ff_hot took about
four times as long as at tt (1,976 s against 435 s for the same 2.2 us in CI). The
phase latches were left free: with the comparators they form a loop that has no
stable solution for the solver to find. Both latch outputs now start low, the state
that the held ramps and the preset threshold agree with, and the operating point
converges by dynamic gmin stepping in about 2 s at ff_hot (the same deck with and
without the latch states, 2 ns runs by hand).

Whole oscillator: ngspice used Sparse 1.3
-----------------------------------------

ngspice 45 here starts with Sparse 1.3 as its linear solver. With ``.option klu`` the
same 1 us at tt took 58.6 s instead of 98.3 s, both matrix load and factor time
falling (by hand, one run alone).

Whole oscillator: a latch fell back at ff_hot
---------------------------------------------

At ff_hot the replica phase latch, opened by the replica's edge, moved its output to
0 V and back to 1.98 V within 0.4 ns, then took the event again 1 ns later (``osc`` at
ff_hot with the inner nodes saved). Its gate closed through its own output (rphase to
the window and listen terms) faster than its storage node flipped. The window closed
twice, the finished ramp's reset started and stopped, and the threshold took a step of
about 15 mV, so the last periods moved by 1.8 % and the settle check failed. This was
with the kit's delay line. Every event and window term was then made to read the
phases through one kit delay stage, to hold a latch open about 0.3 ns after its output
had moved; with the RC timer that change made the threshold wander by up to 30 mV at
ff_hot (V_TH at the opening of 24 windows: 0.417 V to 0.460 V), where the same run
without it settles at 0.460 V and 0.462 V in turn. The stage was taken out again, and
the fall-back came back with the RC timer: a second window of 0.78 ns right after a
regular one at ff_hot, which broke the start-up's run of ten good periods and a
supply point's settle check (CI run, ``startup`` and ``supply`` at ff_hot, code 4).
Each latch's gate is now stretched instead: the gate opens at once through an and2
and closes only when a delayed copy of the event gate has followed, one kit delay
stage later. The events, the window and every decode term read the latches
directly, as before. With the stretch the start-up run at ff_hot shows no second
window (its 50 windows last 10.8 ns to 18.5 ns) and settles, and the supply points at
ff_hot settle (CI run: ``startup`` 3.80 us, ``supply`` 0.252 % at ff_hot).

Whole oscillator: larger time steps broke the sequence
------------------------------------------------------

A maximum step of 0.4 ns or 1 ns at tt gave half-periods of 27 ns and 143 ns after a
few good ones: at 1 ns the finished ramp was not reset after a window, and the next
window opened on a ramp already near V_TH. 0.3 ns ran and saved 3 %, 0.5 ns ran and
saved 27 %; with 0.4 ns failing between them, the runs keep the 0.2 ns maximum step
(2.4 us runs by hand at tt, with KLU).

Timer: one inverter a stage was slow at ss_cold
-----------------------------------------------

The first window line had one inverter a stage, which both sensed the RC node and drove
the next resistor. Its taps came 68 % later at ss_cold than at tt, while the resistor and
capacitor alone are only 25 % slower there, and each tap rose over more than 1 ns
(``timer_tran`` prototype, run by hand at three corners). Near its threshold the inverter
had little gain left against the resistor that it drove, so the slow RC node gave a slow
tap, and the next stage added the slow edge to its own delay. Each stage now has a sense
inverter that sees only the gate of a second, driving inverter. The taps are now 50 %
later at ss_cold and 22 % earlier at ff_hot than at tt, with sharp edges and rising and
falling delays within 0.5 ns (``timer_tran``, schematic).

Logic bench: a window that opened as the rules resumed
------------------------------------------------------

With the timer's model in place, seed 6 of ``logic_bench`` reported that chg and dis did
not follow the phase, 0.45 ns after a window opened (Icarus, RTL and netlist). The window
had opened a few steps before the rules resumed after a short en pulse, and the bench
recorded the rise of up only while its rules were active, so it judged the margin from
an older window. The logic had switched the integrators at the margin tap as it should.
The bench now records the rise of up with the other edge times, whatever state its
rules are in.

Whole oscillator: the start at ss_cold outlasts the run with the timer
----------------------------------------------------------------------

With the RC timer, ``osc`` and ``osc_trim`` at ss_cold fail their settle check: the
periods run 294.7, 294.8, 304.7, 308.5, 310.0, 310.5 and 310.9 ns, still rising at the
end of the 2.4 us run, where the kit delay cells gave 319.6 ns falling to 311.5 ns
(``osc``, schematic, ss_cold, both run by hand). The settled value is the same. In a run
with the inner nodes saved, the run opens a window 0.5 ns after it starts, before any
ramp has crossed, and the next window lasts 48 ns; V_TH falls from 0.462 V to 0.399 V
during the swap that opens it, which is about 38 fC taken from C_L, and the loop then
needs more periods than the run holds. The same first window, and a 39 ns second one,
are seen at tt with the kit delay cells too (``osc_trim``, tt). The likely path is a
replica input held near 0 V after the first window and moved onto V_TH at the swap.
The cause was the start itself: the initial condition held each latch's output low,
but the solver had left the phase latch's storage node high, so the latch flipped at
the first step and opened a window on ramps at 0 V. Each latch is now held at its
storage nodes too, and the first window opens on the first crossing: at ss_cold the
periods run 318.6, 314.5, 312.5, 311.7, 311.2, 311.2 and 311.0 ns and the run settles
(``osc_trim``, ss_cold, by hand).


Replica: a -10 mV offset in phase B
-----------------------------------

With the replica's input pair shifted by -10 mV, ``rcc_loop`` at tt found its output
still high at the phase-B check, where it should have fallen; as drawn and with +10 mV
all four checks hold (``signoff sim``, tt). The offset sigma is 4.45 mV to 4.65 mV
(``comp_mc``, tt, two samples of 40 copies), so -10 mV is a little over two sigma: the replica's start margin is
not yet four sigma of both comparators' offsets together. This is not fixed yet.


Replica: start margin after the sink fix
----------------------------------------

The step that the idle sink line put onto the finished ramp had also raised the
replica's start margin. Without it, the falling ramp started 30.5 mV above V_TH at tt
and 1.98 V (``osc`` deck by hand, code 64), against 30.5 mV for four sigma of both
comparators' offsets together at ff_hot (``comp_mc``: 5.39 mV, the larger of two draws
of 40 copies). The timer's margin stage now has twice its resistance (R2 about
82 kOhm), so the integrators switch 1.3 ns later at tt and the finished ramp rises that
much longer. The new ramp starts as late, which cancels in the period: 3.9274 MHz
before and 3.9247 MHz after at tt (``osc``). The start margin is 36.7 mV at tt,
41.2 mV at ss_cold and 37.5 mV at ff_hot (``osc_trim``, row replica_start_margin).
With the replica's input pair shifted by four sigma of both offsets together (26.3 mV
at tt, 24.3 mV at ss_cold, 30.5 mV at ff_hot, either sign), the oscillator runs with
windows of 12.1 ns to 25.3 ns at tt, 19.1 ns to 34.6 ns at ss_cold and 9.1 ns to
20.4 ns at ff_hot, all longer than the blanking, and its frequency moves by at most
0.06 % (``osc`` deck at code 64 by hand, 2.4 us).

Replica bench: fixed edges at other corners
-------------------------------------------

``rcc_loop`` timed its sensing edges every 122 ns whatever its ramps did, so at the
crossings with the capacitors low or high, at ss_cold and at ss and 105 C its ramps were
75 mV past V_TH at an edge or never reached it, and its replica checks failed or found
nothing (``make crossings``). The bench now places its edges on its ramps: a first run
finds the half-period that puts a sensing edge 4.5 ns after its ramp crosses V_TH, as
the sensing comparator and the logic do at tt, and the bench then runs with it. Its
integrators switch 4.8 ns after an edge, as at the margin tap, and its replica is
checked at the end of the blanking (7.9 ns) and at the end of a 36 ns window.

Threshold: V_TH moves while the replica decides
-----------------------------------------------

The review asks for V_TH within 0.1 mV while the replica decides (R1) and for at most
0.625 fC reaching C_L between shares (R3). The whole oscillator moves V_TH by up to
2.5 mV inside a window at tt and puts about 2.5 fC onto C_L between shares, with
opposite signs in the two phases (+2.2 fC and -2.5 fC, so about -0.3 fC a period;
``osc`` deck at tt and code 64, by hand, V_TH followed edge by edge). The largest steps
come while the finished ramp rises after the sensing edge (2.6 mV to 2.9 mV) and when
the replica decides (+1.9 mV or -1.3 mV by phase). V_TH carries the gate of one
input device of each comparator, 24/1 in weak inversion, whose charge follows the other
input over the pair's linear range of about 100 mV: about 80 fF of coupling onto the
0.63 pF of C_L. Three attempts were made:

1. The replica's ramp switches were gated by its own output, which removed a 6 mV step
   at the B-to-A sensing edge (the entry on the threshold pulled down above); that was
   with the first 2/0.35 input pair.
2. C_S, C_L and the loop sink doubled (two unit capacitors each, two sink units): the
   movement falls from 2.45 mV to 1.32 mV and the charge stays at 2.63 fC, half the
   step on V_TH; the frequency moves by 0.16 % (``osc`` deck at tt, by hand). Not
   adopted: neither bound is reached, and the rows that the two bounds protect (rows 2
   and 5) are met with 0.27 % and 0.22 % to spare.
3. The replica's input pair at half its area (12/1): 2.69 mV and 2.71 fC, no better,
   because the sensing comparator's pair sits on V_TH too, and the replica's offset
   sigma would grow by the square root of two against its start margin. Not adopted.

Holding V_TH within 0.1 mV needs about 25 times less coupling, that is a buffered
threshold or input devices that the offset does not allow. R1 and R3 stay listed in
``signoff/pending`` with these figures.

Whole oscillator: the first chopper swap of a preset run stepped V_TH by 17 mV
-------------------------------------------------------------------------------

Runs that start enabled from the operating point took five or more periods to settle:
the first period at tt was 6 ns long, and at 2.0 us some mismatch samples still drifted
by 0.13 % against the settle check's 0.15 % (``osc_trim``, schematic, tt; ``osc_mc``
samples 12 and 37 rerun by hand). With the inner nodes saved, V_TH stepped from 0.465 V
to 0.483 V at the first swap of the chopper: the replica's input rp, which phase A
leaves floating, had been solved at 0.72 V, and the swap connected it to C_L. In a
running oscillator rp holds about 0.45 V from the window before. The preset now holds
rp at the threshold too, and the threshold itself starts near where the loop settles at
the corner's process (0.463 V at tt, 0.457 V at ss, 0.464 V at ff). The first period's
error falls to 1 ns at tt and 0.8 ns at ss_cold, the drift of the last two periods at
2.0 us to 0.008 % at tt, 0.092 % at ss_cold and 0.053 % at ff_hot, and to 0.07 % for
sample 12 at 1.8 us (runs by hand). The frequency runs are now 2.0 us long from the
preset and the mismatch runs 1.8 us, against 2.4 us and 2.0 us before. With rcc
extracted the loop settles 7 mV to 10 mV lower (0.4555 V at tt, 0.4475 V at ss_cold,
0.4545 V at ff_hot), and from the schematic's presets ``osc_trim`` at ss_cold and
``rcc_bias`` at ss_cold failed the settle check at 2.0 us (drift 0.36 %); the presets now
follow the extracted values.

rcc layout: device cells without metal1
---------------------------------------

The first run of ``layout/rcc.tcl`` stopped: it found no metal1 on the generated
transistors. It had asked the kit's generator for viasrc, viadrn and viagate of 0,
taking them for the metal1-to-metal2 vias; they are the coverage of the local
interconnect contacts, and at 0 the generator draws no metal1 on source, drain or gate.
They are left at 100, and the script draws its own via1 beside each device.

rcc layout: metal3 pads below the minimum area
----------------------------------------------

Magic's full rules found 36 met3.6 errors (area below 0.24 um2). The via stacks from
metal1 or metal2 up to metal4 (the vdd band down the cell's edges, the comparator pins)
left a 0.4 um square of metal3 (0.16 um2) where no track runs. Such pads are now
0.52 um square; pads on a track keep the track's 0.4 um width.

rcc layout: a run painted over the last one
-------------------------------------------

After the channel's tracks were reordered, LVS found the ports en and ib, ph and phb, and
vss, s and r shorted, although the script's own spacing checks passed. ``load rcc``
had read the rcc.mag of the previous run, so the new wires were painted over the old
ones, and every metal2 column kept a via2 on its net's old track. The script now deletes
rcc.mag before it starts the cell.

rcc layout: comparator pins inside comp's bounding box
------------------------------------------------------

With the drawn comp the script stopped: no pin touched the right edge. One pin's
metal2 stands 0.16 um out of comp's declared outline (its FIXED_BBOX, 35.32 um wide),
so the bounding box of the cell's contents is 35.48 um wide and the pins end inside it.
The script takes the outline from FIXED_BBOX where the cell has one.


rcc layout: the extracted oscillator ran 2.1 % slow
----------------------------------------------------

With rcc and comp simulated from their layouts, the whole oscillator settled at
260.2 ns at tt against 254.8 ns on the schematic (``signoff sim signoff/mikosc.toml osc
--corner tt``, comp as drawn at d21669f). Reruns of the run's ``osc.sp`` by hand on
edited copies of its ``cells.spice`` (groups of rcc's capacitors taken out, or taken
from another layout's extraction) found three causes.

1. The ramps. Every femtofarad on vc1 and vc2 adds to the integrators' 2.5 pF: their
   17.7 fF and 24.1 fF in rcc cost 1.8 ns (258.4 ns without them), about 0.04 ns a
   femtofarad. vc2 ran beside the vss track for 87 um (12 fF to vss).
2. The loop's gate lines kick C_S. A gate line on the PMOS side (preb, upb, shrb) runs
   the whole channel from the PMOS row up to its track among the other gate lines, its
   NMOS partner only a few rows: on the first layout cs took 1.50 fF from preb against
   0.29 fF from pre. When pre falls at the sensing edge, C_S keeps 1.8 V x 1.2 fF, 2.2
   fC or about 3 mV on its 0.68 pF, and the discharge that sets the threshold starts
   that much higher. Summed over pre, up and shr (for shr, the charge that stays on C_L
   when it opens, doubled by the loop's sharing) this estimate gave +1.1 mV on V_TH; 1
   fF more between cs and preb, added by hand to a later netlist, lengthened the period
   by 1.19 ns against 1.32 ns estimated. It also explained a failed reorder that had
   turned Mup and Mshr round and moved the loop's switches: +5.3 mV estimated, 262.3 ns,
   and 260.2 ns again with the first layout's capacitances on the loop's gate lines. It
   did not explain the first reorder, which grouped the PMOS gate lines by the PMOS row
   and the NMOS ones by the NMOS row (261.9 ns against -0.8 mV estimated), nor two later
   reorders of the gate lines (258.1 ns and 259.2 ns against 258.1 ns), so it only ranks
   changes of one switch's geometry.
3. The comparator inputs. Their pins sit near comp's top, and their metal4 columns ran
   50 um down to the channel; the chopper's gate columns ran beside their metal2
   columns. The inputs of a reordered layout (2.4 fF to 5.0 fF less each) were worth
   1.0 ns in the first layout's netlist.

Fixes, each a run of the same command:

======================================================================  ==========
layout                                                                  period, ns
======================================================================  ==========
first layout                                                            260.2
comparators upside down (inputs next to the channel), pin columns       259.3
3.5 um apart, metal2 columns of the sensitive nets 0.16 um wide,
Mtie's rp strip outward (vth sees vss on both sides of the axis)
Mpre's cs strip away from its PMOS gate column (cs-preb 1.37 fF to      258.2
0.65 fF)
an empty row between vc2 and the vss track (vc2 23.3 fF to 19.9 fF)     258.1
the comparator inputs' tracks at the top of the channel, right under    257.8
the comparators' inputs (pin columns 15 um and 11 um), vss tracks on
both sides; vc1 between cs and icp, vc2 between empty rows
comp as redrawn on its own branch (7d80f25, wires 0.2 um wide)          257.9
no vss shields beside the inputs' tracks, whose neighbouring rows hold  257.7
nothing over their stretches (two rows fewer)
rw2 and rw2b in the rows of ph and phb, which end left of them (two     257.4
rows fewer)
up in the row of ib, low in the channel, so that Mup's NMOS gate        256.8
column runs beside its cs strip about as far as upb's does (one row
fewer)
======================================================================  ==========

The loss against the schematic falls from 5.4 ns to 2.0 ns. The chopper's columns spread
from 0.4 um to 1.6 um apart (the inputs' coupling to vth 2.0 fF to 1.2 fF) gave 257.8 ns
again, and taking the inputs' 4.3 fF to vth out of the netlist by hand gained 0.15 ns:
the spread is not kept. The estimate of the charge the loop's gate lines leave went from
+0.3 mV to -0.7 mV for the up pair with the last step (cs now takes 0.77 fF from up
against 0.51 fF from upb), and the shr pair still leaves -2.1 mV (shrb's column runs
beside Mshr's cs strip; with the strips swapped it would be +2.3 mV); with pre's +0.6 mV
they sum to -2.2 mV, which shortens the period. Part of the gain of the last step is
thus a charge that scales with the supply and with C_S, not less wiring; the supply and
corner rows have not been run on this layout. What is left comes from the ramps (16.6 fF
and 18.4 fF), the chopper's metal2 columns, which still carry about 8 fF of each input's
18 fF to 20 fF, and the comparators' own wiring. The chopper drawn in the gap between
the comparators, next to their inputs, is the change left to try. A vss shield kept
between the inputs' tracks and s|r, so that r does not see shrb (1.1 fF), gave 257.8 ns
against 257.7 ns without it and is left out.

Comparator layout: wire estimates in the schematic
--------------------------------------------------

The first LVS of the drawn ``comp`` failed before comparing: the schematic held the ideal
capacitors Cw_tail, Cw_x, Cw_d1 and Cw_y, which no layout can draw. They stood for the
wiring that the extraction of the drawn cell now gives, and were taken out of
``xschem/comp.sch``.

Comparator layout: the vdd wire over the pair floated
-----------------------------------------------------

LVS then found seven PMOS sources on a net of their own and the second stage's y in two
pieces. The tail row's outer diffusion, which ties the metal2 vdd wire to the rail, was
first left out of the diffusions taken down to the vdd wire, and then sent to the tail
wire by the rule that alternates tail and vdd along the row (it ended beside the tail wire
without touching it); the wire taking y from M5 up to M6b stopped at Mo1's gate. Both were
corrected in ``layout/comp.tcl``.

Comparator layout: metal spacing where wires meet
-------------------------------------------------

Magic's full rules found 54 spacing errors (met1.2, met2.2) in the first drawing. The
metal1 tie of each pair dummy covered the dummy's whole width on its way to the vdd wire
and passed 0.06 um from the tail row's diffusion stubs; a stub from the tail row and one
from the pair ended on the tail wire 0.03 um apart; the metal2 tail wire ended 0.03 um
short of the last via on it; two vias of one net on a short step of the y wire sat closer
than their landing pads allow. The dummy ties became 0.26 um wires at the dummy's centre,
the tail wire runs over all its vias and is doubled in metal1 where the stubs meet, and a
step of less than 1 um is drawn in metal1 without vias.

Comparator layout: taps at the cell's edges
-------------------------------------------

The n-tap under the vdd rail ended 0.12 um inside the n-well's top edge, where 0.18 um is
needed (diff/tap.10), and the p+ implant that Magic grows around the substrate tap under
the vss rail reached 5 nm below the cell's origin. Both taps were narrowed so that the
cell's outline is its rails.

Comparator layout: slow with the mirror far from the pair
---------------------------------------------------------

The first clean drawing (35.3 um by 39.0 um) put the mirror and the bias chain at the
bottom, R1 in the middle and the pair near the top, so d1 and x came down from the pair on
metal1 wires of about 28 um. ``comp_delay`` on the extracted netlist (``signoff sim
build/comp_check.toml comp_delay --corner tt``) gave 5.69 ns on the 4 mV/ns ramp and
7.69 ns at half bias, against 2.87 ns and 3.83 ns for the schematic without the wire
estimates. Extraction put 14.9 fF on d1, 12.1 fF on x and 8.2 fF on y, where the
estimates had 2, 2 and 1 fF, and x coupled 1.3 fF to y2 where their wires ran side by
side. The cell was redrawn with the pair's drains facing down onto the mirror row, which
sits under the pair, and R1 and the bias chain below that (30.2 um by 33.7 um): d1 fell
to 12.5 fF and x to 8.5 fF, and the delay to 5.09 ns (6.87 ns at half bias).

Comparator layout: mirror row too far from a substrate tap
----------------------------------------------------------

After the redraw Magic reported LU.2 (N-diffusion more than 15 um from a P-tap) on the top
of the mirror row, 15.7 um above the only taps, under the vss rail. A row of substrate
taps now runs under the mirror and its dummies, and carries their vss.

Comparator layout: the x wire stopped short of the pair
-------------------------------------------------------

The first LVS of the redrawn cell found a third PMOS lvt device with its gate on inn: the
metal2 x wire under the pair began at the mirror's drain, right of the pair's first
drain of XM2, so two fingers of XM2 drained into a net of their own. The wire now starts at
whichever of the two lies further left.

Comparator layout: the second stage's wires
-------------------------------------------

With the mirror under the pair the delay was still 5.09 ns. On copies of the extracted
netlist (``extracted =`` in the scratch configuration), leaving out the capacitors on y
and y2 gave 3.64 ns, and leaving out those on x, d1 and R1's inner nodes gave 4.17 ns: y,
at 7.2 fF, cost the most, because M6b's drains went up over the pair to a metal2 wire at
the top of the n-well and came back down to M5. M6a, M6b and Mo1 now stand over M5b, M5
and Mo2, each drain at the edge facing the NMOS drain below it, and inn's step, which
crossed them, moved up beside the tail row: y fell to 4.7 fF, and the delay to 4.99 ns
(6.73 ns at half bias). Leaving out only the seven capacitors among x, d1, y, y2 and out
(3.4 fF, 1.5 fF of it between d1 and x) gives 4.34 ns.

Two further attempts on the drawn comparator's delay, both on copies of the extracted
netlist or of the script and both with ``comp_delay`` at tt, showed where the rest lies.
With every wiring capacitor scaled to 0.51 the delay is 4.05 ns, and with R1 as one
160 um device and its inner wiring left out it is 4.95 ns: the gap to the schematic's
2.87 ns comes from the wiring as a whole, spread over x, d1, y, y2 and the tail, and not
from R1's 20 segments. Putting the tail wire between d1 and x under the pair cut the
capacitance between d1 and x from 1.53 fF to 0.64 fF but raised that between x and the
tail from 1.59 fF to 2.67 fF, and gave 5.03 ns; it was not kept. Narrowing the wires
from 0.26 um and 0.32 um to 0.2 um, with 0.32 um landings at the vias, took the wiring
from 128 fF to 127 fF and the delay to 4.95 ns (1.73 ns more at half bias), still over
the comparator's 4 ns target. On this drawing, leaving out the capacitors on the tail
gives 4.83 ns and leaving out those on d1 and x gives 4.06 ns: d1 (12.1 fF, 4.5 fF of it
to vss and 2.6 fF to the tail) and x (8.2 fF, 2.7 fF to vss) hold most of what is left.

Whole oscillator: runs on the extracted rcc failed the settle check
-------------------------------------------------------------------

The first CI run with rcc extracted failed the settle check in two of the 40 mismatch
samples at 1.8 us (samples 12 and 35, the last two periods 0.19 % and 0.17 % below the two
before) and in ``bias_half`` at tt 1.3 us after the bias step (0.19 %), where the
schematic had settled. The periods keep falling by about 0.2 ns a period after the first
few, a slower tail than the schematic's; its cause was not found (runs by hand with the
comparators' or rcc's wiring capacitance taken out were not repeated for the tail). The
mismatch runs now last 2.4 us, every segment after a bias step 1.8 us and the runs at the
slow process 2.6 us and 1.8 us; the next CI run passed the settle check everywhere, at a
cost of 209.5 core-minutes against 169.4 (CI).

rcc alone: ramps that started at 0.2 V, and a slow settle
---------------------------------------------------------

The first run of ``rcc_bias`` with rcc alone (``benches/rcc_alone.spice``) at tt gave a
period of about 150 ns that jittered by 2 %. The plotted ramps showed why: the stand-in
integrator's reset switch (W = 1 um) held only from r to the fifth tap, about 2 ns, and
left each ramp at 0.19 V to 0.21 V, which then set the next half-period. The reset
switch is now 10 um wide and holds until the eighth tap, and every ramp starts from
0 V (half-period 128.0 ns at tt).

At 2.0 us the runs at ss_cold and ff_hot failed the settle check: their periods still
fell by about 0.5 ns to 1.6 ns a period, shrinking by a ratio of about 0.8 a period (the
same slow tail as the whole oscillator's on the extracted rcc, cause not found). Both
runs of the bench now last 4.0 us, and the settle check passes at all three corners
(``signoff sim signoff/rcc.toml rcc_bias``, by hand).

Noise estimate: a comparator deck that wrote no spectrum
--------------------------------------------------------

The first comparator deck for the noise estimate (a scratch deck, before
``benches/noise.tcl`` and ``make noise``) wrote no noise spectrum: it runs two DC
sweeps, an operating point and an AC analysis before ``noise``, and ngspice named that
run's plots noise2 and noise3, so ``setplot noise1`` found nothing (the same line had
worked in a deck with only an operating point before it). Both decks of the bench now
take the spectrum with ``setplot previous`` straight after each ``noise`` and the
summary with ``setplot next``, and the bench fails on any "no such" line in an ngspice
log.

Timed model: a residual taken from the slope of bent ramps
----------------------------------------------------------

The first cut of the model bench (``benches/model.tcl``) took the residual of the
decision core as its half-period less vref over the slope of its ramps between 0.1 V
and 0.4 V, with I and C from the converter run's ramp to vref. At tt (by hand, with the
CI netlists of the tt corner) the model gave 3.9594 MHz against 3.8921 MHz on the whole
oscillator, 1.7 % high. Cause: the core's ramps come from plain L=2 copies of the bench
reference, whose output conductance bends each ramp (faster at its start), so the slope
in the middle is not the ramp's mean; and the two integrators differ: the ramp on vc2
rose at 3.68 mV/ns against 3.81 mV/ns on vc1 in the core and in the whole oscillator
alike, because in phase B it drives the sensing comparator's negative input, whose
capacitance changes over the swing. A second cut took the threshold where each ramp
crosses it and each ramp's level as its charge switch closes (the charge that the
chopper leaves on it) as voltages, which agreed with the whole oscillator's within
0.5 mV, but kept C from the converter run's single ramp: 3.9196 MHz, 0.7 % high. Fix:
C is taken from the core's own two ramps, each from its charge switch to its crossing,
with the current that its ammeter saw (2.6179 pF and 2.6463 pF against 2.6121 pF from
the converter run), and the converter run gives only I; the model then gave 3.8933 MHz,
0.03 % from the whole oscillator (tt, by hand).

Planted logic fault: a patched logic that did not build
-------------------------------------------------------

The first patch of the fault ``chopper_phases_overlap`` (each chopper phase follows the
phase at once, without the other phase's feedback) was not caught: ``make logic`` failed
in the patched copy. Yosys left the now unused inputs ph_fb_n and phb_fb_n unconnected,
``scripts/logic_spice.tcl`` stops on a port that is not connected, and a build that fails
is no catch. The patch now ends both feedback inputs on a kept nand2, as the logic does
for its load match; the patched copy builds, and the logic bench counts 579 failures on
each view (seed 1), every one a phase that rises without a gap after the other fell.

Trim range: short of the R*C spread at the crossings
----------------------------------------------------

At the crossings of process, supply and temperature with the passives paired as at the
specification's corners, the trim range did not reach 4.00 MHz (``make trim_reach``,
whole-oscillator runs at codes 0, 64 and 127, rcc extracted, two periods averaged). Code
127 gave 3.743 MHz at ss, 1.62 V and 105 C (-6.42 %) and 3.921 MHz at ss, 1.8 V and
27 C (-1.97 %); code 0 gave 4.120 MHz at ff, 1.98 V and -40 C (-3.01 %) and 4.002 MHz
at ff, 1.8 V and 27 C (-0.06 %). The rows at the three corners had passed, because there
the resistor's temperature coefficient works against the process spread, and
``osc_trim`` scales the ends from code 64 rather than running them.

Cause: the untrimmed frequency goes as 1/(R C). It ran from 2.949 MHz (slow, hot) to
5.273 MHz (fast, cold), 1.79 to 1, and from 3.082 MHz to 5.114 MHz at 27 C, 1.66 to 1,
while the string spanned 1.63 (steps of 0.385 %). 127 steps of at most 0.4 % can never
span more than 1.004^127 = 1.660, and the oscillator's own fixed time shortens the
frequency span by about 0.2 % more. Between -40 C and 105 C the res_high_po body's
+514 ppm/K adds 7.8 % to the process spread, which takes the whole span alone.

Attempts (margins at ss and ff, 1.8 V, 27 C):

1. The string alone as a geometric series of 0.3985 % a code on a 0.01 um grid, centred
   on the two 27 C crossings: -0.07 % and -0.23 %. Its largest step was 0.40004 %
   (``trim_steps``, tt), over the row's 0.4 %, from rounding the lengths.
2. The same string with each integrator's C made of two 24.75 um MIM units in place of
   four 17.5 um units. The kit's 95 nm edge shift at the capacitor corners moves the
   larger unit by 0.76 % against 1.08 %, so C spreads 0.6 % less: +0.19 % and -0.03 %,
   and -4.39 % at ss and 105 C. The run at ff and -40 C failed the settle check: its
   period wanders by up to 0.2 % from one period to the next, which two periods
   against two do not average out.
3. Lengths on the 0.005 um grid (steps 0.3982 % to 0.3994 %), four periods averaged:
   +0.03 % and +0.19 %, -4.42 % at ss and 105 C and -2.84 % at ff and -40 C.

Fix: attempt 3 with the whole range moved 0.08 % up, so that the two 27 C crossings
keep about the same margin: +0.10 % and +0.13 %, with -4.38 % at ss and 105 C and
-2.85 % at ff and -40 C. Row 4 now holds at 27 C for slow and fast parts, by margins of
the size of the period's wander from one period to the next at ff and 27 C (about
0.1 %). At 105 C for slow parts and at -40 C for fast parts it cannot hold with a 7-bit
trim of steps of at most 0.4 %: a temperature compensation of the reference resistor,
which the specification leaves to later work, would be needed, and the row stays open
with its figures.
