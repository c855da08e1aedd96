* bench clock shared by the loop, offset, rails and logic benches: clk rises at 20 us and every 20 us after
* clk comes from a two-inverter driver of the retention domain (vdd_control, left out of the power
* figure), as on the chip, not through a resistor with only gate loads: such a node can wander far in
* a Newton iterate and a rejected step is retried from that iterate (doc/simulation.rst)
* 20 ns raised-cosine edges, a breakpoint every 2.5 ns, made as eight pulse sources in series, each one
* step of the edge; a repeated pwl is not used because ngspice 45 can give it the supply's value for an
* instant at the start of a repeat, a clock pulse in the middle of the low half
vclk1 clk_drive clk_step1 pulse(0 {0.0381*vdd} 20000.0n 2.5n 2.5n 9997.5n 20000n)
vclk2 clk_step1 clk_step2 pulse(0 {0.1083*vdd} 20002.5n 2.5n 2.5n 9997.5n 20000n)
vclk3 clk_step2 clk_step3 pulse(0 {0.1623*vdd} 20005.0n 2.5n 2.5n 9997.5n 20000n)
vclk4 clk_step3 clk_step4 pulse(0 {0.1913*vdd} 20007.5n 2.5n 2.5n 9997.5n 20000n)
vclk5 clk_step4 clk_step5 pulse(0 {0.1913*vdd} 20010.0n 2.5n 2.5n 9997.5n 20000n)
vclk6 clk_step5 clk_step6 pulse(0 {0.1623*vdd} 20012.5n 2.5n 2.5n 9997.5n 20000n)
vclk7 clk_step6 clk_step7 pulse(0 {0.1083*vdd} 20015.0n 2.5n 2.5n 9997.5n 20000n)
vclk8 clk_step7 0 pulse(0 {0.0381*vdd} 20017.5n 2.5n 2.5n 9997.5n 20000n)
xclk_stage1 clk_drive clk_mid vdd_control 0 retention_driver
xclk_stage2 clk_mid clk vdd_control 0 clock_driver

* second stage of the clock driver, a bench part
.subckt clock_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ twice the first stage, edges of a few ns into the clock pin
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends clock_driver
