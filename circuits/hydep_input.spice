.subckt hydep_input re vref rtop rbot xr xv vdd vss

* floating inverters
* long narrow nmos against a long pmos puts the trip near 0.2 v
xpre outr re rtop vdd sg13_lv_pmos w=0.62u l=25u ng=1 as=0.211p ad=0.211p ps=1.92u pd=1.92u
xnre outr re rbot vss sg13_lv_nmos w=0.15u l=14u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpvref outv vref rtop vdd sg13_lv_pmos w=0.62u l=25u ng=1 as=0.211p ad=0.211p ps=1.92u pd=1.92u
xnvref outv vref rbot vss sg13_lv_nmos w=0.15u l=14u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* trip inverters
* minimum gates keep gate leakage off the floating rails, the stack limits the crossbar current
xptr1 ptr outr vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xptr2 xr outr ptr vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntr2 xr outr ntr vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntr1 ntr outr vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xptv1 ptv outv vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xptv2 xv outv ptv vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntv2 xv outv ntv vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntv1 ntv outv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xwire_outr outr vss cparasitic c=2f
xwire_outv outv vss cparasitic c=2f
xwire_xr xr vss cparasitic c=2f
xwire_xv xv vss cparasitic c=2f

* stack nodes
xwire_ptr ptr vss cparasitic c=2f
xwire_ntr ntr vss cparasitic c=2f
xwire_ptv ptv vss cparasitic c=2f
xwire_ntv ntv vss cparasitic c=2f
.ends hydep_input
