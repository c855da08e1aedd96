# HYDEP

HYDEP is a digital-based potentiostat for the always-on electrochemical front end of a wearable
microcontroller, on IHP SG13G2 with sg13_lv devices. It holds a sensor's reference electrode (RE) at 200 mV
from the 0.6 V retention rail, drawing under 100 nW. In place of a biased op-amp it uses a DIGOTA, a
digital-based OTA with no fixed operating point: a clocked floating-inverter stage compares V_RE with VREF at
every rising edge of the 50 kHz clock, and each down or up code moves one metered charge packet out of or into
the counter electrode (CE). The down and up streams, level-shifted to the 1.2 V core, are the measurement of
the cell current.

```
              +-------------------- hydep_core (DIGOTA) ------------------+
   re  ------>| hydep_input --xr,xv--+          hydep_output (63+63 units,|----> ce
   vref ----->|  (floating inverters)|          metered packets, trim)   |
              |      ^ rtop, rbot    |              ^ dn, up             |
              |  hydep_comp <--------+--hold_hi/lo--+                    |
              +----------------------|------------------|----------------+
                                     v                  |
   clk, pd ------------------> hydep_logic (flip-flops, code gates, up inhibit)
                                     | dn, up, clk
                                     v
                            hydep_ls x3 (0.6 V to 1.2 V) ----> dn_c, up_c, clk_c
```

## Status of the first release

Every block is in first-cut transistors at the schematic level, with a bench behind every transistor row of the
specification, but of the locked rows none is met yet. The loop benches stop with ngspice's "Timestep too
small" at a clock or packet edge, or run out of their time limit, with the step control that keeps each
packet's charge exact (see doc/failures.rst). signoff/pending lists every open row with its reason and best
figure.

The table comes from `signoff run signoff/hydep.toml` on the schematic (signoff 1.6c, ngspice 45). A row that
the run could not measure says where its transient stopped.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| vre_error, vre_ripple | 4 mV, 12 mV | stops at 211 us | stops | stops |
| power | 100 nW | stops at 211 us | | |
| trip_offset (30 samples) | 15 mV | past the 3-minute limit | | |
| startup, startup_oscillation, function_tt, function | 4 mV, 1 cycle, 0, 0 | stops at 395 us | stops | stops |
| stability | 4 mV | stops at 275 us | stops | stops |
| full_scale_sink | at least 200 nA | stops at 195 us | 84.7 nA | 237.9 nA |
| full_scale_source | at least 200 nA | stops at 195 us | 119.8 nA | 177.0 nA |
| trip_low_settle (project row) | 4 mV | stops | | |
| rail_codes (project row) | 0 | 0 | 0 | 0 |
| rail_droop (project row) | 50 mV | 0.21 mV | 0.25 mV | 0.09 mV |
| gain_error, inl, model_agreement | 3%, 1%, 5% | not built (model) | | |

Outside the sign-off, the output stage's block bench (schematic, tt, two copies a run) gave packets of 4.40 to
4.67 pC (sink) and 4.44 to 4.48 pC (source) over CE 0.12 V to 0.40 V, which is 220 nA and 222 nA of full scale,
and a DC sweep of the input pair over 30 mismatch seeds gave 6.3 mV for mean plus 3 sigma of the trip offset.

The block figures at typical, from the block benches of the schematic:

| Block | Figure | tt |
|---|---|---|
| hydep_input with hydep_comp | trip after power-down, above VREF | 9.0 mV (7.5 mV slow_cold, 15.2 mV fast_hot) |
| hydep_input with hydep_comp | trip step per hold period, up and down | 1.14 mV and 1.36 mV |
| hydep_input with hydep_comp | power | 4.1 nW |
| hydep_logic | clock to code, worst | 18 ns (92 ns slow_cold) |
| hydep_logic | power | 1.4 nW |
| hydep_ls | delay at 0.57 V with 1.32 V, slow_cold | 10.7 ns rising, 14.8 ns falling |
| hydep_output | packet charge, CE 0.12 V to 0.40 V, sink and source | 4.40 to 4.67 pC and 4.44 to 4.48 pC |
| hydep_output | plateau current | 321 nA to 341 nA |

## Set-up, run and test

On a fresh machine with the tools below, from the repository's root:

    make signoff     # the whole sign-off: every bench at every corner, judged against the specification
    .ci/run          # installs what is used, runs the tests and the sign-off, prints the open items

`make test` runs the measurement tests alone, `make bench BENCH=reg CORNER=tt` one bench at one corner, and
`make tables` sweeps the sizing tables again.

Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. A verdict of `SIGNOFF OPEN` means that all
that failed is listed in signoff/pending, with its best figure and reason.

## Run time

The sign-off caps each loop run at 10 minutes and each offset sample at 3 minutes. The whole sign-off took
27 minutes on 8 cores (175 minutes of CPU), and the longest single run that finished was the rails bench at
fast_hot, 7.6 minutes on one thread, against 6 minutes allowed. With the step control that keeps packets exact, the logic alone takes about 4 s
of CPU a period and the whole loop about 10 s, so a 250-period run would take about 40 minutes against the
6 minutes allowed; this is open in signoff/pending (simulation_cost).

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
| measure/ | the measurements that the benches' post scripts run |
| sizing/ | the sweeps that size every device, and their tables |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | measurement tests, their inputs, and planted faults |
| doc/ | the design review and the design failures met |
