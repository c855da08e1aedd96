HYDEP stability, faradaic current stepped 0 to 100 nA and back
.include ../circuits/hydep.spice
.include randles.spice
.include stream_load.spice
.include loop_stimulus.spice
.param vref_target=0.2

xcell we re cell_ce randles ifar1=0 ton1=15u ifar2=100n ton2=1020u ifar3=0 ton3=3020u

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
