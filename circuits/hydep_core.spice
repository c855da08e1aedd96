* digota core: input stage, compensation and output stage
.include hydep_input.spice
.include hydep_comp.spice
.include hydep_output.spice

.subckt hydep_core re vref ce phi1 phi1b phi2 phi2b start pd hold_hi hold_lo dn up trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 xr xv vdd vss
xinput re vref rtop rbot xr xv vdd vss hydep_input
xcomp phi1 phi1b phi2 phi2b hold_hi hold_lo pd rtop rbot vdd vss hydep_comp
xoutput start dn up vref trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 ce vdd vss hydep_output

* routes across the core
xwire_re re vss cparasitic c=5f
xwire_vref vref vss cparasitic c=5f
xwire_ce ce vss cparasitic c=10f
.ends hydep_core
