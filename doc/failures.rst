Design failures
===============

Each entry is a failure met while the blocks were designed and simulated, with its cause and the fix. An entry
whose fix is still open is also a row or key of signoff/pending.

Trip inverters dragged the rails
--------------------------------

The first trip inverters used 0.15 um by 40 um devices to cut their crossbar current. Their gate leakage, about
135 pA at 0.54 V, was drawn from the floating inverters' outputs and through them from the rails, and moved the
common mode down by about 1.5 mV a period, more than one compensation step. The trip inverters now use
minimum-area devices in a two-high stack, which leak about 0.05 pA and still limit the crossbar current to about
2.5 nA at typical.

Operating point failed at slow_cold
-----------------------------------

With the step capacitors of the compensation floating during power-down, the operating point at slow_cold did
not converge and fell back to a transient. The step capacitors are now refilled while pd is high as well as
while clk is high, so every node has a DC path in power-down.

Count feedback raced through a flip-flop
----------------------------------------

The first up-inhibit count used a single clock inverter pair, and the count's feedback raced through a
flip-flop while both clock buffers were switching. The logic now generates two non-overlapping phases, and the
slaves open only after the masters have closed.

Lowering step between release and the first edge
------------------------------------------------

With hold_lo gated only by pd, the cleared flip-flops read as (0, 0) from the release of pd until the first
rising edge, which is when clk is low and the compensation takes its steps. hold_lo is now gated by a
flip-flop that rises at the first edge after power-down.

Transient step collapsed at clock edges
---------------------------------------

The loop benches of the first release stopped with "Timestep too small" at a clock or packet edge, under every
option set tried. The cause is in the simulator and in the circuit together. The kit's PSP model, compiled for
ngspice through OSDI, has no voltage limiting, so a Newton iteration across a switching event can drive a small
node (often the internal node of a series stack) to tens of volts or to a non-finite value. ngspice then
restarts the rejected step from that last iterate, because OSDI devices take their starting point from the
solution vector and not from the stored state, so one non-finite iterate ends the run. The gate-current flag
only changes how often an excursion ends in a non-finite value. doc/simulation.rst describes how this was
found. The design now avoids the excursions: fewer switching devices, no bistable circuit that decides between
clock edges, the slow input decisions sampled only during a short pulse, a 2 fF wire load on every internal
stack node, raised-cosine clock edges in the benches and a largest step of 100 ns (200 ns since, see
below), and later the compensation's phases from the logic and the Gear rule (doc/simulation.rst).

A latch that flipped in a rejected step
---------------------------------------

The first rewrite of the output stage ended a packet with a set-reset latch driven by the meter's
comparator. In the tight reference run the latch set about 1 us early in some up packets, with no change at
its inputs, and the packet read 4.00 pC in place of 4.36 pC. A trial step that passed the comparator's
crossing set the latch, the step was rejected for truncation error, and the retry started from the set latch,
which is a valid solution of a bistable circuit. The packet now ends with the comparator alone. The meter holds
its charge and the comparator stays biased until the next period, so nothing is bistable and a retry settles
to the one solution.

Meter lagged the sink units
---------------------------

With the sink packet metered by a sink unit through a PMOS mirror, and the source packet by a source unit on
the source gate line, the mirror lagged the sink units at turn-on and the sink packet came out 6% larger than
the source packet (4.38 pC against 4.13 pC at CE 0.2 V). The meter units now share the foot and head switches of
the units they meter, and the packet is ended at that switch, so both packets stop together with their meter.
Sink and source packets now agree within 0.1% at CE 0.2 V.

Start pulse too short
---------------------

The logic's start pulse, made from three inverters of 0.5 um or 1 um length, was 3 ns wide at typical, too short
for the samplers to capture a code after the first edge. Its three inverters are now 4 um long, which gives
41 ns at typical, 63 ns at slow_cold and 28 ns at fast_hot.

Operating point at slow_cold
----------------------------

