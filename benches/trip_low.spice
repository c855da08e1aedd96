HYDEP recovery from a trip point 20 mV below VREF, cell precharged
.include ../circuits/hydep.spice
.include randles.spice
.include stream_load.spice
.include loop_stimulus.spice

* power-down leaves the trip near 210 mV at typical, so a 230 mV target starts 20 mV above it
.param vref_target=0.23

xcell we re cell_ce randles ifar1=50n ton1=15u

.ic v(xcell.sol_we)=0.23 v(xcell.sol_ce)=0.23 v(cell_ce)=0.195

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(pd) v(re) v(vref) v(we) v(dn_c) v(up_c) i(vce) v(vdd) v(vcore) i(vsupply) i(vcoresupply) v(xdut.hold_hi) v(xdut.hold_lo)
tran 20n 3.04m 0 200n
rusage all
wrdata wave.txt v(clk) v(pd) v(re) v(vref) v(we) v(dn_c) v(up_c) i(vce) v(vdd) v(vcore) i(vsupply) i(vcoresupply) v(xdut.hold_hi) v(xdut.hold_lo)
.endc
.end
