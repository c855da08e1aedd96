HYDEP full scale of the output stage, code held for 20 periods, CE at 0.12, 0.20 and 0.40 V
.include ../circuits/hydep_output.spice

vsupply vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 20u 20n 20n 9.98u 20u)
rclk clk_drive clk 1k
vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* codes asserted before the first edge and held
vdn dn_drive 0 pwl(0 0 5u 0 5.02u {vdd})
rdn dn_drive dn 1k
vup up_drive 0 pwl(0 0 5u 0 5.02u {vdd})
rup up_drive up 1k

* one stage for each code and CE potential, the ammeter holding CE
xsink012 clk dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink012 vdd 0 hydep_output
xsink020 clk dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink020 vdd 0 hydep_output
xsink040 clk dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink040 vdd 0 hydep_output
xsource012 clk 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource012 vdd 0 hydep_output
xsource020 clk 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource020 vdd 0 hydep_output
xsource040 clk 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource040 vdd 0 hydep_output
vsink012 cesink012 0 0.12
vsink020 cesink020 0 0.20
vsink040 cesink040 0 0.40
vsource012 cesource012 0 0.12
vsource020 cesource020 0 0.20
vsource040 cesource040 0 0.40

* the kit's mos models need a tight charge tolerance, or the step control jumps the clock
* edges and packets are lost; cshunt and itl4 keep the step from collapsing at those edges
.option method=gear reltol=1e-3 trtol=1 chgtol=1e-16 cshunt=1e-15 itl4=100
.control
set wr_vecnames
set wr_singlescale
save v(clk) v(dn) i(vsink012) i(vsink020) i(vsink040) i(vsource012) i(vsource020) i(vsource040)
tran 20n 430u 0 1u
wrdata wave.txt v(clk) v(dn) i(vsink012) i(vsink020) i(vsink040) i(vsource012) i(vsource020) i(vsource040)
.endc
.end
