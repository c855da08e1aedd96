HYDEP start-up from power-down release, cell at rest
.include ../circuits/hydep.spice
.include randles.spice
.include stream_load.spice
.include loop_stimulus.spice
.param vref_target=0.2

xcell we re cell_ce randles ifar1=50n ton1=15u

* both double layers at rest, so RE sits at the WE bias
.ic v(xcell.sol_we)=0.4 v(xcell.sol_ce)=0.4 v(cell_ce)=0.4

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(pd) v(re) v(we) v(dn_c) v(up_c) i(vce) v(vdd) v(vcore) i(vsupply) i(vcoresupply) v(xdut.hold_hi) v(xdut.hold_lo)
tran 20n 6.04m 0 200n
rusage all
wrdata wave.txt v(clk) v(pd) v(re) v(we) v(dn_c) v(up_c) i(vce) v(vdd) v(vcore) i(vsupply) i(vcoresupply) v(xdut.hold_hi) v(xdut.hold_lo)
.endc
.end
