HYDEP full scale of the output stage, code held for 20 periods at CE 0.12, 0.20 and 0.40 V
.include ../circuits/hydep_output.spice

vsupply vdd 0 {vdd}
* the logic's start phase, a short pulse after each rising clock edge
vstart start_drive 0 pulse(0 {vdd} 20u 20n 20n 80n 20u)
rstart start_drive start 1k
vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* down held for periods 1 to 60, up for periods 61 to 120
vdn dn_drive 0 pwl(0 0 5u 0 5.02u {vdd} 1205u {vdd} 1205.02u 0)
rdn dn_drive dn 1k
vup up_drive 0 pwl(0 0 1205u 0 1205.02u {vdd})
rup up_drive up 1k

* CE steps between packets, 0.12 V, 0.20 V and 0.40 V for 20 periods each
vce ce_drive 0 pwl(0 0.12 418u 0.12 418.1u 0.20 818u 0.20 818.1u 0.40
+ 1218u 0.40 1218.1u 0.12 1618u 0.12 1618.1u 0.20 2018u 0.20 2018.1u 0.40)
vammeter ce ce_drive 0
xstage start dn up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 ce vdd 0 hydep_output

.control
set wr_vecnames
set wr_singlescale
save v(start) v(dn) v(up) v(ce) i(vammeter)
tran 20n 2.43m 0 200n
wrdata wave.txt v(start) v(dn) v(up) v(ce) i(vammeter)
.endc
.end
