Simulation
==========

HYDEP is simulated in ngspice 45 with the IHP SG13G2 kit, whose MOS model (PSP 103.6) is compiled for ngspice
through OSDI. This page explains why the loop benches stopped, the option set that the benches use, the
convergence run that justifies it, the robustness sweep, the time points a period and the CPU ledger of the
sign-off.

Why the transient stopped
-------------------------

Two properties of the simulator combine.

* The compiled PSP model has no voltage limiting. A Newton iteration that follows a fast switching event can
  move a node by volts, and a node with a small capacitance (typically the internal node of a series stack)
  can be driven to tens of volts, or to a non-finite value, before the iteration gives up.
* After a rejected time step, whether rejected for non-convergence or for truncation error, ngspice restarts
  the next attempt from the last Newton iterate. The built-in SPICE devices predict their starting point from
  their stored state in that case, but OSDI devices read the solution vector as it is. An attempt that ended
  in non-finite values therefore poisons every later attempt, and the step is cut until "Timestep too small".
  An attempt that ended in the other state of a bistable circuit is carried into the retry as a valid
  solution, so a latch can change state with no cause in the circuit.

This was found with a build of ngspice 45.2 from its public source, changed only to print large Newton
excursions and, on request, to restore the last accepted solution before a retry. It served for diagnosis
only; no figure of the project comes from it and it is not part of the project. The runs that showed it:

* The first release's full-scale bench at ``method=trap reltol=1e-3 xmu=0.3`` stopped at 20 us in ngspice 45.
  The print showed a Newton iteration at a 369 ns step across the output stage's delayed clock in which node
  voltages reached thousands of volts and a supply current 1e82 A before the values became non-finite, and
  every later attempt started from them. With the last accepted
  solution restored before each retry, the same deck ran all 120 periods in 51 s of CPU.
* A first rewrite of the output stage ended each packet with a set-reset latch. In the tight reference run
  two of five up packets ended about 1 us early (4.00 pC against 4.36 pC) while the latch's inputs did not
  move. With the solution restored after steps rejected for truncation error as well, the five read 4.33 to 4.36 pC.
* The loop with the new output stage stopped at the same clock edge (530 us) with the kit's models and with a
  private copy of the model cards in which the gate-current flag was off. The gate current is therefore not
  the cause, although it can change which excursions end in non-finite values.

The circuit and the benches avoid the excursions.

* No circuit that decides between clock edges is bistable. The output stage ends a packet with its comparator
  alone (the meter holds its charge and the comparator stays biased until the next period), so a packet end
  decided in a rejected step is undone by the retry.
* Slow analog decisions reach no logic node between clock edges. The input stage's outputs are sampled by
  latches that are transparent only for three long delay stages after the rising edge, and once those hold, a
  transfer pulse copies them into the code latches until the fifth stage. The codes therefore change once a
  period, from latches that have already regenerated, even when an input sits between its levels at the edge.
  The output stage's start pulse is the transfer pulse, so its meter is emptied and a packet launched only on
  the new code. A sampler that a failed Newton iteration elsewhere sets to its input's new value in the
  middle of a period changes no code, since the code latches are closed and their inputs agree with them. No
  latch takes its enable from a net that leaves the logic.
* The logic makes the compensation's two phases from the same delay line. The flying capacitor meets the
  rails only in a pulse from the first to the fourth long stage after the falling edge, where the hold steps
  are also taken, and the supply at all other times. The rails therefore stay still from the rising edge to
  the falling edge and settle for half a period before the next sample, and nothing of the compensation
  floats or switches at the rising edge. No block has a clock buffer or delay line of its own.
