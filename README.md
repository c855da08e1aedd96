# HYDEP

HYDEP is a digital-based potentiostat for the always-on electrochemical front end of a wearable
microcontroller, on IHP SG13G2 with sg13_lv devices. It holds a sensor's reference electrode (RE) at 200 mV
from the 0.6 V retention rail, drawing under 100 nW. In place of a biased op-amp it uses a DIGOTA, a
digital-based OTA with no fixed operating point: a floating-inverter stage compares V_RE with VREF, the logic
samples its decision in a short pulse after every rising edge of the 50 kHz clock, and each down or up code
moves one metered charge packet out of or into the counter electrode (CE). The down and up streams,
level-shifted to the 1.2 V core, are the measurement of the cell current.

```
              +-------------------- hydep_core (DIGOTA) ------------------+
   re  ------>| hydep_input --xr,xv--+          hydep_output (63+63 units,|----> ce
   vref ----->|  (floating inverters)|          metered packets, trim)   |
              |      ^ rtop, rbot    |              ^ start, dn, up      |
              |  hydep_comp <--------+--hold_hi/lo--+                    |
              +----------------------|------------------|----------------+
                                     v                  |  ck, start
   clk, pd ------------------> hydep_logic (samplers, code gates, up inhibit)
                                     | dn, up, clk
                                     v
                            hydep_ls x3 (0.6 V to 1.2 V) ----> dn_c, up_c, clk_c
```

## Status

Every block is in transistors at the schematic level, and every transistor row of the specification has its
bench. At the typical corner every one of them is met, and at all three corners the loop regulates, starts
from rest, follows the faradaic steps and makes its decisions once a period with no glitch on the streams.
The packet reference still spreads too far over the corners, so the full scale, the ripple and the slow_cold
figures of the reg bench are open, and the rails bench at fast_hot stops in its run (doc/failures.rst gives
the cause and the change that removes it in a copy). The ripple also fails in the reg bench at the crossing
ss, 0 C, 0.66 V (vcore 1.32 V, passives wcs), where power-down leaves the input stage's trip above VREF, so
the cell is still settling when the measured window opens. signoff/pending lists every open row with its
reason and best figure.

The table comes from `signoff run signoff/hydep.toml` on the schematic (signoff 1.6c, ngspice 45), run by
.ci/run in a clean clone on 2026-12-24 on 6 cores of an 8-core machine, with signoff/pending as it then
stood; the rows that it showed met were then taken out of signoff/pending. A later clean-clone run of the same
circuits on the same date, with signoff/pending as it is now, gave every figure of the table again and ended
SIGNOFF OPEN.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vre_error | 4 mV | 0.10 mV | 1.77 mV | 0.60 mV |
| vre_ripple | 12 mV (stretch 4) | 11.02 mV | 12.60 mV | 13.97 mV |
| power | 100 nW (stretch 40) | 42.7 nW | | |
| trip_offset (30 samples, mean less and plus 3 sigma) | 15 mV | -7.19 and +5.89 mV | | |
| startup | 4 mV | 0.39 mV | 1.47 mV | 1.10 mV |
| startup_oscillation | at least 1 cycle | 51 | 16 | 38 |
| function_tt, function | 0 | 0 | 0 | 0 |
| stability | 4 mV | 1.74 mV | 3.55 mV | 1.33 mV |
| full_scale_sink | at least 200 nA | 216.6 nA | 158.1 nA | 199.2 nA |
| full_scale_source | at least 200 nA | 221.6 nA | 172.0 nA | 211.0 nA |
| code_glitches (project row) | 0 | 0 | 0 | 0 |
| ce_reverse (project row) | 100 nA | 1.32 nA | 213.3 nA | 7.25 nA |
| worst_window (project row) | 2 mV | 0.95 mV | 2.71 mV | 1.22 mV |
| trip_low_settle (project row) | 4 mV | 0.15 mV | | |
| rail_codes (project row) | 0 | 0 | 0 | stops at 1.210 ms |
| rail_droop (project row) | 50 mV | 10.0 mV | 9.8 mV | stops at 1.210 ms |
| gain_error, inl, model_agreement | 3%, 1%, 5% | not built (model) | | |

