.subckt hydep_output clk dn up vref trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 ce vdd vss

* clock buffer
xpclkb clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnclkb clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpclki clki clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnclki clki clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* delayed clock
xpdelay slow clki vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay0 slow clki stack1 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ starved fall sets the delay
xndelay1 stack1 clki stack2 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xndelay2 stack2 clki stack3 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xndelay3 stack3 clki vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcdelay slow vss cap_cmim w=10u l=10u
xpearly early slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnearly early slow vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpclkdb clkdb early vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnclkdb clkdb early vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpclkd clkd clkdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnclkd clkd clkdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* dn flip-flop
xnm1dn dn clkdb m1dn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm1dn dn clkd m1dn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm2dn m2dn m1dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm2dn m2dn m1dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpam3dn m3dn_x m2dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbm3dn m3dn stop m3dn_x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnam3dn m3dn m2dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbm3dn m3dn stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnm4dn m3dn clkd m1dn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm4dn m3dn clkdb m1dn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns1dn m2dn clkd s1dn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps1dn m2dn clkdb s1dn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpaqdn qdn_x s1dn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbqdn qdn stop qdn_x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnaqdn qdn s1dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbqdn qdn stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps3dn s3dn qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns3dn s3dn qdn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns4dn s3dn clkdb s1dn vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps4dn s3dn clkd s1dn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* up flip-flop
xnm1up up clkdb m1up vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm1up up clkd m1up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpm2up m2up m1up vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnm2up m2up m1up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpam3up m3up_x m2up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbm3up m3up stop m3up_x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnam3up m3up m2up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbm3up m3up stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnm4up m3up clkd m1up vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpm4up m3up clkdb m1up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns1up m2up clkd s1up vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps1up m2up clkdb s1up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpaqup qup_x s1up vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbqup qup stop qup_x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnaqup qup s1up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbqup qup stop vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps3up s3up qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xns3up s3up qup vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xns4up s3up clkdb s1up vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xps4up s3up clkd s1up vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* packet active
xpaactb actb_x qdn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpbactb actb qup actb_x vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnaactb actb qdn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnbactb actb qup vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpact act actb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnact act actb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xplateb lateb act vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnlateb lateb act vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xplate late lateb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnlate late lateb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switched reference
xpref rtop actb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrref rtop vgn vss rhigh w=0.5u l=2925u  $ about 41 nA at tt
xnref vgn vgn vss vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xnoff vgn actb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xncopy vgp vgn vss vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xpdiode vgp vgp vdd vdd sg13_lv_pmos w=1.2u l=5u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
xpoff vgp act vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwirevgn vgn vss cparasitic c=2f
xwirevgp vgp vss cparasitic c=2f