* Internal stack nodes carry an estimated wire load of 2 fF, so a Newton step cannot move them far.
* The bench clock's source rises and falls in 20 ns along a raised cosine of eight segments, at the input of
  the clock driver. Each segment ends at a breakpoint, so the integrator crosses every clock edge in steps of a
  few nanoseconds. The clock is the sum
  of eight pulse sources in series, one for each segment, and not a repeated PWL. ngspice 45 places a
  repeated PWL in its cycle with floor(). With the repeat at the rising edge, a cycle whose start rounded into
  the cycle before lost its breakpoints, and the stability bench at fast_hot took one 20 ns step across the
  edge at 540 us and stopped. With the repeat in the flat low half, the reg bench at both corners showed the
  clock at the supply for one time point at the repeat's start, 15 us after a rising edge, in 4 to 8 of 250
  periods. The steps that reached it set samplers to their inputs' new values in the middle of the period,
  and one run at typical stopped there.
* The pins driven from the bench, pd and clk, come from inverters of the retention domain on their own supply
  (vdd_control, left out of the power figure), and pd carries 10 fF of wire across the core. Fed through
  1 kohm with only gate loads, pd was named in both stops of the second landing and clk in a stop of the
  stability bench at fast_hot (doc/failures.rst).
* The largest time step is 200 ns. In the first 16 periods of the reg bench at typical, 100 ns and 200 ns
  moved V_RE by the same few microvolts from a reference at reltol 1e-4; 300 ns and 500 ns moved it by 3 to
  30 uV a packet and changed codes within 10 periods, and 1 us changed them within 6.

Stops remain. Every stop seen since the pins got their drivers fell on a step into a burst of switching: 30 to
70 ns after a rising edge while the delay line closes the samplers and opens the transfer pulse (the loop
benches, nearly all at trtol=3), 30 ns after a falling edge while phi2 joins the flying capacitor to the rails
(the rails bench at fast_hot, 1.210 ms), and about 7 us after a rising edge at fast_hot as a packet ends
(Robustness, below). In the last class the meter's comparator output rises slowly through the next inverter's
threshold after steps of 200 ns, and the packet's end follows within one step. A stop moves with any change to
the netlist. Wire loads on the 15 nodes that had none let the rails bench at fast_hot run through, but the
stability bench at fast_hot then stopped at a packet's end (doc/failures.rst).

Option set
----------

Every bench runs with ``.option method=gear reltol=1e-3 trtol=1 rshunt=1e12`` (the ``spice.options`` key of
signoff/hydep.toml) and a largest step of 200 ns in its ``tran`` line. ``rshunt`` gives every node a 1 Tohm path
to ground (0.6 pA at 0.6 V), so that the floating source nodes of the output units leave the operating point
defined at slow_cold.

The integration rule is the second-order Gear rule. With the present circuits, full-length runs at fast_hot
on 2026-12-23 gave:

.. list-table::
   :header-rows: 1

   * - Rule
     - reg
     - stability
     - startup
   * - trapezoidal
     - stops at 3.58 ms
     - stops at 1.89 ms
     - stops at 3.16 ms
   * - trapezoidal, ``xmu=0.4``
     - runs through
     - stops at 0.32 ms
     - runs through
   * - Gear, second order
     - runs through
     - runs through
     - stops at 5.41 ms

Gear damps the stiff modes that the trapezoidal rule leaves ringing; whether that is why it stops less often
has not been shown. A stop is rare and chaotic, so three runs a rule only rank the rules. Both rules pass the full-scale convergence run at typical (below).

The truncation tolerance stays at trtol=1. trtol=3 needed about a fifth fewer Newton iterations a loop period
and kept the first 20 periods of the reg bench at typical on the tight reference's codes, but it stopped in 4 of
the 24 runs of the robustness sweep and in the 250-period reg run of the convergence run (Robustness, below).

Convergence run
---------------

``make convergence`` runs two benches twice, at the option set above and with ``.option reltol=1e-4
chgtol=1e-17 trtol=1`` added (measure/convergence.py).

* The full-scale bench, open loop, is compared period by period: the same code in every period and each packet
  within 0.5% of the reference.
