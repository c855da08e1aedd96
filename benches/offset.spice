HYDEP trip offset of the clocked input stage, RE ramped through VREF both ways
.include ../circuits/hydep_input.spice
.include ../circuits/hydep_comp.spice
.include ../circuits/hydep_logic.spice

vsupply vdd 0 {vdd}
* 20 ns raised-cosine edges, a breakpoint every 2.5 ns; the repeat starts at 35 us, in the flat low half,
* since ngspice can lose the breakpoints of a repeat whose start rounds into the cycle before
vclk clk_drive 0 pwl(0n 0 20000n 0 20002.5n {0.0381*vdd} 20005n {0.1464*vdd} 20007.5n {0.3087*vdd} 20010n {0.5000*vdd} 20012.5n {0.6913*vdd} 20015n {0.8536*vdd} 20017.5n {0.9619*vdd} 20020n {vdd} 30000n {vdd} 30002.5n {0.9619*vdd} 30005n {0.8536*vdd} 30007.5n {0.6913*vdd} 30010n {0.5000*vdd} 30012.5n {0.3087*vdd} 30015n {0.1464*vdd} 30017.5n {0.0381*vdd} 30020n 0 35000n 0 40000n 0 40002.5n {0.0381*vdd} 40005n {0.1464*vdd} 40007.5n {0.3087*vdd} 40010n {0.5000*vdd} 40012.5n {0.6913*vdd} 40015n {0.8536*vdd} 40017.5n {0.9619*vdd} 40020n {vdd} 50000n {vdd} 50002.5n {0.9619*vdd} 50005n {0.8536*vdd} 50007.5n {0.6913*vdd} 50010n {0.5000*vdd} 50012.5n {0.3087*vdd} 50015n {0.1464*vdd} 50017.5n {0.0381*vdd} 50020n 0 55000n 0 r=35000n)
rclk clk_drive clk 1k
vpd pd_drive 0 pwl(0 {vdd} 15u {vdd} 15.02u 0)
rpd pd_drive pd 1k

vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* 10 periods still, then 2 mV a period up to +24 mV and back to -20 mV
vre re_drive 0 pwl(0 0.18 220u 0.18 660u 0.224 1100u 0.18)
rre re_drive re 10k
cre re 0 1n

xinput re vref rtop rbot xr xv vdd 0 hydep_input
xcomp phi1 phi1b phi2 phi2b hold_hi hold_lo pd rtop rbot vdd 0 hydep_comp
xlogic clk pd xr xv dn up hold_hi hold_lo start phi1 phi1b phi2 phi2b vdd 0 hydep_logic
cstart start 0 10f
cdn dn 0 10f
cup up 0 10f

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(pd) v(re) v(vref) v(xr) v(xv)
tran 20n 1.14m 0 200n
wrdata wave.txt v(clk) v(pd) v(re) v(vref) v(xr) v(xv)
.endc
.end
