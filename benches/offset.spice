HYDEP trip offset of the clocked input stage, RE ramped through VREF both ways
.include ../circuits/hydep_input.spice
.include ../circuits/hydep_comp.spice
.include ../circuits/hydep_logic.spice

vsupply vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 20u 20n 20n 9.98u 20u)
rclk clk_drive clk 1k
vpd pd_drive 0 pwl(0 {vdd} 15u {vdd} 15.02u 0)
rpd pd_drive pd 1k

vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* 20 periods still, then 0.225 mV a period up to +25 mV and back to -20 mV
vre re_drive 0 pwl(0 0.18 420u 0.18 4.42m 0.225 8.42m 0.18)
rre re_drive re 10k
cre re 0 1n

xinput re vref rtop rbot xr xv vdd 0 hydep_input
xcomp clk hold_hi hold_lo pd rtop rbot vdd 0 hydep_comp
xlogic clk pd xr xv dn up hold_hi hold_lo vdd 0 hydep_logic
cdn dn 0 10f
cup up 0 10f

* the kit's mos models need a tight charge tolerance, or the step control jumps the clock
* edges and packets are lost; cshunt and itl4 delay, but do not prevent, a collapse of the
* step at those edges (doc/failures.rst)
.option method=gear reltol=1e-3 trtol=1 chgtol=1e-16 cshunt=1e-15 itl4=100
.control
set wr_vecnames
set wr_singlescale
save v(clk) v(pd) v(re) v(vref) v(xr) v(xv)
tran 20n 8.44m 0 1u
wrdata wave.txt v(clk) v(pd) v(re) v(vref) v(xr) v(xv)
.endc
.end
