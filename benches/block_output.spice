HYDEP output stage, packet charge against CE potential, code pattern and supply current
.include ../circuits/hydep_output.spice

* the logic's start phase
vstart start_drive 0 pulse(0 {vdd} 20u 20n 20n 60n 20u)
rstart start_drive start 1k
vvref vref_drive 0 0.2
rvref vref_drive vref 10k
cvref vref 0 100p

* down, down, none, down, then a glitch inside the settling window, each change 100 ns after the edge
vdn dn_drive 0 pwl(0 0 20.1u 0 20.12u {vdd} 60.1u {vdd} 60.12u 0 80.1u 0 80.12u {vdd} 100.02u {vdd} 100.04u 0 100.06u {vdd} 100.1u {vdd} 100.12u 0)
rdn dn_drive dn 1k
vup up_drive 0 pwl(0 0 20.1u 0 20.12u {vdd} 60.1u {vdd} 60.12u 0 80.1u 0 80.12u {vdd} 100.02u {vdd} 100.04u 0 100.06u {vdd} 100.1u {vdd} 100.12u 0)
rup up_drive up 1k

* supplies, the sink and source stages at 0.20 V on their own
vsupply vdd 0 {vdd}
vsupplysink vddsink 0 {vdd}
vsupplysource vddsource 0 {vdd}

xsink012 start dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink012 vdd 0 hydep_output
xsink013 start dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink013 vdd 0 hydep_output
xsink019 start dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink019 vdd 0 hydep_output
xsink020 start dn 0 vref vddsink 0 0 0 0 0 vddsink 0 0 0 0 0 cesink020 vddsink 0 hydep_output
xsink040 start dn 0 vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesink040 vdd 0 hydep_output
xsource012 start 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource012 vdd 0 hydep_output
xsource013 start 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource013 vdd 0 hydep_output
xsource019 start 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource019 vdd 0 hydep_output
xsource020 start 0 up vref vddsource 0 0 0 0 0 vddsource 0 0 0 0 0 cesource020 vddsource 0 hydep_output
xsource040 start 0 up vref vdd 0 0 0 0 0 vdd 0 0 0 0 0 cesource040 vdd 0 hydep_output
vsink012 cesink012 0 0.12
vsink013 cesink013 0 0.13
vsink019 cesink019 0 0.19
vsink020 cesink020 0 0.20
vsink040 cesink040 0 0.40
vsource012 cesource012 0 0.12
vsource013 cesource013 0 0.13
vsource019 cesource019 0 0.19
vsource020 cesource020 0 0.20
vsource040 cesource040 0 0.40

.option method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save v(start) v(dn) v(xsink020.cm) v(xsource020.cm) i(vsupplysink) i(vsupplysource) i(vsink012) i(vsink013) i(vsink019) i(vsink020) i(vsink040) i(vsource012) i(vsource013) i(vsource019) i(vsource020) i(vsource040)
tran 20n 120u 0 100n

* charge of the second held packet
meas tran q_sink012 integ i(vsink012) from=40u to=60u
meas tran q_sink013 integ i(vsink013) from=40u to=60u
meas tran q_sink019 integ i(vsink019) from=40u to=60u
meas tran q_sink020 integ i(vsink020) from=40u to=60u
meas tran q_sink040 integ i(vsink040) from=40u to=60u
meas tran q_source012 integ i(vsource012) from=40u to=60u
meas tran q_source013 integ i(vsource013) from=40u to=60u
meas tran q_source019 integ i(vsource019) from=40u to=60u
meas tran q_source020 integ i(vsource020) from=40u to=60u
meas tran q_source040 integ i(vsource040) from=40u to=60u

* charge in each period of the pattern
meas tran q_sink_period1 integ i(vsink020) from=20u to=40u
meas tran q_sink_period2 integ i(vsink020) from=40u to=60u
meas tran q_sink_period3 integ i(vsink020) from=60u to=80u
meas tran q_sink_period4 integ i(vsink020) from=80u to=100u
meas tran q_sink_period5 integ i(vsink020) from=100u to=120u
meas tran q_source_period1 integ i(vsource020) from=20u to=40u
meas tran q_source_period2 integ i(vsource020) from=40u to=60u
meas tran q_source_period3 integ i(vsource020) from=60u to=80u
meas tran q_source_period4 integ i(vsource020) from=80u to=100u
meas tran q_source_period5 integ i(vsource020) from=100u to=120u

* peak and plateau current, start and end of the second packet
meas tran peak_sink012 min i(vsink012) from=40u to=60u
meas tran plateau_sink012 avg i(vsink012) from=46u to=52u
meas tran peak_sink020 min i(vsink020) from=40u to=60u
meas tran plateau_sink020 avg i(vsink020) from=46u to=52u
meas tran peak_sink040 min i(vsink040) from=40u to=60u
meas tran plateau_sink040 avg i(vsink040) from=46u to=52u
meas tran peak_source012 max i(vsource012) from=40u to=60u
meas tran plateau_source012 avg i(vsource012) from=46u to=52u
meas tran peak_source020 max i(vsource020) from=40u to=60u
meas tran plateau_source020 avg i(vsource020) from=46u to=52u
meas tran peak_source040 max i(vsource040) from=40u to=60u
meas tran plateau_source040 avg i(vsource040) from=46u to=52u
meas tran start_sink when i(vsink020)=-100n fall=2
meas tran end_sink when i(vsink020)=-100n rise=2
meas tran start_source when i(vsource020)=100n rise=2
meas tran end_source when i(vsource020)=100n fall=2

* supply current over the pattern and in the period without a code
meas tran supply_sink avg i(vsupplysink) from=20u to=120u
meas tran supply_source avg i(vsupplysource) from=20u to=120u
meas tran idle_sink avg i(vsupplysink) from=61u to=80u
wrdata wave.txt v(start) v(dn) v(xsink020.cm) v(xsource020.cm) i(vsupplysink) i(vsupplysource) i(vsink012) i(vsink013) i(vsink019) i(vsink020) i(vsink040) i(vsource012) i(vsource013) i(vsource019) i(vsource020) i(vsource040)
.endc
.end
