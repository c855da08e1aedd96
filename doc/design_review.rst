Design review
=============

The plan was reviewed before design work began, and a second review added cases C1 and C2 on the compensation.
The first landing was then reviewed as a design (L1 to L7), and the plan to repair it once more (P1 to P5).
Runs of the repaired loop found S1 to S4, and a review of the second landing V1 to V10.
Each row is a fault that a review showed with a failing case, the fix taken into the design, and the bench or
run that covers it. A row whose bench does not yet meet its limit stands in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With no clock in the output stage, two down codes in a row gave one edge and one packet, so the full-scale
       bench with the code held read about 10 nA and start-up stalled near 400 mV.
     - blocking
     - The output stage takes clk and starts one metered packet in every period whose code is down or up.
     - fullscale bench (code held for 20 periods), startup bench
   * - R2
     - A WE bias fed through 10 kohm with 100 pF sagged by the packet current times 10 kohm, which doubled the
       packet dip (15 mV of ripple at 5.5 pC and 450 nA).
     - blocking
     - The benches feed the WE bias through 10 kohm with 100 nF at the cell, and the ripple budget takes the dip
       over the cell's own 10 kohm.
     - reg bench figure we_sag_mv, vre_ripple row
   * - R3
     - After a down packet V_RE sits up to 4.6 mV below VREF for up to 14 periods, and a symmetric input stage
       returned up codes, breaking INL and ripple.
     - blocking
     - The logic passes an up code only after 16 periods with no down code, and an inhibited up code gives
       neither a packet nor a compensation step.
     - reg, startup and stability benches print up_codes in their measured windows; inl and gain_error rows
       (model, not built yet)
   * - R4
     - A source packet of half the sink packet gave a source full scale of 100 nA.
     - blocking
     - Q_dn and Q_up are each 4.0 to 5.0 pC at every corner, untrimmed.
     - full_scale_source row
   * - R5
     - With power-down leaving the trip near half the supply, the descent from rest was paced by the compensation
       and the start-up window read 4.8 to 7.9 mV high.
     - risk
     - Power-down sets the rails to the supply and ground, where the trip lies 0 to 20 mV above VREF.
     - startup bench figures first_code_cycle and down_packets_100
   * - R6
     - The precharged cell drifts 1.4 mV a period until the first useful code, so a slow first code spoils the
       reg bench's window.
     - blocking
     - The first useful code must come within 20 periods of power-down release.
     - startup bench figure first_code_cycle
   * - R7
     - With power-down asserted and CE floating, the operating point charged the cell to 0.4 V plus the faradaic
       current times 10 Mohm, and a failed operating point fell back to a transient with undefined latches.
     - risk
     - The cell charge is set by .ic, the faradaic source steps on at power-down release, power-down is high
       through the operating point, and a log with the transient fallback fails the measurement.
     - startup bench figure vre_release_mv; test_transient_operating_point_fails
   * - R8
     - At 0 nA a 20-period window of the 13.75-period sawtooth reads up to 0.47 mV low, and the offset and error
       budgets disagreed.
     - risk
     - Systematic offset is 0.5 mV in both budgets, the window phase is budgeted and Q is at most 5.0 pC.
     - stability and startup rows
   * - R9
     - A weak-inversion unit with 4 U_T of drain headroom is 1.7% low at 70 C and CE at 0.12 V, and a trim aimed
       at the smallest packet left a 2.2% half step.
     - risk
     - The code's LSB is the largest untrimmed packet, so every corner trims upwards to codes 32 to 47.
     - gain_error row (model, not built yet)
   * - R10
     - A metered charge C times V with V from VDD spans 1.415 at the passive-against-transistor crossing.
     - minor
     - The metering voltage is taken from VREF through a gate, leaving the MIM's spread alone.
     - fullscale bench at the crossings (not run yet, listed)
   * - R11
     - At 0.57 V against 1.32 V a contention level shifter may not flip within 1 us.
     - risk
     - The shifter is sized at ss, 0 C, 0.57 V with 1.32 V and run there.
     - level-shifter block bench at that crossing
   * - C1
     - With a compensation driven by the hold level alone, a trip 5 mV below VREF gave one step and then a
       repeated hold code with no further step, so the loop locked with CE floating.
     - blocking
     - The compensation takes clk and makes one step in every period whose code is hold.
     - benches/block_input.spice shows a step in each of 20 held periods, both ways, at every corner; trip_low
       bench (trip 20 mV below VREF at power-down release), row trip_low_settle
   * - C2
     - The floating rails were charged only by hold steps, and the 80 periods of down codes at start-up drain
       about 160 fC from them, enough to collapse the inverters' outputs.
     - blocking
     - A flying capacitor restores the rail separation in every period whatever the code, and the common mode
       stays on the rail capacitors.
     - benches/block_input.spice shows the separation flat from period 10 to 100 with no hold code; rails bench
       (100 periods of down codes), rows rail_droop and rail_codes
   * - L1
     - Packets depended on the time step. The full-scale bench at trapezoidal integration and default
       tolerances stepped 280 ns across the output stage's internally delayed clock, the packet flip-flop's
       master settled in its other state and every other packet was lost (96.7 nA of sink full scale).
     - blocking
     - No slow internal edge reaches a latch, and nothing in the output stage is bistable. The packet starts
       at the end of the logic's start pulse from the registered code and ends at the comparator alone. The
       option set is the one that the convergence run accepts (doc/simulation.rst).
     - make convergence: the full-scale bench passes (120 periods, worst packet 0.29%), and the reg bench at
       typical agrees with the tight reference by its figures (V1)
   * - L2
     - The step collapsed while the meter's comparator worked inside the output stage, under 18 option sets.
       The cause is a Newton excursion that the compiled PSP model does not limit, which ngspice then carries
       into every retry of the step (doc/simulation.rst).
     - blocking
     - No keeper latch and no set-reset latch in the stop path, the comparator's decision held by the meter's
       own charge, the input stage's outputs sampled only during the start pulse, the compensation's phases
       made by the logic after the samplers hold, 2 fF wire loads on internal stack nodes, raised-cosine bench
       clock edges whose repeat starts in flat time, and a largest step of 200 ns.
     - reg, startup and stability benches at tt, slow_cold and fast_hot; the open ones stand in
       signoff/pending
   * - L3
     - The loop cost 10 s of CPU a period with about 600 devices, 500 of them switching logic.
     - blocking for CI
     - The output stage has 79 devices in place of 210 (trim by static source switches, one gate line a
       polarity, no clock buffer or delay of its own), the logic 206 in place of 310 (one flip-flop and one
       sampler written once, a ripple count for the up inhibit, and the compensation's phases), and the
       compensation 37 in place of 63 (no phase generator of its own). The loop has 364 devices.
     - the CPU ledger of doc/simulation.rst, from the sign-off's own times
   * - L6
     - The output stage sampled dn on its own delayed clock while the stream carried dn as the logic drove it,
       so in 9 of 200 periods a packet went out with no code on the stream.
     - blocking
     - The packet is enabled by the registered code itself, which the stream carries and which is held for
       the whole period.
     - reg bench figure stream_errors, function and function_tt rows (startup bench)
   * - L7
     - A current spike at the end of a packet (about -650 nA for 1 us in the first landing, -580 nA for a
       few nanoseconds in the first rewrite) set the ripple above 12 mV.
     - blocking
     - The packet ends at the foot or head switch while the unit gates stay on, and the switch is small and
       released slowly, so its gate couples little charge onto the units' sources.
     - vre_ripple row (reg bench)
   * - P1
     - A shorter up inhibit would pass up codes in periods 9 to 14 after a packet at 0 nA.
     - blocking
     - The inhibit stays at 16 periods; only its device count shrinks (a four-stage ripple count of the
       falling clock edges, cleared by a down code and stopped at 15).
     - benches/block_logic.spice (up passes in period 17 after a down in period 1, and in period 38 after a
       down in period 22, at every corner); reg and stability benches print up_codes
   * - P2
     - At 2 s of CPU a loop period the sign-off would need about 210 minutes of CPU against 150.
     - blocking for CI
     - A ledger of CPU per bench and corner in doc/simulation.rst; the offset bench ramps at 2 mV a period.
     - the ledger, against the sign-off's own times
   * - P5
     - A stand-in run with the gate-current flag off hides gate leakage and the corners, and the loop once
       stopped at the input stage's slow node outr, which drove the sampling flip-flops.
     - risk
     - No 'tool:' row is used. The input stage's outputs reach the logic only through samplers that are
       transparent during the start pulse, a few tens of nanoseconds after the clock edge.
     - reg, startup and stability benches with the kit's models at every corner
   * - S1
     - The compensation made its own phases from the clock through a delay line, so its flying capacitor
       kicked the rails while the samplers were still transparent; the rails drifted 40 to 60 uV from the
       tight reference within 12 periods of the reg bench and a vref-side decision differed.
     - risk
     - The logic makes phi1 and phi2 from the start pulse's delay line, phi1 rising one long stage after the
       pulse ends and phi2 after the whole line at the falling edge; the compensation lost 26 devices.
     - benches/block_logic.spice (phi1 rises 19 ns after the pulse at tt, 49 ns at slow_cold, 11 ns at
       fast_hot; 46 to 137 ns of dead time); make convergence
   * - S2
     - The bench clock's PWL repeated from a rising edge, and ngspice lost the breakpoints of a cycle whose
       start rounded into the cycle before; the stability bench at fast_hot took one 20 ns step across the
       edge at 540 us and stopped.
     - blocking
     - Every bench clock repeats from 35 us, in flat time.
     - stability bench at fast_hot, which now runs through its 250 periods
   * - S3
     - A closed sampler flipped in a step that ngspice retried from a failed Newton iterate, about 250 ns
       after a rising edge, while the input stage's output moved after the kick.
     - risk
     - The samplers hold once the input stage has settled, and a transfer pulse copies them into the code
       latches (V4), so a sampler set in the middle of a period changes no code. A transmission-gate sampler
       with no stack node stopped the reg bench at typical within 30 periods and was not kept.
     - make convergence (reg part)
   * - S4
     - The flying capacitor's 0.8 um by 1 um PMOS switches inject enough charge on opening that the rails'
       common mode drifts 28 uV from the tight reference in 10 periods of the reg bench at typical.
     - risk
     - The switches keep their sizes (smaller ones stopped the reg bench at fast_hot or leaked there), and the
       loop is judged against the tight reference by its figures, which the drift does not move beyond their
       limits (V1). Switches of 0.3 um by 0.5 um drifted 9 uV; minimum length brought the rails together at
       fast_hot.
     - rails bench at three corners; make convergence (reg part)
   * - V1
     - A code-by-code comparison of the closed loop against a tight reference cannot pass: the two runs drift
       1 to 15 uV apart in V_RE within 16 periods, and a decision within that drift of the trip goes either
       way, after which the code sequences differ.
     - blocking for the convergence run
     - The full-scale bench keeps the code-by-code comparison. For the loop, the whole reg bench at typical is
       compared by its figures (vre_error within 0.2 mV, vre_ripple within 0.5 mV, duty within 0.01, the mean
       down packet within 0.5%) and by the codes of its first 10 periods.
     - make convergence (doc/simulation.rst)
   * - V2
     - Simulator stops were judged by single runs, while a change that only renumbered the matrix moved them.
     - blocking once the loop rows are met
     - Every loop bench logs ngspice's accepted and rejected time points and iterations, and changes to circuits
       and options are judged by a sweep of 24 perturbed runs of 100 periods, 8 a corner.
     - make robustness; the rejected time points a period of every loop bench in doc/simulation.rst
   * - V3
     - The offset row's 30 samples took 3202 s of CPU, over a quarter of the sign-off.
     - blocking for the CPU budget
     - The offset bench holds the input stage and the compensation only (49 devices) and ramps 0.5 mV a period
       over +-8 mV about the centre, solving offset, drift and lag from four crossings; 30 samples of 68 periods
       took 549 s in the sign-off of 2026-12-24.
     - the CPU ledger of doc/simulation.rst
   * - V4
     - At fast_hot the flying capacitor joined the rails just after the sample, xv swung full scale and the
       closed v sampler followed it in 17 of 90 periods, which cut packets, put glitches on dn_c and held the
       loop about 10 mV high for 140 periods.
     - blocking
     - The flying capacitor meets the rails only in a pulse one to four long stages after the falling edge and
       sits on the supply otherwise, so nothing moves at the rising edge. The samplers are transparent for three
       long stages after the rising edge, and a transfer pulse then copies them into the code latches, so a
       code changes once a period from a held value.
     - reg bench figures code_glitches (row, 0 at every corner) and worst_window_mv (row, 2 mV); 20 periods of
       the reg bench at fast_hot with a 10 ns largest step gave the same codes in every period as the 200 ns
       step, each packet within 0.09% and V_RE within 17 uV at the edges (runs of 2026-12-24)
   * - V5
     - The floating rails sagged at fast_hot, and the rails bench read them only at the clock edges.
     - risk
     - A capacitor across the rails (44.7 um square) holds the separation between the flying capacitor's
       visits. The rails bench prints the least separation against vdd and its swing within a period, read at
       every time point. Twice the flying capacitor was tried and not kept (doc/failures.rst).
     - rails bench figures separation_least_v, separation_least_pct and separation_swing_mv at every corner;
       the run at fast_hot stops and stands in signoff/pending (doc/failures.rst)
   * - V6
     - The power-down trip still follows the supply, and the input stage's block bench takes the first crossing
       of xr anywhere in the run.
     - risk
     - Open: the designed power-down trip (P3) and its measurement as the samplers take it belong to the
       corners work, with every corner and crossing.
     - signoff/pending (the corners work); input stage block bench
   * - V7
     - The sink packet follows CE by 5.9% from 0.12 to 0.40 V at tt, against 5%, because the meter's unit does
       not copy the units' drain dependence.
     - risk
     - Open: the packet reference (L4) and a meter drain biased at a replica of mid-span CE belong to the
       corners work.
     - fullscale bench at every corner; the model's tables
   * - V8
     - The source head leaked 60 to 78 fC a period into CE after every packet at fast_hot.
     - risk
     - Each gate line has its own diode, fed by a copy of the reference only during its packet and held at its
       rail otherwise; the active line is released after the packet, and the head and the foot take act.
     - ce_leak bench at every corner (signoff sim, 2026-12-24): after a down packet -0.0037 and -0.0147 pC,
       after an up packet +0.0011 and -0.0078 pC, at hold -0.0019 and -0.0141 pC, at tt and fast_hot; at
       slow_cold every packet runs into the next period (16 cut), so only the hold figure is read
       (-0.0185 pC)
   * - V9
     - The foot switch turned on at the start pulse while vgn was being discharged, about +800 nA for 1 ns at
       fast_hot.
     - risk
     - The foot and head enables take act, so the foot turns on only with the packet, and the foot's gate
       moves slowly through long devices.
     - reg bench figure ce_reverse_na (row, 100 nA) at every corner
   * - V10
     - Both loop stops named the pd pin, driven through 1 kohm with gate loads only.
     - blocking once the loop rows are met
     - pd comes from an inverter of the retention domain with 10 fF of wire load, and the compensation buffers
       it internally. The bench clock, also fed through 1 kohm, comes from a two-inverter driver of the
       retention domain. The stops still occur, in the logic's transfer sequence after a rising edge, as phi2
       begins after a falling edge (rails bench at fast_hot) and as a down packet ends at fast_hot; the
       robustness sweep counts them (doc/simulation.rst). A wire load on each of the 15 nodes that still had
       none moved the stops and did not remove them, and was withdrawn (doc/failures.rst).
     - make robustness; no stop in the sign-off