* The reg bench at typical runs whole (250 periods), and the loop is compared by its own figures over the
  measured window: vre_error within 0.2 mV, vre_ripple within 0.5 mV, duty within 0.01, the mean down packet
  within 0.5%, and the same codes in the first 10 periods. A period-by-period comparison cannot pass for the
  closed loop, for the reasons below.

On 2026-12-24, with the present circuits and the option set above, both passed.

* The full-scale bench at typical: the same code in all 120 periods, the worst packet 0.29% from the
  reference (period 60), 53 s of CPU at the benches' option set against 228 s for the reference.
* The reg bench at typical, 250 periods:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Benches' option set
       - Reference
       - Difference
       - Limit
     * - vre_error (signed)
       - 0.090 mV
       - 0.221 mV
       - -0.131 mV
       - 0.2 mV
     * - vre_ripple
       - 11.01 mV
       - 11.00 mV
       - 0.011 mV
       - 0.5 mV
     * - duty
       - 0.31
       - 0.31
       - 0
       - 0.01
     * - mean down packet
       - 4.455 pC
       - 4.457 pC
       - -0.06%
       - 0.5%
     * - codes of periods 1 to 10
       - 
       - 
       - none differ
       - none

  It took 1459 s of CPU at the benches' option set and 8334 s for the reference, on a machine loaded with
  other simulations. The reference comes from a run of ``python3 -m measure.convergence reg`` whose own
  benches'-set half ran at trtol=3 and stopped at 1.700 ms; the benches'-set half at trtol=1 was then run from
  the same deck and compared with that reference by the same code (``compare_loop``).

Why the loop is compared by its figures
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Shorter runs of the reg bench at typical, with V_RE, the compensation's rails and the input stage's outputs
written out, found the following.

* The loop's decisions lie 1.4 mV of V_RE apart, and both runs drift: at the bench's tolerances the rails
  move 10 to 30 uV and V_RE 1 to 15 uV from the reference within 16 periods (trapezoidal rule, 200 ns largest
  step). In runs on the circuits before the shared phases, reltol 1e-4 with trtol 1 kept them within 1 uV
  of the reference at 1.65 times the Newton iterations, and reltol 1e-4 with trtol 10, which keeps the
  product of the two, let them drift as far as the bench's set: the drift follows the truncation tolerance. A decision that lies within that drift of the trip
  goes either way. Five runs of 16 to 30 periods at the bench's tolerances, on these circuits and the
  previous ones, all differed from their reference somewhere between periods 9 and 27; one of them is the
  sampler below.
* Before the logic made the compensation's phases, its flying capacitor kicked the rails while the samplers
  were still transparent, and the rails drifted 40 to 60 uV within 12 periods.
* In one run of 16 periods a closed sampler flipped about 250 ns after a rising edge, as the input stage's
  output rose after the kick. The diagnostic build showed that step's Newton iterations failing in the down
  stream's level shifter; the retry starts from the failed iterate, and in the installed build it settled
  with the latch flipped (doc/failures.rst).
* Runs of 10 periods of the reg bench at typical on 2026-12-23 (Gear rule, 200 ns largest step), each
  against its own tight reference, placed the rails' drift. With the flying capacitor's PMOS switches at
  0.8 um by 1 um, the rails' common mode drifted 28 uV, mostly at the rising edge, from the charge that those
  gates inject as the switches open. With the switches at 0.3 um by 0.5 um it drifted 9 uV, but that
  circuit stopped the reg bench at fast_hot (doc/failures.rst). In both runs each packet came out 1.2 to 2.3 fC (0.03 to 0.05%) below the reference, the packet starting about 17 ns and
  ending about 8 ns earlier, and V_RE drifted 1 to 4.5 uV over three packets, since the double layer holds
  each packet's error. reltol 1e-4 alone kept the rails within 1 uV and each packet within 0.2 fC, at 1.9
  times the Newton iterations; chgtol 1e-17 alone kept them within 7 uV and 0.35 fC at 3.2 times.

