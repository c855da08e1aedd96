* supplies, clock, power-down, references and stream loads shared by the loop benches
* clk rises at 20 us and every 20 us after; pd falls at 15 us, so period 1 starts at 20 us

vsupply vdd 0 {vdd}
vcoresupply vcore 0 {vcore}
vtrim trim_on 0 {vdd}

* 20 ns raised-cosine edges, a breakpoint every 2.5 ns; the repeat starts at 35 us, in the flat low half,
* since ngspice can lose the breakpoints of a repeat whose start rounds into the cycle before
vclk clk_drive 0 pwl(0n 0 20000n 0 20002.5n {0.0381*vdd} 20005n {0.1464*vdd} 20007.5n {0.3087*vdd} 20010n {0.5000*vdd} 20012.5n {0.6913*vdd} 20015n {0.8536*vdd} 20017.5n {0.9619*vdd} 20020n {vdd} 30000n {vdd} 30002.5n {0.9619*vdd} 30005n {0.8536*vdd} 30007.5n {0.6913*vdd} 30010n {0.5000*vdd} 30012.5n {0.3087*vdd} 30015n {0.1464*vdd} 30017.5n {0.0381*vdd} 30020n 0 35000n 0 40000n 0 40002.5n {0.0381*vdd} 40005n {0.1464*vdd} 40007.5n {0.3087*vdd} 40010n {0.5000*vdd} 40012.5n {0.6913*vdd} 40015n {0.8536*vdd} 40017.5n {0.9619*vdd} 40020n {vdd} 50000n {vdd} 50002.5n {0.9619*vdd} 50005n {0.8536*vdd} 50007.5n {0.6913*vdd} 50010n {0.5000*vdd} 50012.5n {0.3087*vdd} 50015n {0.1464*vdd} 50017.5n {0.0381*vdd} 50020n 0 55000n 0 r=35000n)
rclk clk_drive clk 1k
vpd pd_drive 0 pwl(0 {vdd} 15u {vdd} 15.02u 0)
rpd pd_drive pd 1k

vvref vref_drive 0 {vref_target}
rvref vref_drive vref 10k
cvref vref 0 100p

vwe we_drive 0 0.4
rwe we_drive we 10k
cwe we 0 100n

xdut vdd 0 vcore re vref ce clk pd trim_on 0 0 0 0 0 trim_on 0 0 0 0 0 dn_c up_c clk_c hydep
vce ce cell_ce 0

xload_dn dn_c vcore 0 stream_load
xload_up up_c vcore 0 stream_load
xload_clk clk_c vcore 0 stream_load