* sink units
xpadn5 endnb5 trim_dn5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbdn5 endnb5 qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnadn5 endnb5 trim_dn5 dn5_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbdn5 dn5_x qdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpendn5 endn5 endnb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnendn5 endn5 endnb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngdn5 vgn endn5 gdn5 vss sg13_lv_nmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
xpgdn5 vgn endnb5 gdn5 vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
xndnoff5 gdn5 endnb5 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ slow tie-off limits the drain kick
xnsink5 ce gdn5 sinkfoot vss sg13_lv_nmos w=4.8u l=10u ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u  $ weak inversion at 0.12 V
xpadn4 endnb4 trim_dn4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbdn4 endnb4 qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnadn4 endnb4 trim_dn4 dn4_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbdn4 dn4_x qdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpendn4 endn4 endnb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnendn4 endn4 endnb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngdn4 vgn endn4 gdn4 vss sg13_lv_nmos w=0.78u l=0.13u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
xpgdn4 vgn endnb4 gdn4 vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
xndnoff4 gdn4 endnb4 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsink4 ce gdn4 sinkfoot vss sg13_lv_nmos w=2.4u l=10u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
xpadn3 endnb3 trim_dn3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbdn3 endnb3 qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnadn3 endnb3 trim_dn3 dn3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbdn3 dn3_x qdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpendn3 endn3 endnb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnendn3 endn3 endnb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngdn3 vgn endn3 gdn3 vss sg13_lv_nmos w=0.54u l=0.13u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
xpgdn3 vgn endnb3 gdn3 vdd sg13_lv_pmos w=0.54u l=0.13u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
xndnoff3 gdn3 endnb3 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsink3 ce gdn3 sinkfoot vss sg13_lv_nmos w=1.2u l=10u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
xpadn2 endnb2 trim_dn2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbdn2 endnb2 qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnadn2 endnb2 trim_dn2 dn2_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbdn2 dn2_x qdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpendn2 endn2 endnb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnendn2 endn2 endnb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngdn2 vgn endn2 gdn2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpgdn2 vgn endnb2 gdn2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xndnoff2 gdn2 endnb2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsink2 ce gdn2 sinkfoot vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xpadn1 endnb1 trim_dn1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbdn1 endnb1 qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnadn1 endnb1 trim_dn1 dn1_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbdn1 dn1_x qdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpendn1 endn1 endnb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnendn1 endn1 endnb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngdn1 vgn endn1 gdn1 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xpgdn1 vgn endnb1 gdn1 vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xndnoff1 gdn1 endnb1 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsink1 ce gdn1 sinkfoot vss sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xpadn0 endnb0 trim_dn0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbdn0 endnb0 qdn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnadn0 endnb0 trim_dn0 dn0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbdn0 dn0_x qdn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpendn0 endn0 endnb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnendn0 endn0 endnb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngdn0 vgn endn0 gdn0 vss sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xpgdn0 vgn endnb0 gdn0 vdd sg13_lv_pmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xndnoff0 gdn0 endnb0 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsink0 ce gdn0 sinkfoot vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* source units
xpaup5 enupb5 trim_up5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbup5 enupb5 qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnaup5 enupb5 trim_up5 up5_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbup5 up5_x qup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenup5 enup5 enupb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenup5 enup5 enupb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngup5 vgp enup5 gup5 vss sg13_lv_nmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
xpgup5 vgp enupb5 gup5 vdd sg13_lv_pmos w=1.26u l=0.13u ng=1 as=0.4284p ad=0.4284p ps=3.2u pd=3.2u
xpupoff5 gup5 enup5 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsource5 ce gup5 vdd vdd sg13_lv_pmos w=9.6u l=5u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
xpaup4 enupb4 trim_up4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbup4 enupb4 qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnaup4 enupb4 trim_up4 up4_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbup4 up4_x qup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenup4 enup4 enupb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenup4 enup4 enupb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngup4 vgp enup4 gup4 vss sg13_lv_nmos w=0.78u l=0.13u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
xpgup4 vgp enupb4 gup4 vdd sg13_lv_pmos w=0.78u l=0.13u ng=1 as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
xpupoff4 gup4 enup4 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsource4 ce gup4 vdd vdd sg13_lv_pmos w=4.8u l=5u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xpaup3 enupb3 trim_up3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbup3 enupb3 qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnaup3 enupb3 trim_up3 up3_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbup3 up3_x qup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenup3 enup3 enupb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenup3 enup3 enupb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngup3 vgp enup3 gup3 vss sg13_lv_nmos w=0.54u l=0.13u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
xpgup3 vgp enupb3 gup3 vdd sg13_lv_pmos w=0.54u l=0.13u ng=1 as=0.1836p ad=0.1836p ps=1.76u pd=1.76u
xpupoff3 gup3 enup3 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsource3 ce gup3 vdd vdd sg13_lv_pmos w=2.4u l=5u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
xpaup2 enupb2 trim_up2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbup2 enupb2 qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnaup2 enupb2 trim_up2 up2_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbup2 up2_x qup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenup2 enup2 enupb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenup2 enup2 enupb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngup2 vgp enup2 gup2 vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpgup2 vgp enupb2 gup2 vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.1428p ad=0.1428p ps=1.52u pd=1.52u
xpupoff2 gup2 enup2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsource2 ce gup2 vdd vdd sg13_lv_pmos w=1.2u l=5u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
xpaup1 enupb1 trim_up1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbup1 enupb1 qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnaup1 enupb1 trim_up1 up1_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbup1 up1_x qup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenup1 enup1 enupb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenup1 enup1 enupb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngup1 vgp enup1 gup1 vss sg13_lv_nmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xpgup1 vgp enupb1 gup1 vdd sg13_lv_pmos w=0.36u l=0.13u ng=1 as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
xpupoff1 gup1 enup1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsource1 ce gup1 vdd vdd sg13_lv_pmos w=0.6u l=5u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xpaup0 enupb0 trim_up0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpbup0 enupb0 qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnaup0 enupb0 trim_up0 up0_x vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnbup0 up0_x qup vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenup0 enup0 enupb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenup0 enup0 enupb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xngup0 vgp enup0 gup0 vss sg13_lv_nmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xpgup0 vgp enupb0 gup0 vdd sg13_lv_pmos w=0.33u l=0.13u ng=1 as=0.1122p ad=0.1122p ps=1.34u pd=1.34u
xpupoff0 gup0 enup0 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsource0 ce gup0 vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnfoot sinkfoot qdn vss vss sg13_lv_nmos w=10u l=0.5u ng=10 as=3.4p ad=3.4p ps=26.8u pd=26.8u  $ off foot cuts unit leakage between packets
xwirece ce vss cparasitic c=5f