Robustness
----------

``make robustness`` runs 8 copies of the reg bench a corner for 100 periods, each from the bench's precharged
state with its own small fixed change: VREF moved by 3 to 5 uV, the faradaic current by 0.2 to 0.4 nA, or
the clock by -3 to +4 ns (measure/robustness.py). It prints each run's stop, if any, and its rejected time
points, Newton iterations and CPU a period. A stop is a listed miss here, with its case.

The sweep of 2026-12-24 on the present circuits, at the option set above (trtol=1), with other simulations
sharing the machine:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stopped
     - Rejected time points a period
     - Iterations a period
     - CPU a period
   * - tt
     - 0 of 8
     - 116.6 (at most 116.9)
     - 2066
     - 6.1 s
   * - slow_cold
     - 0 of 8
     - 98.7 (at most 99.0)
     - 1856
     - 5.4 s
   * - fast_hot
     - 1 of 8
     - 117.7 (at most 117.9)
     - 2190 in the runs that ran through
     - 5.9 s

The miss: fast_hot case 6 (clock moved by -3 ns) stopped at 1.96696 ms, about 7 us after a rising edge, at
the end of a down packet (the last time point still carries -660 nA). The stability bench at fast_hot had
stopped at the same point of a period (426.954 us) before the clock pin got its driver, and there the saved
nodes showed the meter's comparator output rising through the next inverter's threshold. At fast_hot that
output reaches only about 0.35 V, so it crosses the threshold slowly.

The same 24 cases at trtol=3, on the same circuits, stopped 4 times: tt case 4 (faradaic current -0.2 nA) at
0.46006 ms, and fast_hot cases 3, 5 and 8 at 1.24004, 0.58005 and 0.92004 ms, each 40 to 65 ns after a
rising edge. They needed 60 rejected time points and about 1600 to 1730 iterations a period, and 3.3 to 4.0 s
of CPU, against 99 to 118 and 1856 to 2190 at trtol=1; the stops decided against trtol=3.

Time points a period
--------------------

Every loop bench writes ngspice's counts (``rusage``) to its log, and its post script prints the rejected
time points and the transient iterations a period. From the sign-off run of the Ledger below:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt, rejected a period (share), iterations
     - slow_cold
     - fast_hot
   * - reg
     - 117.7 (21.7%), 2082
     - 99.6 (20.3%), 1872
     - 119.0 (21.5%), 2216
   * - startup
     - 119.4 (21.8%), 2096
     - 97.7 (20.1%), 1837
     - 122.2 (21.7%), 2239
   * - stability
     - 109.0 (21.0%), 1969
     - 96.9 (20.1%), 1837
     - 113.0 (21.1%), 2116
   * - trip_low
     - 110.5 (21.1%), 1996
     -
     -

About a fifth of the time points are rejected. Each rejection costs a new Newton solve, and a rejection for
non-convergence can leave an iterate from which every retry fails.

Where a period's iterations go
------------------------------

A build of ngspice 45 from its public source, changed only to log every attempted time point with its Newton
iterations and the outcome of the truncation-error check, ran the first 8 periods of the reg bench at typical
on 2026-12-24, with the flying capacitor's top-plate switch driven through one more inverter (doc/failures.rst).
It is a diagnosis, like the build above, and it does not reproduce the installed build's stops, which depend on
rounding. No time point was rejected for non-convergence: every rejection came from the
truncation-error check, and a 20-period run of the installed build gave the same counts with itl4 at 5 and at
20. Over periods 4 to 8 a period took 2175 iterations:

