* supplies, clock, power-down, references and stream loads shared by the loop benches
* clk rises at 20 us and every 20 us after; pd falls at 15 us, so period 1 starts at 20 us

vsupply vdd 0 {vdd}
vcoresupply vcore 0 {vcore}
vtrim trim_on 0 {vdd}

.include clock.spice
.include retention_driver.spice

* pd from an inverter of the retention domain, on its own supply so that the power figure leaves it out
vcontrol vdd_control 0 {vdd}
vpd pd_request 0 pwl(0 0 15u 0 15.02u {vdd})
rpd pd_request pd_in 1k
xpd_driver pd_in pd vdd_control 0 retention_driver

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
