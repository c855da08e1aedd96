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

The loop benches stop with "Timestep too small" at a clock edge or at the start or end of a packet, at times
from 30 us to 1.2 ms, with the trouble reported at a node that the bench drives through a resistor (clk, pd,
dn, vref). Each block alone runs for a few hundred microseconds, and the logic alone runs for 2 ms, so the
failure rate grows with the number of devices that switch at one edge. These option sets were run on the whole
loop and on the output stage alone:

* reltol 1e-4 or 1e-3, trtol 1 to 7, trap and gear of order 1 and 2, with or without cshunt of 1 fF, rshunt of
  1e11 to 1e13 ohm, itl4 of 100, abstol up to 1e-10 and vntol up to 1e-4: every set stops within 1.2 ms.
* A charge tolerance of 1e-12 or trtol of 50 runs through, but loses or clips packets: one output stage gave
  0.8 pC and 4.7 pC in alternate periods against 4.55 pC.
* reltol 1e-3 with trtol 1 and chgtol 1e-16 gives exact packets (4.549 pC against 4.550 pC at reltol 1e-4) but
  costs about 4 s of CPU a period for the logic alone and still stops, at 211 us in the reg bench and at
  195 us in the full-scale bench.

The rails bench (input stage, compensation and logic, 100 periods) runs through at all three corners with the
same setting, in 6.5 to 7.6 minutes, so the stop comes with the output stage and the closed loop. Removing the
output stage's foot switch, or tying the comparator pair's wells to vdd, delayed the stop but did
not remove it. As a diagnosis only, the full-scale bench was run once at typical with a private copy of the kit's model
parameters in which the PSP gate-current switch (swigate) was off. It ran through all 120 periods in about
6 minutes and gave 220.0 nA of sink and 223.9 nA of source full scale, in line with the block runs. With the
GIDL or impact-ionisation switch off in its place it still stopped, at 935 us and 275 us. The collapse of the
step therefore comes with the gate-current part of the model, at gates driven through a resistor (vref, dn) or
by a slow node. The design keeps the kit's models unchanged, because gate leakage is real and bears on the
floating rails. The benches keep the exact setting, and the loop rows stand in
signoff/pending. The next step is to find the gate-current term and bias at which the step collapses, and to cut the
number of switching nodes in the logic and the output stage's control, which set the cost.

Cell source with a repeated time point
--------------------------------------

The Randles cell's faradaic source had both later steps at 1 s by default, so its PWL had a repeated time
point and ngspice warned on every run. The default third step is now at 2 s.

Sink leakage between packets
----------------------------

With the sink units' sources on vss, their leakage at fast_hot carried about 1.2 pC a period out of CE between
packets, a quarter of a packet. A shared foot switch (10 um by 0.5 um, on only during a down packet) now joins
the units' sources to vss, which cuts it to about 0.38 pC. The remainder is open with the corners.

Current spike at the end of a packet
------------------------------------

When a packet ends, the unit gates are tied off and their gate-to-drain capacitance gives a spike of about
10 ns and up to 0.77 uA on CE, tens of femtocoulombs, against the 400 nA peak limit. The tie-off devices use
L = 1 um to slow the release, which keeps the charge small but not the peak. The plateau is 321 nA to 341 nA.
This is open. The output stage also draws about 22 nW in the loop at typical, against 20 nW in the budget.

Output reference spread at the corners
--------------------------------------

The output stage's reference current is the supply less an NMOS gate voltage across an rhigh resistor. Its
spread of about 3 times across the corners is wider than the window between Q / 18.7 us and 400 nA. At
slow_cold the packet does not fit in a period (1.7 pC), and at fast_hot the peak is about 600 nA. The metered
charge itself does not depend on the resistor. This is open for the release that closes the corners, and
slow_cold and fast_hot rows of the output stage stand in signoff/pending.

Sink packet against CE
----------------------

The weak-inversion NMOS sink unit (0.15 um by 10 um) changes its current by 1.6% from CE at 0.13 V to 0.19 V and
by 6.0% from 0.12 V to 0.40 V at typical (sizing/unit_curves.csv), against budgets of 1% and 5%. Longer
channels and a self-cascode gained only a few tenths of a percent. The PMOS source unit changes by 0.4% and
0.8%. This bears on gain error and INL, which the model will judge, and stays open.