Start-up is measured from power-down release with both double layers uncharged and 50 nA of faradaic current
from the release.

In the reg bench the loop shows no up code in the measured window at any corner, the streams agree with the
packets in every period, and the WE bias sags 0.07 mV during a packet at typical. The start-up bench gives
the first code in the first period at every corner. The rails bench holds the floating rails at least 0.49 V
apart at typical (82% of the supply) and 0.54 V at slow_cold, and they swing 12.2 and 2.2 mV within a period.

## Blocks

| Block | MOS devices | Figure at typical, block bench or sign-off bench |
|---|---|---|
| hydep_input | 12 | trip offset -7.19 mV (worst of mean and 3 sigma of 30 samples, offset bench) |
| hydep_comp | 39 | rail separation at least 0.49 V (82% of the supply), 12 mV of swing within a period, over 100 periods of down codes (rails bench) |
| hydep_output | 93 | sink and source full scale 216.6 and 221.6 nA (fullscale bench), net CE charge in the period after a down packet -0.004 pC (ce_leak bench, `make bench BENCH=ce_leak`) |
| hydep_logic | 244 | samplers transparent for three long delay stages after the rising edge, then a transfer pulse into the code latches (block bench) |
| hydep_ls | 10, three copies | |

The whole loop has 418 MOS devices, against about 600 in the first release. The output stage ends each packet
at its meter's comparator, trims by static switches in the units' sources and pulses one gate line a polarity.
The untrimmed state of trim_dn[5:0] and trim_up[5:0] is 100000 (32 of 63 units), and every untrimmed figure is
taken there. The logic samples the input stage during a short pulse after each rising edge and copies the
samples into code latches once they hold, launches the packet from that copy, counts the up inhibit with a
four-stage ripple count, and makes the compensation's two clock phases from the same delay line, so that no
block has a clock buffer or delay line of its own. The flying capacitor meets the floating rails only in a
pulse after the falling edge, half a period away from the next sample.

## Run time

The clean-clone sign-off of 2026-12-24 on 6 cores of an 8-core machine (the other 2 idle) took 244 minutes of
CPU and 47 minutes. A loop period costs 4.7 to 5.6 s of CPU there, and the longest single ngspice run is the
start-up bench at fast_hot, 300 periods in 28 minutes, against its bench's 30-minute time-out. On 2 cores
(.ci/run under `taskset -c 0,1` in a clean clone, the rest of the machine idle, 2026-12-24) .ci/run passed
with SIGNOFF OPEN in 7194 s, just under 120 minutes and with no margin, and 237 minutes of CPU; the start-up
bench at fast_hot took 27 minutes. An earlier 2-core run of the same circuits, with other simulations on the
remaining cores, took 131 minutes and failed on that time-out. The sign-off is above its budget of 150 minutes
of CPU; this is open in signoff/pending (simulation_cost). doc/simulation.rst explains the option set and keeps
the CPU ledger.

## Set-up, run and test

On a fresh machine with the tools below, from the repository's root:

    make signoff     # the whole sign-off: every bench at every corner, judged against the specification
    .ci/run          # installs what is used, runs the tests and the sign-off, prints the open items

`make test` runs the measurement tests alone, `make bench BENCH=reg CORNER=tt` one bench at one corner,
`make convergence` compares the full-scale bench period by period and the whole reg bench by its figures with a
tight reference, `make robustness` runs 24 perturbed 100-period copies of the reg bench and counts their stops,
and `make tables` sweeps the sizing tables again.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. A verdict of `SIGNOFF OPEN` means that all
that failed is listed in signoff/pending, with its best figure and reason.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs the benches at each corner and judges every row of the specification |
| ngspice 45 | every circuit simulation, with the IHP SG13G2 kit (ihp-sg13g2 under PDK_ROOT) |
| Python 3 with numpy, scipy, pytest, matplotlib | sizing sweeps, measurements and their tests |
| GNU make | the targets above |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and the core and top |
| benches/ | ngspice decks, the cell model and shared stimulus |
| measure/ | the measurements that the benches' post scripts run, and the convergence run |
| sizing/ | the sweeps that size every device, and their tables |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | measurement tests, their inputs, and planted faults |
| doc/ | the design review, the design failures met, and the simulation notes with the CPU ledger |