* meter
xpmeter cm vgp vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcmeter cm vss cap_cmim w=20.85u l=20.85u  $ 32 units against one meter unit
xnclear cm actb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnupcap cm qup cup vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xcup cup vss cap_cmim w=3.7u l=3.7u  $ evens the up packet with the down packet
xpqbup qbup qup vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnqbup qbup qup vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnupclear cup qbup vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* comparator against vref
xptail tail vgp vdd vdd sg13_lv_pmos w=0.6u l=5u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xpinmeter na cm tail tail sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ headroom at 0.57 V and 0 C
xpinref out vref tail tail sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnload na na vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnmirror out na vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnidle out lateb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xntailoff tail lateb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpkeep out trip vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ weak against nidle
xptrip trip out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xntrip trip out vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpstop stop trip vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnstop stop trip vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xwireclkb clkb vss cparasitic c=1f
xwireclki clki vss cparasitic c=1f
xwireslow slow vss cparasitic c=1f
xwirestack1 stack1 vss cparasitic c=1f
xwirestack2 stack2 vss cparasitic c=1f
xwirestack3 stack3 vss cparasitic c=1f
xwireearly early vss cparasitic c=1f
xwireclkdb clkdb vss cparasitic c=1f
xwireclkd clkd vss cparasitic c=1f
xwirem1dn m1dn vss cparasitic c=1f
xwirem2dn m2dn vss cparasitic c=1f
xwirem3dn_x m3dn_x vss cparasitic c=1f
xwirem3dn m3dn vss cparasitic c=1f
xwirestop stop vss cparasitic c=1f
xwires1dn s1dn vss cparasitic c=1f
xwireqdn_x qdn_x vss cparasitic c=1f
xwireqdn qdn vss cparasitic c=1f
xwires3dn s3dn vss cparasitic c=1f
xwirem1up m1up vss cparasitic c=1f
xwirem2up m2up vss cparasitic c=1f
xwirem3up_x m3up_x vss cparasitic c=1f
xwirem3up m3up vss cparasitic c=1f
xwires1up s1up vss cparasitic c=1f
xwirequp_x qup_x vss cparasitic c=1f
xwirequp qup vss cparasitic c=1f
xwires3up s3up vss cparasitic c=1f
xwireactb_x actb_x vss cparasitic c=1f
xwireactb actb vss cparasitic c=1f
xwireact act vss cparasitic c=1f
xwirelateb lateb vss cparasitic c=1f
xwirelate late vss cparasitic c=1f
xwirertop rtop vss cparasitic c=1f
xwireendnb5 endnb5 vss cparasitic c=1f
xwiredn5_x dn5_x vss cparasitic c=1f
xwireendn5 endn5 vss cparasitic c=1f
xwiregdn5 gdn5 vss cparasitic c=1f
xwiresinkfoot sinkfoot vss cparasitic c=1f
xwireendnb4 endnb4 vss cparasitic c=1f
xwiredn4_x dn4_x vss cparasitic c=1f
xwireendn4 endn4 vss cparasitic c=1f
xwiregdn4 gdn4 vss cparasitic c=1f
xwireendnb3 endnb3 vss cparasitic c=1f
xwiredn3_x dn3_x vss cparasitic c=1f
xwireendn3 endn3 vss cparasitic c=1f
xwiregdn3 gdn3 vss cparasitic c=1f
xwireendnb2 endnb2 vss cparasitic c=1f
xwiredn2_x dn2_x vss cparasitic c=1f
xwireendn2 endn2 vss cparasitic c=1f
xwiregdn2 gdn2 vss cparasitic c=1f
xwireendnb1 endnb1 vss cparasitic c=1f
xwiredn1_x dn1_x vss cparasitic c=1f
xwireendn1 endn1 vss cparasitic c=1f
xwiregdn1 gdn1 vss cparasitic c=1f
xwireendnb0 endnb0 vss cparasitic c=1f
xwiredn0_x dn0_x vss cparasitic c=1f
xwireendn0 endn0 vss cparasitic c=1f
xwiregdn0 gdn0 vss cparasitic c=1f
xwireenupb5 enupb5 vss cparasitic c=1f
xwireup5_x up5_x vss cparasitic c=1f
xwireenup5 enup5 vss cparasitic c=1f
xwiregup5 gup5 vss cparasitic c=1f
xwireenupb4 enupb4 vss cparasitic c=1f
xwireup4_x up4_x vss cparasitic c=1f
xwireenup4 enup4 vss cparasitic c=1f
xwiregup4 gup4 vss cparasitic c=1f
xwireenupb3 enupb3 vss cparasitic c=1f
xwireup3_x up3_x vss cparasitic c=1f
xwireenup3 enup3 vss cparasitic c=1f
xwiregup3 gup3 vss cparasitic c=1f
xwireenupb2 enupb2 vss cparasitic c=1f
xwireup2_x up2_x vss cparasitic c=1f
xwireenup2 enup2 vss cparasitic c=1f
xwiregup2 gup2 vss cparasitic c=1f
xwireenupb1 enupb1 vss cparasitic c=1f
xwireup1_x up1_x vss cparasitic c=1f
xwireenup1 enup1 vss cparasitic c=1f
xwiregup1 gup1 vss cparasitic c=1f
xwireenupb0 enupb0 vss cparasitic c=1f
xwireup0_x up0_x vss cparasitic c=1f
xwireenup0 enup0 vss cparasitic c=1f
xwiregup0 gup0 vss cparasitic c=1f
xwirecm cm vss cparasitic c=1f
xwirecup cup vss cparasitic c=1f
xwireqbup qbup vss cparasitic c=1f
xwiretail tail vss cparasitic c=1f
xwirena na vss cparasitic c=1f
xwireout out vss cparasitic c=1f
xwiretrip trip vss cparasitic c=1f

.ends hydep_output
