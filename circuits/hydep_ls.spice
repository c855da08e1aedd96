.subckt hydep_ls in out vdd vcore vss

* input inverter
xp_in in_b in vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_in in_b in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* pull-downs
xn_set drive_b in vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ gate at 0.57 V against the 1.32 V pull-ups
xn_reset drive in_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* cross-coupled pull-ups with input-gated limiters
xp_drive_b drive_b_top drive vcore vcore sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_drive_b_limit drive_b in drive_b_top vcore sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weakened while its pull-down is on
xp_drive drive_top drive_b vcore vcore sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_drive_limit drive in_b drive_top vcore sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_drive_b drive_b vss cparasitic c=1f
xwire_drive drive vss cparasitic c=1f

* output inverter
xp_out out drive_b vcore vcore sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_out out drive_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* stack nodes
xwire_drive_b_top drive_b_top vss cparasitic c=2f
xwire_drive_top drive_top vss cparasitic c=2f
.ends hydep_ls