.. list-table::
   :header-rows: 1

   * - Time after the clock edge
     - Iterations
     - Time points tried
     - What switches
   * - rising, 0 to 30 ns
     - 349
     - 94
     - bench clock driver, clock buffers, clk level shifter, first stage of the up-inhibit count
   * - rising, 30 to 150 ns
     - 555
     - 126
     - delay line, samplers closing, transfer and start pulses, launch of the packet
   * - rising, 150 ns to 10 us
     - 186
     - 62
     - packet, at the 200 ns largest step
   * - falling, 0 to 30 ns
     - 406
     - 106
     - as at the rising edge, phi1 falling
   * - falling, 30 to 150 ns
     - 436
     - 103
     - phi2 pulse, flying capacitor and hold steps, phi1 rising
   * - falling, 150 ns to 10 us
     - 243
     - 77
     - end of the packet, about 15.5 us after the rising edge

Nearly four fifths of the iterations fall in the 150 ns after the two edges, at 4 to 6 iterations a time point
against about 3 elsewhere. Evaluating the devices takes 88% of the CPU (ngspice's load time), about 1.9 ms an
iteration for the 432 PSP instances of that reg bench (420 in HYDEP and 12 in the bench's drivers and stream
loads), so the cost of a period is the product of the devices and the iterations. Copies of the 20-period run
with parts removed (diagnosis only) placed the largest shares: without the up-inhibit count (118 devices) the
run took 6.5% fewer iterations and about a third less CPU, and without the clk level shifter and its load
7.5% fewer iterations and about a tenth less CPU. The option changes tried against the cost are in
doc/failures.rst (trtol 2 and 3, chgtol, largest step, one clock source); each either saved little or stopped.

CPU ledger
----------

The clean-clone sign-off of 2026-12-24 (signoff 1.6c, ngspice 45, trtol=1, .ci/run under ``taskset -c 2-7``)
ran on 6 cores of an 8-core machine whose other 2 cores were idle, and took 244 minutes of CPU by the shell's
own count of its children and 47 minutes in all. Its figures are those of the earlier sign-off of the same
circuits, which ran with the convergence runs on the other 2 cores and took 250 minutes. The table gives each
run's time from its deck to its log; with one run a core this is close to its CPU time. Runs that stopped count
to the stop.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - tt (s)
     - slow_cold (s)
     - fast_hot (s)
   * - reg
     - 250
     - 1314
     - 1166
     - 1341
   * - startup
     - 300
     - 1590
     - 1342
     - 1681
   * - stability
     - 250
     - 1288
     - 1209
     - 1376
   * - trip_low
     - 150
     - 792
     - 
     - 
   * - rails
     - 100
     - 225
     - 243
     - 176 (stopped)
   * - fullscale
     - 120
     - 67
     - 37
     - 61
   * - offset, 30 samples
     - 68 each
     - 542 in all
     -
     -
   * - planted fault (3 runs)
     - 120
     - 157 in all
     -
     -

A loop period costs 4.7 to 5.6 s on that machine (reg at typical: 1314 s for 250 periods), about 2000 Newton
iterations at roughly 2.5 ms each with six simulations sharing the memory; the 24 runs of the robustness sweep
took 5.1 to 6.4 s a period on a similarly loaded machine. The loop benches alone (2550 periods over the three
corners) take 218 of the 244 minutes, so the sign-off is 94 minutes of CPU over its 150, and the longest run
(start-up at fast_hot, 300 periods, 28 minutes) is over the 13 minutes that a run may take and close to its
bench's 30-minute time-out. trtol=3 would save about a fifth of the iterations but stops more often
(Robustness, above). This is open in signoff/pending (simulation_cost). The offset row's 30 samples of 68
periods at 0.5 mV a period take 542 s in all.

The same sign-off on 2 cores (.ci/run under ``taskset -c 0,1`` in a clean clone, the other 6 cores idle) passed
with SIGNOFF OPEN in 7194 s and 237 minutes of CPU (start-up at fast_hot 1649 s, reg at typical 1323 s), so a
run costs nearly the same on an idle machine as on a loaded one; the README records it.
