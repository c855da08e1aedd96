* inverter of the retention domain that drives a control pin, a bench part
.subckt retention_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn out in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends retention_driver