With the head and foot switches off and the unit gates at the rails, the source nodes of the units and the trim
switches float at DC. At slow_cold the operating point then failed every stepping method and fell back to a
transient. The option rshunt=1e12 gives every node a 1 Tohm path to ground (0.6 pA at 0.6 V, below the
devices' own leakage), and the operating point converges by source stepping.

Surge at the end of a packet
----------------------------

The first foot switch (20 um wide) coupled its falling gate onto the units' sources and raised their gate
drive for a few nanoseconds. The CE current rose to about -580 nA at every packet end and pulled RE down by
1.7 mV, so the reg bench read a ripple of 12.18 mV at typical. The foot is now 4 um wide and is released through
a 4 um long pull-down, and the source side's head likewise. In the tight block run the end of a sink packet now
peaks at -378 nA against a plateau of -325 nA.

Reg bench against the tight reference
-------------------------------------

The convergence run of the first 30 periods of the reg bench at typical gave the same codes as the tight
reference up to period 26, then a down packet in one run and none in the other in period 27. Two causes were
found in runs of 16 to 30 periods at typical.

* The compensation made its own phases from the clock through a delay line, so its flying capacitor met the
  rails about 15 ns after the rising edge while the samplers were still transparent. The rails then drifted
  40 to 60 uV from the tight reference within 12 periods, and the vref-side decision (xv) flipped in one
  run and not in the other. The logic now makes both phases from its start-pulse delay line and phi1 rises
  only after the pulse ends; the rails then stayed within 30 uV of the reference over the first 16 periods.
* A sampler that held r = 0 flipped about 250 ns after the rising edge of period 9, while the input stage's
  output xr rose after the rails were kicked. In the diagnostic build the step there failed its Newton
  iterations in the down stream's level shifter, and the retry starts from the failed iterate
  (doc/simulation.rst); in the installed build the retry settled with the latch flipped. A latch of
  transmission gates, with no stack node, was tried in its place and stopped the reg bench at typical within
  30 periods, with Newton excursions through the code gates during the start pulse, so the clocked-inverter
  sampler stays.

The closed loop is now compared with the tight reference by its figures over the whole reg bench, which it
meets (doc/simulation.rst).

Bench clock that lost its breakpoints
-------------------------------------

The bench clock was a PWL that repeated from 20 us, the start of a rising edge. ngspice 45 finds the position
in the cycle with floor(), and where an accepted time point lands on a cycle start that rounds into the cycle
before, no breakpoint of that cycle is set. The stability bench at fast_hot then took one 20 ns step across
the edge at 540 us, failed to converge at the next step and stopped. Every bench clock now repeats from 35 us,
in the flat low half, so a lost breakpoint there only delays the next one, which lies in flat time.

Logic block bench that did not parse
------------------------------------

A fragment of a PWL source stood on a line of its own in benches/block_logic.spice, so the deck did not run.
It is removed, and the bench runs at the three corners.

Gentle rail switches
--------------------

Longer rail switches of the flying capacitor (about 0.5 Mohm, rails settling in about 1 us) were tried so that
the input stage's outputs would move slowly after each kick. The reg and stability benches at fast_hot then ran
through, but the common mode of the rails drifted by 0.64 mV a period at fast_hot in the block bench and the
loop lost regulation (mean error 145 mV), so the switches keep their sizes.

Cell source with a repeated time point
--------------------------------------

The Randles cell's faradaic source had both later steps at 1 s by default, so its PWL had a repeated time
point and ngspice warned on every run. The default third step is now at 2 s.

Sink leakage between packets
----------------------------

With the sink units' sources on vss, their leakage at fast_hot carried about 1.2 pC a period out of CE between
packets, a quarter of a packet. A shared foot switch, on only during a down packet, joined the units' sources
to vss and cut it to about 0.38 pC in the first release. The foot now also ends the packet, and the units'
sources sit behind static trim switches as well. The leakage between packets has not been measured again and
is open with the corners.

Output reference spread at the corners
--------------------------------------

The output stage's reference current is the supply less an NMOS gate voltage across an rhigh resistor. Its
spread of about 3 times across the corners is wider than the window between Q / 18.7 us and 400 nA. At
slow_cold the packet does not fit in a period, and at fast_hot the packet is short and its end is decided late
against its length. In the sign-off of 2026-12-23 the full scale read 154.5 nA (sink) and 124.6 nA (source) at
slow_cold and 187.5 nA (sink) at fast_hot, against 213.1 and 217.3 nA at typical. The metered charge itself does
not depend on the resistor. This is open for the release that closes the corners, and the rows it breaks stand
in signoff/pending.

Sink packet against CE
----------------------

The weak-inversion NMOS sink unit (0.15 um by 10 um) changes its current by 1.6% from CE at 0.13 V to 0.19 V and
by 6.0% from 0.12 V to 0.40 V at typical (sizing/unit_curves.csv), against budgets of 1% and 5%. Longer
channels and a self-cascode gained only a few tenths of a percent. The PMOS source unit changes by 0.4% and
0.8%. This bears on gain error and INL, which the model will judge, and stays open.

Smaller switches on the flying capacitor
----------------------------------------

The PMOS switches of the flying capacitor are 0.8 um by 1 um. In the first 10 periods of the reg bench at
typical the rails' common mode drifts 28 uV from the tight reference, mostly at the rising edge, from the
charge that those gates inject as the switches open, which the integrator resolves only to its truncation
tolerance. Minimum switches (0.3 um by 0.13 um) cut the drift to 5 uV, but at fast_hot their leakage brought
the rails together and the rails bench read 60 hold codes. Switches of 0.3 um by 0.5 um drifted 9 uV and held
the rails at every corner (droop 0.17 mV at fast_hot), but the reg bench at fast_hot then stopped with
"Timestep too small" at 1.06 ms, so the switches keep their sizes.

Five-device level shifter
-------------------------

A level shifter of five devices, its reset taken from the input through an NMOS gated by vdd and its latch
node as the output, met its block bench at every corner and cut the loop's Newton iterations by 5.5%. A
version with no limiter drew 1.5 to 3 times the power. In the sign-off run with the five-device shifter and
the 0.3 um by 0.5 um switches above, the start-up bench at slow_cold found 56 periods whose streams disagreed
with the packets; which of the two changes caused it was not run apart, and the shifter keeps its ten devices.

Up-inhibit count as a subcircuit of its own
-------------------------------------------

The up-inhibit count was made a subcircuit of its own, so that the offset and rails benches could leave it
out. It cuts the offset bench's 30 samples from 3202 s to 1354 s of CPU and the rails bench from about 170 s to
70 s. With no other change, the sign-off of 2026-12-23 then stopped with "Timestep too small" in the reg bench
at fast_hot (3.16 ms) and in one of the 30 offset samples (0.38 ms). The new hierarchy only renumbers the
matrix, so the stops show how close these runs still are to a step collapse. The logic keeps its single
subcircuit until the stops are understood.

Pass switches on the gate lines
-------------------------------

A first version of the output stage's enables connected the reference to the sink and source gate lines
through pass switches. At slow_cold the switches' drop left the units below their threshold and no packet came
out. Each gate line now has its own diode, fed by a copy of the reference only during its packet and held at
its rail otherwise.

Comparator output held high
---------------------------

Holding the comparator's output high after the packet end, with a device driven from its own inverter, delayed
the next packet by about 2 us at slow_cold, because the hold had to be overcome at the start pulse. The
comparator now stays biased for the whole run of codes and its output is held low only during the start pulse
and at hold, so nothing in the stop path is bistable.

Long devices in the foot driver
-------------------------------

A foot driver of long devices coupled the gate swing into the sink node, which reached 1.27 V and -0.21 V at
the packet edges. The driver now uses minimum-length stacks with the slow release in a separate 4 um pull-up and
a 16 um pull-down, and the foot node carries about 40 fF.

Fast release of the sink gate line
----------------------------------

Discharging vgn quickly at the packet end pulled the units' channel charge out of CE: a spike of -691 nA at tt
and -2.75 uA at fast_hot. vgn is now released through a 0.15 um by 10 um device over a few hundred
nanoseconds, after the foot has ended the packet.

Foot switch of 1 um
-------------------

A foot switch of 1 um width dropped enough at slow_cold to cut the sink packet by 10%. The foot is 4 um wide in
two fingers.

References reset at every start
-------------------------------

Resetting refn and refp at every start pulse delayed the packet by about 2 us while they resettled. The
reference is switched off only at hold, so a run of codes keeps it settled across the start pulses.

Meter clear of 0.5 um
---------------------

A 0.5 um clear device did not empty the meter within the start pulse at slow_cold. It is 1 um wide.

Shorter reference chain
-----------------------

A shorter resistor in the reference chain moved the packet current by -7 to +12% at slow_cold from its value at
typical. The resistor keeps its 2925 um length; the spread of the packet reference over the corners stays open
with the corner rows.

Pull-up on refp
---------------

A pull-up that held refp at the supply at hold stopped the reg bench at fast_hot at 626.8 us with "Timestep too
small". It was removed.

Bench clock from a repeated PWL
-------------------------------

A repeated PWL source for the bench clock gave the supply's value for an instant at the start of each repeat
(35 us plus a whole number of periods), a clock pulse in the middle of the low half. It explained pulses on
dn_c and one stop of the reg bench at typical. The bench clock is made of eight pulse sources in series, one
step of the raised-cosine edge each.

Bench clock through a resistor
------------------------------

With the bench clock fed to the clk pin through 1 kohm, a pin loaded only by gates and 5 fF of wire, the
stability bench at fast_hot stopped at 426.954 us with "Timestep too small ... trouble with node clk", at the
end of a down packet, while the meter's comparator output rose. Copies of the same deck ran through with the
clock from a two-inverter driver, with a largest step of 100 ns, or with trtol=3 (one run each). The clock now
comes from a driver of the retention domain, as pd does. This did not end the stops: with the driver, the
robustness sweep at trtol=3 still stopped in 4 of 24 runs, each in the logic's transfer sequence 40 to 70 ns
after a rising edge (doc/simulation.rst).

Twice the flying capacitor
--------------------------

Doubling the flying capacitor lifted the least rail separation at fast_hot only from 0.392 V to 0.407 V,
because the floating inverters' crossbar current grows exponentially with the separation. It was not kept.

Offset bench phases with 20 ns edges
------------------------------------

Giving the offset bench's phase sources 20 ns edges in place of the logic's own timing moved the trip by
about 4 mV. The bench now takes its phases from pulse sources through 1 kohm timed from the bench clock, as
the logic makes them.

Offset from two averaged sweeps
-------------------------------

Averaging the trip of a rising and a falling sweep left a bias of -0.5 mV from the comparator's lag. The bench
solves the offset, the drift and the lag together from four crossings.

Slower offset ramp
------------------

A ramp four times slower drifted out of its window before it crossed the trip in some samples. The ramp is
0.5 mV a period over +-8 mV about the centre.

Offset samples just after release
---------------------------------

Crossings taken in the first periods after power-down release were not settled; the ramp starts after them.

Offset grid of 2 mV
-------------------

The earlier offset bench stepped 2 mV a period, so its figure had a resolution of 2 mV; the nominal trip read
-3.0 mV there against -0.08 mV with the 0.5 mV ramp.

trtol of 7
----------

With trtol=7 a 20-period run of the reg bench at typical needed 36% fewer Newton iterations, but its first code
differed from the tight reference at period 4, it gave two down packets in a row where the reference gave one,
and a packet differed by 0.53%. It was not used.

Largest step of 500 ns
----------------------

A largest step of 500 ns saved only 5% of the iterations of a 20-period reg run at typical and drifted away from
the tight reference. The benches keep 200 ns. A largest step of 1 us, tried again on the present circuits, saved
3.5% of the iterations of the same run, and with the bench clock from one pulse source (below) the run stopped at
395 us.

trtol of 3
----------

trtol=3 cut the Newton iterations of the reg bench by about a fifth and kept a 20-period run at typical on the
codes of the tight reference. In the robustness sweep (8 runs of 100 periods a corner) it stopped in 1 run at
typical and 3 at fast_hot, and the 250-period reg run of the convergence run at typical stopped at 1.700 ms,
each time 40 to 70 ns after a rising edge, while the delay line closed the samplers and opened the transfer
pulse. The same 8 runs at fast_hot at trtol=1 ran through 70 periods each. The benches keep trtol=1.

trtol of 2
----------

On the circuits with the reordered switches (below, Stops after the pins got their drivers), with trtol=2 the
runs of the robustness sweep at typical needed 1884 Newton iterations a period against about
2080 at trtol=1, but 5 of the 8 runs at fast_hot stopped (cases 1, 2, 3, 4 and 6, at 0.52, 1.62, 0.64, 0.34 and
0.28 ms), each 40 to 44 ns after a rising edge, while the delay line closed the samplers. The sweep was ended
there. The benches keep trtol=1.

chgtol of 1e-13
---------------

A charge tolerance of 1e-13 C cut the rejected time points of a 20-period reg run at typical to about a fifth,
but the Newton iterations a time point doubled and the run stopped at 360 us.

One pulse source for the bench clock
------------------------------------

The bench clock's eight segments set nine breakpoints an edge. A single pulse source with 20 ns linear edges
into the same driver cut the accepted time points of a 20-period reg run at typical by 12%, but the rejected ones
rose by 6% and the Newton iterations by 1.5%, so the breakpoints do not set the cost of an edge.

Delay line loaded by capacitors
-------------------------------

The long stages of the logic's delay line (0.3 and 0.15 um by 4 um) take the clock buffer's fast edge through
their own gate-drain capacitance, and at fast_hot the first stage's output overshoots the supply by 220 mV at
the rising edge (146 mV at typical); the later stages over- and undershoot by 50 to 80 mV. Stages 1 um long,
each loaded by a 6 um by 6 um MIM capacitor, kept every overshoot under 10 mV and the typical timing within a
few nanoseconds (benches/block_logic.spice). They doubled the logic's power at typical (8.7 nW against 4.7 nW),
took the delay from the clock to dn at slow_cold to 202 ns against the 200 ns budget, and let a code glitch
through in periods 4 to 16 of the block bench at slow_cold. Of the first 7 robustness cases at fast_hot at
trtol=2, each run for 50 periods, 3 still stopped (4 with the long stages), 30 to 38 ns after a rising edge,
where the transfer pulse had moved with the faster line. The overshoot is therefore not what stops the loop,
and the line keeps its long stages.

Weak keepers in the up-inhibit count
------------------------------------

Each stage of the count's four flip-flops holds its state through a clocked inverter. With a weak inverter
(0.15 um by 1 um) in place of each, the count lost 16 devices, and a 20-period reg run at typical took 2.7% fewer
Newton iterations and 8% less CPU. But while the count is cleared, a transparent master writes its input's
inverse against the keeper that follows its cleared output, so the block bench drew 0.36 uW at typical, and
up no longer passed in period 17 or 38. A second form clocked each stage from the true output of the one
before, so that the count ran down from 0000 to 0001 and every clock was low while cleared, and it kept the
clear out of the master. That removed the contention while cleared, but its keepers (a 0.15 um by 1 um PMOS and
a 0.15 um by 2 um NMOS) were not weak at 0.6 V: the NMOS carried about 1.3 uA against the stacked PMOS that
writes the master, so the master stuck after the first count, the count stayed at 1111 and up never passed
(block bench at typical). An NMOS of 0.15 um by 10 um still carries about 300 nA at typical, so a keeper weak
enough would need a gate tens of micrometres long, whose load undoes the saving. The count keeps its clocked
keepers.

Ideal level shifters
--------------------

To test whether the level shifters started the stops, the 8 fast_hot runs of the robustness sweep at trtol=3
were repeated with each level shifter replaced by a smooth behavioural source (a diagnostic copy only). 4 of the
8 still stopped within 70 periods, at the same point of the period, so a stop does not need the level shifters.

Output reference from VREF across rppd
--------------------------------------

A reference that holds VREF across an rppd resistor (0.5 um by 5000 um, 81 nA at tt) through an NMOS-input servo
with a 50 fF Miller capacitor was tried on the output stage's own benches. rppd spreads 1.21 times over the
corners where rhigh spreads 1.96 times. The full scale was met at every corner (sink 243, 220 and 203 nA, source
232, 222 and 217 nA at slow_cold, tt and fast_hot), but the packets spread 1.34 times (sink) and 1.52 times
(source), because the copies lose about 14% at slow_cold and the source units gain at fast_hot. At slow_cold the
sink packets still ran to about 19 us and some were cut, and at fast_hot the source plateau reached 400 nA. The
reference branches drew about 274 nA during a packet at tt against 164 nA, mostly in the servo's tail. It was
not taken into the loop; a PMOS-input servo (out of swing at fast_hot), a second stage into a PMOS diode (rang)
and a self-biased servo (its resistor 34 to 61 mV above VREF) were tried before it.

Stops after the pins got their drivers
--------------------------------------

With pd and clk driven by inverters and trtol=1, the sign-off of 2026-12-24 ran every loop bench at every
corner through, but the rails bench at fast_hot stopped at 1.210 ms, 30 ns after a falling edge, as phi2 began
to join the flying capacitor to the rails; one of the 24 runs of the robustness sweep stopped at fast_hot at the
end of a down packet. Both are steps into a burst of switching whose failed Newton iterate every retry starts
from (doc/simulation.rst).

The rails bench's stop is not chaotic: with the clock moved by -3 to +5 ns, all 8 runs stopped at 1.210 or
1.250 ms. At the stop, phi2b had fallen and turned on the flying capacitor's top-plate switch, while phi2, one
inverter later, had not yet turned on the bottom-plate switch, so the floating bottom plate followed the top one
down and went below ground (-45 mV and falling at the last accepted point). In a copy in which the top-plate
switch takes its gate from a local inverter of phi2, so that it turns on after the bottom-plate switch, all 8
runs ran through their 100 periods, with a least separation of 0.396 V (60%), a droop of 16.3 mV and no missed
code at fast_hot. In the loop it does not end the other kind of stop: of the first 4 runs of a robustness sweep
of that copy at fast_hot (the sweep was cut short), 3 ran through and case 5 stopped at 0.340047 ms, 47 ns after
a rising edge, in the transfer sequence.

The change was then taken into the circuits and signed off in a clean clone on 2 cores (.ci/run under
``taskset -c 1,2``, 2026-12-24, 127 minutes and 252 minutes of CPU). The rails bench at fast_hot ran through
(least separation 0.396 V, droop 16.3 mV, no missed code), and the full robustness sweep stopped 2 of 8 runs at
fast_hot (cases 5 and 7, at 0.340047 and 1.42005 ms, each about 45 ns after a rising edge) and none at the other
corners. But the rails bench missed 6 codes at typical and 4 at slow_cold, where it had missed none, the
stability bench read 6.14 mV at slow_cold against 4 mV (3.55 mV before), the reg bench at slow_cold lost ground
(ripple 13.54 mV, worst window 3.37 mV), and the offset bench's post found no switching of xv in any of its 30
samples. The start-up bench at fast_hot passed its 30-minute time-out on 2 cores once more. The change was
withdrawn, and the circuits are those of the sign-off in the README. The runs on those circuits (the
convergence run of the reg bench passed, with vre_error 0.474 against 0.433 mV) are not figures of the
project. The cost trials of the same date above (trtol of 2, chgtol of 1e-13, one pulse source for the bench
clock, a largest step of 1 us, the delay line loaded by capacitors and the weak keepers in the count) also ran
on those circuits.

The order of the flying capacitor's switches moves the rails' common mode, and with it the trip. With the
top-plate switch made of two PMOS in series, one on phi2b and one on a local inverter of phi2, so that it
turns on after the bottom-plate switch and still turns off before it, the rails bench at typical missed 3
codes (all hold codes), and with the single switch on the local inverter 9 (6 at slow_cold). In both, rtop
and rbot fell by 5 to 8 mV over the 100 periods, where they stay flat with the top plate switched first, and
the trip, about 11 mV above VREF at typical with no hold code, came down to VREF. The turn-on order therefore
stays as it is.

Wire loads on the nodes that had none
-------------------------------------

A run of the rails bench at fast_hot that saved every node up to its stop at 1.210 ms showed the bottom plate
at -45 mV, but ngspice named clk_mid as the node in trouble, the node between the two stages of the bench's
clock driver, which had only the next stage's gates and its own drains on it. With 2 fF on clk_mid alone the
bench ran past 1.25 ms. Fifteen nodes had no wire load: clk_mid and pd_in (the pd driver's input, fed through
1 kohm) in the benches, and in the circuits the step enables and refill gates of the compensation (enhib, enhi,
enlob, refill and refillb), countclearb in the logic, the inverted trim lines of the source units (trim_upb0 to
trim_upb5) and the input inverter's output in the level shifter (in_b). With 1 fF on each in the circuits and
2 fF on each in the benches, the rails bench at fast_hot ran its 100 periods through (least separation 0.392 V
or 59%, droop 17.4 mV, no missed code), typical kept its figures (droop 9.99 mV, no missed code), and the
full-scale convergence run passed (the same codes, the worst packet 0.300% from the reference).

The clean-clone sign-off of that change (.ci/run on 6 cores, 2026-12-24) failed. The stability bench at
fast_hot stopped at 2.62696 ms, 7 us after a rising edge as a down packet ended, naming pd_in. The meter's
comparator output was rising through 0.16 V after steps of 200 ns, the same point of the period as the earlier
stop of that bench (426.954 us) and the robustness miss of doc/simulation.rst. The start-up bench at fast_hot
passed its 30-minute time-out, and at slow_cold the reg bench read 13.80 mV of ripple and a worst window of
2.97 mV (12.60 and 2.71 mV before). The loads were withdrawn, so the circuits are again those of the sign-off
in the README. A stop moves with any change to the netlist, and one set of decks says little about how often
the loop stops.
