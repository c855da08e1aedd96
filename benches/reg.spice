HYDEP regulation at 50 nA from a precharged cell
.include ../circuits/hydep.spice
.include randles.spice
.include stream_load.spice
.include loop_stimulus.spice
.param vref_target=0.2

xcell we re cell_ce randles ifar1=50n ton1=15u

* double layers near regulation
.ic v(xcell.sol_we)=0.2 v(xcell.sol_ce)=0.2 v(cell_ce)=0.165

.control
set wr_vecnames
set wr_singlescale
save v(clk) v(pd) v(re) v(we) v(dn_c) v(up_c) i(vce) v(vdd) v(vcore) i(vsupply) i(vcoresupply) v(xdut.hold_hi) v(xdut.hold_lo)
tran 20n 5.04m 0 200n
rusage all
wrdata wave.txt v(clk) v(pd) v(re) v(we) v(dn_c) v(up_c) i(vce) v(vdd) v(vcore) i(vsupply) i(vcoresupply) v(xdut.hold_hi) v(xdut.hold_lo)
.endc
.end
