HYDEP trip offset of the clocked input stage, RE and VREF ramped both ways through its trip in opposite directions
.include ../circuits/hydep_input.spice
.include ../circuits/hydep_comp.spice

vsupply vdd 0 {vdd}
vpd pd_drive 0 pwl(0 {vdd} 15u {vdd} 15.02u 0)
rpd pd_drive pd 1k

* the logic's phases at typical, edges included
* phi2 falls 17 ns after each rising edge of the clock (20 us and every 20 us after) and phi1 rises 86 ns after
* it. phi1 falls 21 ns after the falling edge and phi2 rises 93 ns after it. The edges set the switches' charge
* injection and with it the rails' state, and 20 ns edges put the trip 4 mV lower. Each repeat starts at 35 us,
* where nothing moves.
vphi1 phi1_drive 0 pwl(0 0 20084.9n 0 20087.9n {vdd} 30019.5n {vdd} 30021.5n 0 35000n 0 40084.9n 0 40087.9n {vdd} 50019.5n {vdd} 50021.5n 0 55000n 0 r=35000n)
rphi1 phi1_drive phi1 1k
vphi1b phi1b_drive 0 pwl(0 {vdd} 20080.2n {vdd} 20088.2n 0 30017.6n 0 30020.6n {vdd} 35000n {vdd} 40080.2n {vdd} 40088.2n 0 50017.6n 0 50020.6n {vdd} 55000n {vdd} r=35000n)
rphi1b phi1b_drive phi1b 1k
vphi2 phi2_drive 0 pwl(0 {vdd} 20016.3n {vdd} 20018.3n 0 30090.5n 0 30095.5n {vdd} 35000n {vdd} 40016.3n {vdd} 40018.3n 0 50090.5n 0 50095.5n {vdd} 55000n {vdd} r=35000n)
rphi2 phi2_drive phi2 1k
vphi2b phi2b_drive 0 pwl(0 0 20017.6n 0 20019.6n {vdd} 30093.7n {vdd} 30096.7n 0 35000n 0 40017.6n 0 40019.6n {vdd} 50093.7n {vdd} 50096.7n 0 55000n 0 r=35000n)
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
save v(phi2b) v(pd) v(re) v(vref) v(xr) v(xv)
tran 20n 1.38m 0 200n
wrdata wave.txt v(phi2b) v(pd) v(re) v(vref) v(xr) v(xv)
.endc
.end
