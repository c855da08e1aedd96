HYDEP trip offset of the clocked input stage, RE and VREF ramped both ways through its trip in opposite directions
.include ../circuits/hydep_input.spice
.include ../circuits/hydep_comp.spice

vsupply vdd 0 {vdd}
* pd from a retention-domain inverter, and its route
.include retention_driver.spice
vcontrol vdd_control 0 {vdd}
vpd pd_request 0 pwl(0 0 15u 0 15.02u {vdd})
rpd pd_request pd_in 1k
xpd_driver pd_in pd vdd_control 0 retention_driver
cpd pd 0 10f

* the bench clock, only the time reference of the samples
.include clock.spice

* the logic's phases at typical, edges included
* phi1 falls 11 ns after each falling edge of the clock (30 us and every 20 us after) and rises again
* 103 ns later; phi2 rises 46 ns after the falling edge and falls 101 ns after it. The edges set the
* switches' charge injection and with it the rails' state, so they follow the logic's own.
vphi1 phi1_drive 0 pulse({vdd} 0 30020.6n 2.5n 2.5n 100.2n 20000n)
rphi1 phi1_drive phi1 1k
vphi1b phi1b_drive 0 pulse(0 {vdd} 30018.1n 3.2n 6.8n 96.1n 20000n)
rphi1b phi1b_drive phi1b 1k
vphi2 phi2_drive 0 pulse(0 {vdd} 30055.6n 5n 2.5n 50.4n 20000n)
rphi2 phi2_drive phi2 1k
vphi2b phi2b_drive 0 pulse({vdd} 0 30045.9n 15.7n 8n 41.4n 20000n)
rphi2b phi2b_drive phi2b 1k

* RE rises and VREF falls 0.5 mV a period for 32 periods from period 4, then both return, so RE - VREF
* sweeps -16 to +16 mV and back. Each input sweeps 16 mV about 211 mV, the trip at typical with no hold code,
* which covers the trips' spread over the samples and their drift of about 0.1 mV a period. Each trip lies
* between two samples 0.5 mV apart, which is the resolution of the offset.
.param centre=0.211 half=8m
vvref vref_drive 0 pwl(0 {centre+half} 80u {centre+half} 720u {centre-half} 1360u {centre+half})
rvref vref_drive vref 10k
cvref vref 0 100p
vre re_drive 0 pwl(0 {centre-half} 80u {centre-half} 720u {centre+half} 1360u {centre-half})
rre re_drive re 10k
cre re 0 1n

* no hold code, so the rails drift freely after release
xinput re vref rtop rbot xr xv vdd 0 hydep_input
xcomp phi1 phi1b phi2 phi2b 0 0 pd rtop rbot vdd 0 hydep_comp

* sampler inputs
cxr xr 0 2f
cxv xv 0 2f

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(pd) v(re) v(vref) v(xr) v(xv)
tran 20n 1.38m 0 200n
wrdata wave.txt v(clk) v(pd) v(re) v(vref) v(xr) v(xv)
.endc
.end
