HYDEP logic block, code sequence, up inhibit, clear by pd, delay and power
.include ../circuits/hydep_logic.spice

vsupply vdd 0 {vdd}
.include clock.spice

* pd released at 15 us, asserted again from 785 to 815 us across the edge at 800 us
.include retention_driver.spice
vcontrol vdd_control 0 {vdd}
vpd pd_request 0 pwl(0 0 15u 0 15.02u {vdd} 785u {vdd} 785.02u 0 815u 0 815.02u {vdd})
rpd pd_request pd_in 1k
xpd_driver pd_in pd vdd_control 0 retention_driver
cpd pd 0 10f

* codes change mid-period, and period n is sampled at n times 20 us
* down, hold_hi, hold_lo, then up from period 4 to 20, passed from period 17
* hold_hi at 21, down at 22 with the count saturated, up from 23, passed from 38
* up held through the pd pulse, so period 41 shows the count cleared
* down at 45, hold_lo at 46, then xr high and xv just above halfway across the edge of period 47
vxr xr_drive 0 pwl(0 0 10u 0 10.02u {vdd} 50u {vdd} 50.02u 0 410u 0 410.02u {vdd} 450u {vdd} 450.02u 0 890u 0 890.02u {vdd} 910u {vdd} 910.02u 0 930u 0 930.02u {vdd})
rxr xr_drive xr 1k
vxv xv_drive 0 pwl(0 0 30u 0 30.02u {vdd} 50u {vdd} 50.02u 0 70u 0 70.02u {vdd} 430u {vdd} 430.02u 0 450u 0 450.02u {vdd} 870u {vdd} 870.02u 0 930u 0 930.02u {0.55*vdd} 950u {0.55*vdd} 950.02u 0)
rxv xv_drive xv 1k

xdut clk pd xr xv dn up hold_hi hold_lo start phi1 phi1b phi2 phi2b vdd 0 hydep_logic
* the compensation's switch gates and the route to them
cphi1 phi1 0 10f
cphi1b phi1b 0 10f
cphi2 phi2 0 10f
cphi2b phi2b 0 10f
cstart start 0 10f
cdn dn 0 5f
cup up 0 5f
chold_hi hold_hi 0 5f
chold_lo hold_lo 0 5f

.option method=gear reltol=1e-3 trtol=1 rshunt=1e12
.control
save v(clk) v(pd) v(start) v(phi1) v(phi2) v(dn) v(up) v(hold_hi) v(hold_lo) v(vdd) i(vsupply)
tran 10n 960u 0 100n
let half = v(vdd)[0] / 2

* outputs read mid-period
meas tran dn_p1 find v(dn) at=30u
meas tran hold_hi_p2 find v(hold_hi) at=50u
meas tran hold_lo_p3 find v(hold_lo) at=70u
meas tran up_p16 find v(up) at=330u
meas tran up_p17 find v(up) at=350u
meas tran dn_p22 find v(dn) at=450u
meas tran up_p23 find v(up) at=470u
meas tran up_p37 find v(up) at=750u
meas tran up_p38 find v(up) at=770u
meas tran up_p41 find v(up) at=830u
meas tran hold_lo_p44 find v(hold_lo) at=890u
meas tran dn_p45 find v(dn) at=910u

* inhibited periods and pd
meas tran up_max_p4_p16 max v(up) from=80.2u to=339u
meas tran up_max_p23_p37 max v(up) from=460.2u to=759u
meas tran up_max_p41_p43 max v(up) from=820.2u to=879u
meas tran up_at_pd find v(up) at=790u
let codes = v(up) + v(dn) + v(hold_hi) + v(hold_lo)
let others = v(dn) + v(hold_hi) + v(hold_lo)
meas tran others_max_p4_p16 max others from=80.2u to=339u
meas tran codes_max_pd max codes from=787u to=815u
meas tran codes_max_start max codes from=0 to=20.01u

* an input between its levels at the edge of period 47 changes dn at most once in that period
let dn_high = v(dn) gt half
let last = length(time) - 1
let dn_step = abs(dn_high[1,last] - dn_high[0,last - 1])
let in_p47 = (time[1,last] gt 939.9u) and (time[1,last] lt 959.9u)
let dn_changes_p47 = mean(dn_step * in_p47) * last
print dn_changes_p47

* never both high
let both = v(dn) * v(up) / (v(vdd) * v(vdd))
meas tran both_max max both

* delay from the clock edge, the figure of slow_cold
meas tran delay_dn trig v(clk) val=$&half rise=1 targ v(dn) val=$&half rise=1
meas tran delay_dn_fall trig v(clk) val=$&half rise=2 targ v(dn) val=$&half fall=1
meas tran delay_hold_hi trig v(clk) val=$&half rise=2 targ v(hold_hi) val=$&half rise=1
meas tran delay_hold_lo trig v(clk) val=$&half rise=3 targ v(hold_lo) val=$&half rise=1
meas tran delay_up trig v(clk) val=$&half rise=17 targ v(up) val=$&half rise=1
meas tran delay_up_fall trig v(clk) val=$&half rise=21 targ v(up) val=$&half fall=1
meas tran delay_dn_p22 trig v(clk) val=$&half rise=22 targ v(dn) val=$&half rise=2

* start pulse width
meas tran start_width trig v(start) val=$&half rise=2 targ v(start) val=$&half fall=2
* phase order after the first falling edge: phi1 falls, the phi2 pulse, then phi1 rises again
meas tran phi2_after_phi1 trig v(phi1) val=$&half fall=1 targ v(phi2) val=$&half rise=1
meas tran phi2_width trig v(phi2) val=$&half rise=1 targ v(phi2) val=$&half fall=1
meas tran phi1_after_phi2 trig v(phi2) val=$&half fall=1 targ v(phi1) val=$&half rise=1
meas tran phi1_at_edge min v(phi1) from=39.9u to=40.2u

* power with the clock running
meas tran supply_current avg i(vsupply) from=20u to=920u
let power = -supply_current * v(vdd)[0]
print power
.endc
.end
