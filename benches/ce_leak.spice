HYDEP output stage, CE charge between packets and CE current of the wrong sign, CE at 0.12 and 0.40 V
.include ../circuits/hydep_output.spice

vsupply vdd 0 {vdd}

* the logic's start phase, and the codes changing inside it as the samplers pass them
vstart start_drive 0 pulse(0 {vdd} 20u 10n 10n 40n 20u)
rstart start_drive start 1k
vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* hold, down for periods 2 to 4, hold, up for 7 to 9, down for 10 and 11, hold to period 14
vdn dn_drive 0 pwl(0 0 40.02u 0 40.03u {vdd} 100.02u {vdd} 100.03u 0 200.02u 0 200.03u {vdd} 240.02u {vdd} 240.03u 0)
rdn dn_drive dn 1k
vup up_drive 0 pwl(0 0 140.02u 0 140.03u {vdd} 200.02u {vdd} 200.03u 0)
rup up_drive up 1k

* CE held at the ends of its range, each through an ammeter
xlow start dn up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 celow vdd 0 hydep_output
vcelow celow low_drive 0
vlow low_drive 0 0.12
xhigh start dn up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cehigh vdd 0 hydep_output
vcehigh cehigh high_drive 0
vhigh high_drive 0 0.40

.control
set wr_vecnames
set wr_singlescale
save v(start) v(dn) v(up) i(vcelow) i(vcehigh)
tran 20n 301u 0 200n
wrdata wave.txt v(start) v(dn) v(up) i(vcelow) i(vcehigh)
.endc
.end
