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

RESULTS_TABLE

## Set-up, run and test

On a fresh machine with the tools below, from the repository's root:

    make signoff     # the whole sign-off: every bench at every corner, judged against the specification
    .ci/run          # installs what is used, runs the tests and the sign-off, prints the open items

`make test` runs the measurement tests alone, `make bench BENCH=reg CORNER=tt` one bench at one corner,
`make convergence` compares the full-scale bench and 30 periods of the reg bench with a tight reference, and
`make tables` sweeps the sizing tables again.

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
