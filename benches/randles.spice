* randles cell of the testbench, never part of the ip
* the faradaic current steps to ifar1 at ton1, to ifar2 at ton2 and to ifar3 at ton3
.subckt randles we re ce ifar1=0 ton1=0 ifar2=0 ton2=1 ifar3=0 ton3=2

* working electrode
cdl_we we sol_we 1n
rct we sol_we 10meg
ifar we sol_we pwl(0 0 {ton1} 0 {ton1 + 20n} {ifar1} {ton2} {ifar1} {ton2 + 20n} {ifar2} {ton3} {ifar2} {ton3 + 20n} {ifar3})

* solution
rs_we sol_we re 10k
rs_ce re sol_ce 10k

* counter electrode
cdl_ce sol_ce ce 5n
rp_ce sol_ce ce 500k
.ends randles
