* decimator input on a 1.2 V stream, a bench part
.subckt stream_load in vcore vss
xp out in vcore vcore sg13_lv_pmos w=0.56u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.8u pd=1.8u
xn out in vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.14p ad=0.14p ps=1.7u pd=1.7u
cwire in vss 3f
cnext out vss 2f
.ends stream_load
