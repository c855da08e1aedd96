* bench clock shared by the loop, offset, rails and logic benches: clk rises at 20 us and every 20 us after
* 20 ns raised-cosine edges, a breakpoint every 2.5 ns; the repeat starts at 35 us, in the flat low half,
* since ngspice can lose the breakpoints of a repeat whose start rounds into the cycle before
vclk clk_drive 0 pwl(0n 0 20000n 0 20002.5n {0.0381*vdd} 20005n {0.1464*vdd} 20007.5n {0.3087*vdd} 20010n {0.5000*vdd} 20012.5n {0.6913*vdd} 20015n {0.8536*vdd} 20017.5n {0.9619*vdd} 20020n {vdd} 30000n {vdd} 30002.5n {0.9619*vdd} 30005n {0.8536*vdd} 30007.5n {0.6913*vdd} 30010n {0.5000*vdd} 30012.5n {0.3087*vdd} 30015n {0.1464*vdd} 30017.5n {0.0381*vdd} 30020n 0 35000n 0 40000n 0 40002.5n {0.0381*vdd} 40005n {0.1464*vdd} 40007.5n {0.3087*vdd} 40010n {0.5000*vdd} 40012.5n {0.6913*vdd} 40015n {0.8536*vdd} 40017.5n {0.9619*vdd} 40020n {vdd} 50000n {vdd} 50002.5n {0.9619*vdd} 50005n {0.8536*vdd} 50007.5n {0.6913*vdd} 50010n {0.5000*vdd} 50012.5n {0.3087*vdd} 50015n {0.1464*vdd} 50017.5n {0.0381*vdd} 50020n 0 55000n 0 r=35000n)
rclk clk_drive clk 1k
