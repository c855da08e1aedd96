HYDEP floating-rail separation and its swing within a period over 100 periods of down codes with no hold
.include ../circuits/hydep_input.spice
.include ../circuits/hydep_comp.spice
.include ../circuits/hydep_logic.spice

vsupply vdd 0 {vdd}
.include clock.spice
* pd from a retention-domain inverter, and its route
.include retention_driver.spice
vcontrol vdd_control 0 {vdd}
vpd pd_request 0 pwl(0 0 15u 0 15.02u {vdd})
rpd pd_request pd_in 1k
xpd_driver pd_in pd vdd_control 0 retention_driver
cpd pd 0 10f

* re 40 mV above vref, as from rest at start-up, so every code is down
vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p
vre re_drive 0 0.24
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
save v(clk) v(pd) v(rtop) v(rbot) v(vdd) v(dn) v(up) v(hold_hi) v(hold_lo)
tran 20n 2.04m 0 200n
wrdata wave.txt v(clk) v(pd) v(rtop) v(rbot) v(vdd) v(dn) v(up) v(hold_hi) v(hold_lo)
.endc
.end
