* hydep top: digota core, logic and the three level shifters to the core rail
.include hydep_core.spice
.include hydep_logic.spice
.include hydep_ls.spice

.subckt hydep vdd vss vcore re vref ce clk pd trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 dn_c up_c clk_c
xcore re vref ce phi1 phi1b phi2 phi2b start pd hold_hi hold_lo dn up trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 xr xv vdd vss hydep_core
xlogic clk pd xr xv dn up hold_hi hold_lo start phi1 phi1b phi2 phi2b vdd vss hydep_logic

* streams and clock to the core rail
xshift_dn dn dn_c vdd vcore vss hydep_ls
xshift_up up up_c vdd vcore vss hydep_ls
xshift_clk clk clk_c vdd vcore vss hydep_ls

* routes between core and logic
xwire_dn dn vss cparasitic c=5f
xwire_up up vss cparasitic c=5f
xwire_hold_hi hold_hi vss cparasitic c=5f
xwire_hold_lo hold_lo vss cparasitic c=5f
xwire_clk clk vss cparasitic c=5f
xwire_pd pd vss cparasitic c=10f
xwire_phi1 phi1 vss cparasitic c=5f
xwire_phi1b phi1b vss cparasitic c=5f
xwire_phi2 phi2 vss cparasitic c=5f
xwire_phi2b phi2b vss cparasitic c=5f
xwire_start start vss cparasitic c=5f
.ends hydep
