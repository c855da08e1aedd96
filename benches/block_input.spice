HYDEP input stage and compensation: trip point, hold steps, rail separation and power
.include ../circuits/hydep_input.spice
.include ../circuits/hydep_comp.spice

vinput vdd_input 0 {vdd}
vcomp vdd_comp 0 {vdd}
* the logic's phases: phi2 a pulse from 40 to 90 ns after the falling edge, phi1 at all other times
* with 10 ns gaps; clk rises at 20 us and every 20 us after
vphi1 phi1 0 pulse({vdd} 0 30005n 10n 10n 85n 20000n)
vphi1b phi1b 0 pulse(0 {vdd} 30005n 10n 10n 85n 20000n)
vphi2 phi2 0 pulse(0 {vdd} 30040n 5n 5n 40n 20000n)
vphi2b phi2b 0 pulse({vdd} 0 30040n 5n 5n 40n 20000n)
* pd from a retention-domain inverter, and its route
.include retention_driver.spice
vcontrol vdd_control 0 {vdd}
vpd pd_request 0 pwl(0 0 15u 0 15.02u {vdd})
rpd pd_request pd_in 1k
xpd_driver pd_in pd vdd_control 0 retention_driver
cpd pd 0 10f

vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* ramp up for the trip, parked four periods before a hold code starts, then ramped again
vre re_drive 0 pwl(0 0.185 20u 0.185 1920u 0.235 1940u 0.19 2440u 0.19 3120u 0.26
+ 3140u 0.17 3640u 0.17 4420u 0.24)
rre re_drive re 10k
cre re 0 1n

* hold_hi in periods 101 to 120, hold_lo in periods 161 to 180
vhi hi_drive 0 pwl(0 0 2020.1u 0 2020.12u {vdd} 2420.1u {vdd} 2420.12u 0)
rhi hi_drive hold_hi 1k
vlo lo_drive 0 pwl(0 0 3220.1u 0 3220.12u {vdd} 3620.1u {vdd} 3620.12u 0)
rlo lo_drive hold_lo 1k

xinput re vref rtop rbot xr xv vdd_input 0 hydep_input
xcomp phi1 phi1b phi2 phi2b hold_hi hold_lo pd rtop rbot vdd_comp 0 hydep_comp

* flip-flop inputs
cxr xr 0 2f
cxv xv 0 2f

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(phi1) v(re) v(vref) v(xr) v(xv) v(rtop) v(rbot) v(hold_hi) v(hold_lo) v(vdd_input) v(vdd_comp) i(vinput) i(vcomp)
tran 20n 4.44m 0 200n
let re_above = v(re) - v(vref)
let xr_margin = v(xr) - v(vdd_input) / 2
let separation = v(rtop) - v(rbot)
let common = (v(rtop) + v(rbot)) / 2
let input_supply = -i(vinput) * v(vdd_input)
let comp_supply = -i(vcomp) * v(vdd_comp)

meas tran trip_after_pd find re_above when xr_margin=0 rise=1 td=30u
meas tran trip_after_hold_hi find re_above when xr_margin=0 rise=1 td=2440u
meas tran trip_after_hold_lo find re_above when xr_margin=0 rise=1 td=3640u
let trip_step_hi = (trip_after_hold_hi - trip_after_pd) / 20
let trip_step_lo = (trip_after_hold_lo - trip_after_hold_hi) / 20
print trip_step_hi trip_step_lo

meas tran common_100 find common at=2019.95u
meas tran common_101 find common at=2039.95u
meas tran common_110 find common at=2219.95u
meas tran common_120 find common at=2419.95u
meas tran common_160 find common at=3219.95u
meas tran common_161 find common at=3239.95u
meas tran common_170 find common at=3419.95u
meas tran common_180 find common at=3619.95u

meas tran separation_10 find separation at=219.95u
meas tran separation_100 find separation at=2019.95u
meas tran separation_min min separation from=40u to=1900u
meas tran common_10 find common at=219.95u
let common_drift = (common_100 - common_10) / 90
print common_drift

meas tran input_power avg input_supply from=40u to=1900u
meas tran comp_power avg comp_supply from=40u to=1900u
let total_power = input_power + comp_power
print total_power

wrdata wave.txt v(phi1) v(re) v(vref) v(xr) v(xv) v(rtop) v(rbot) v(hold_hi) v(hold_lo) i(vinput) i(vcomp)
.endc
.end
