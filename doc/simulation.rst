Simulation
==========

HYDEP is simulated in ngspice 45 with the IHP SG13G2 kit, whose MOS model (PSP 103.6) is compiled for ngspice
through OSDI. This page explains why the loop benches of the first release stopped, the option set that the
benches use, the convergence run that justifies it, and the CPU ledger of the sign-off.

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
  latches that are transparent only during the start pulse, a few tens of nanoseconds after the rising edge.
* Internal stack nodes carry an estimated wire load of 2 fF, so a Newton step cannot move them far.
* The bench clock rises and falls in 20 ns along a raised cosine of eight segments. Each segment ends at a
  breakpoint, so the integrator crosses every clock edge in steps of a few nanoseconds.
* The largest time step is 100 ns, so no step can jump across the end of a packet.

Rare stops remain in the closed loop at the corners; signoff/pending lists them with the time of each stop.

Option set
----------

Every bench runs with ``.option method=trap reltol=1e-3 trtol=1 rshunt=1e12`` (the ``spice.options`` key of
signoff/hydep.toml) and a largest step of 100 ns in its ``tran`` line. ``rshunt`` gives every node a 1 Tohm path
to ground (0.6 pA at 0.6 V), so that the floating source nodes of the output units leave the operating point
defined at slow_cold.

Convergence run
---------------

``make convergence`` runs the full-scale bench and the first 30 periods of the reg bench twice, at the option
set above and with ``.option reltol=1e-4 chgtol=1e-17 trtol=1`` added, and compares them period by period
(measure/convergence.py). It fails on any difference of code and on any packet more than 0.5% away from the
reference.

The full-scale bench at typical passed on 2026-12-23: the same code in all 120 periods and the worst of the
120 packets 0.20% from the reference (period 49), with 36 s of CPU at the bench's option set against 120 s for
the reference.

The first 30 periods of the reg bench at typical failed on the same day. The codes of periods 1 to 26 agree,
but in period 27 one run sends a down packet and the other none (the two codes differ in two periods), and
the packets that both runs send agree. It took 87 s of CPU at the bench's option set and 485 s for the
reference. Whether the decision of period 27 sits on the input stage's trip, where a difference of microvolts
is a fair coin, or is a race in the circuit has not been found yet; it is open in signoff/pending
(convergence_reg).

CPU ledger
----------

The sign-off of 2026-12-23 (signoff 1.6c, 8 cores, 26 minutes) took 172 minutes of CPU in all, by the
shell's own count of its children. The table gives each run's time from its deck to its log, which on that
loaded machine is close to its CPU time. Runs that stopped count to the stop.

.. list-table::
   :header-rows: 1

   * - Bench
     - Periods
     - tt (s)
     - slow_cold (s)
     - fast_hot (s)
   * - reg
     - 250
     - 747
     - 676
     - 354 (stopped)
   * - startup
     - 300
     - 910
     - 831
     - 982
   * - stability
     - 250
     - 735
     - 676
     - 678 (stopped)
   * - trip_low
     - 150
     - 451
     -
     -
   * - rails
     - 100
     - 173
     - 150
     - 173
   * - fullscale
     - 120
     - 38
     - 29
     - 45
   * - offset, 30 samples
     - 56 each
     - about 2600 in all
     -
     -
   * - planted fault (fullscale at three corners)
     - 120
     - about 110 in all
     -
     -

A loop period costs about 2.8 s, twice the 1.5 s that the budget allows, and the sign-off is 22 minutes of CPU
over its 150 before the drawn core's and the model's runs are added. Most of the cost is the Newton
iterations at the 100 ns largest step and at the clock edges, at about 1.5 ms an iteration for the loop's 376
devices. This is open in signoff/pending (simulation_cost).
