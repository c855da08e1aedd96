.subckt hydep_output start dn up vref trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 ce vdd vss

* packet enables
* the reference runs for the whole of a run of down or up codes, so the comparator stays biased
* after the packet and holds it ended; nothing here is bistable, so an end decided in a rejected
* time step cannot survive into the accepted one; the foot and the head also take act, so neither
* turns on during the start pulse
xpidle1 idle_p1 dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpidle2 idle up idle_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnidle1 idle dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnidle2 idle up vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpact1 act_p1 idle vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpact2 act start act_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnact1 act idle vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnact2 act start vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpactb actb act vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnactb actb act vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsinkb1 sinkb dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsinkb2 sinkb outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsinkb3 sinkb act vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsinkb1 sinkb dn sinkb_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsinkb2 sinkb_n outb sinkb_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsinkb3 sinkb_m act vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsink sink sinkb vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ slow foot, no kick into ce
xnslow sink vdd sink_n vss sg13_lv_nmos w=0.15u l=16u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ releases the foot after vgn
xnsink sink_n sinkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcsink sink vss cap_cmim w=5u l=5u  $ about 40 fF, edges of tens of ns
xpsourceb1 sourceb up vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ slow release of the head
xpsourceb2 sourceb outb vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsourceb3 sourceb act vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsourceb1 sourceb up sourceb_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsourceb2 sourceb_n outb sourceb_m vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsourceb3 sourceb_m act vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switched reference
* off only at hold, so a run of codes keeps it settled across the start pulses
xpref rtop idle vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xrref rtop refn vss rhigh w=0.5u l=2925u  $ about 41 nA at tt
xnref refn refn vss vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u  $ four sink units
xnoff refn idle vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncopy refp refn vss vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xpdiode refp refp vdd vdd sg13_lv_pmos w=0.48u l=2u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u  $ short, so refp settles fast

* gate lines
* each line has its own diode, fed by a copy of the reference only during its packet and held at its
* rail otherwise, so the idle units cannot leak into ce; vgn falls slowly at the packet end, because
* a fast fall pulls a surge of channel charge out of ce
xpfeedn feedn sinkb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u  $ under 1 mV at 0.57 V and 0 C
xpcopyn vgn refp feedn vdd sg13_lv_pmos w=0.48u l=2u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u
xndiode vgn vgn vss vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u  $ four sink units
xnrelease vgn sinkb vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ a few hundred ns
xncopyp vgp refn feedp vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xnfeedp1 feedp up feedp_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnfeedp2 feedp_n outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpdiode2 vgp vgp vdd vdd sg13_lv_pmos w=1.2u l=5u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u  $ four source units
xpreleaseup vgp up vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpreleaseend vgp outb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sink units, trimmed by static source switches
xnsink5 ce vgn sinksource5 vss sg13_lv_nmos w=4.8u l=10u ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u  $ weak inversion at 0.12 V
xntrimdn5 sinksource5 trim_dn5 sinkfoot vss sg13_lv_nmos w=9.6u l=0.13u ng=16 as=3.264p ad=3.264p ps=30.08u pd=30.08u  $ same drop in every group
xnsink4 ce vgn sinksource4 vss sg13_lv_nmos w=2.4u l=10u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
xntrimdn4 sinksource4 trim_dn4 sinkfoot vss sg13_lv_nmos w=4.8u l=0.13u ng=8 as=1.632p ad=1.632p ps=15.04u pd=15.04u
xnsink3 ce vgn sinksource3 vss sg13_lv_nmos w=1.2u l=10u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
xntrimdn3 sinksource3 trim_dn3 sinkfoot vss sg13_lv_nmos w=2.4u l=0.13u ng=4 as=0.816p ad=0.816p ps=7.52u pd=7.52u
xnsink2 ce vgn sinksource2 vss sg13_lv_nmos w=0.6u l=10u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
xntrimdn2 sinksource2 trim_dn2 sinkfoot vss sg13_lv_nmos w=1.2u l=0.13u ng=2 as=0.408p ad=0.408p ps=3.76u pd=3.76u
xnsink1 ce vgn sinksource1 vss sg13_lv_nmos w=0.3u l=10u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
xntrimdn1 sinksource1 trim_dn1 sinkfoot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsink0 ce vgn sinksource0 vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntrimdn0 sinksource0 trim_dn0 sinkfoot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnfoot sinkfoot sink vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ ends the packet, the gates stay on

* source units, trimmed by static source switches
xpupinv5 trim_upb5 trim_up5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnupinv5 trim_upb5 trim_up5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsource5 ce vgp sourcesource5 vdd sg13_lv_pmos w=9.6u l=5u ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u
xptrimup5 sourcesource5 trim_upb5 sourcehead vdd sg13_lv_pmos w=19.2u l=0.13u ng=16 as=6.528p ad=6.528p ps=49.28u pd=49.28u
xpupinv4 trim_upb4 trim_up4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnupinv4 trim_upb4 trim_up4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsource4 ce vgp sourcesource4 vdd sg13_lv_pmos w=4.8u l=5u ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
xptrimup4 sourcesource4 trim_upb4 sourcehead vdd sg13_lv_pmos w=9.6u l=0.13u ng=8 as=3.264p ad=3.264p ps=24.64u pd=24.64u
xpupinv3 trim_upb3 trim_up3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnupinv3 trim_upb3 trim_up3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsource3 ce vgp sourcesource3 vdd sg13_lv_pmos w=2.4u l=5u ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
xptrimup3 sourcesource3 trim_upb3 sourcehead vdd sg13_lv_pmos w=4.8u l=0.13u ng=4 as=1.632p ad=1.632p ps=12.32u pd=12.32u
xpupinv2 trim_upb2 trim_up2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnupinv2 trim_upb2 trim_up2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsource2 ce vgp sourcesource2 vdd sg13_lv_pmos w=1.2u l=5u ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
xptrimup2 sourcesource2 trim_upb2 sourcehead vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.816p ps=6.16u pd=6.16u
xpupinv1 trim_upb1 trim_up1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnupinv1 trim_upb1 trim_up1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsource1 ce vgp sourcesource1 vdd sg13_lv_pmos w=0.6u l=5u ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
xptrimup1 sourcesource1 trim_upb1 sourcehead vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xpupinv0 trim_upb0 trim_up0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnupinv0 trim_upb0 trim_up0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsource0 ce vgp sourcesource0 vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xptrimup0 sourcesource0 trim_upb0 sourcehead vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xphead sourcehead sourceb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=17.36u pd=17.36u

* meter, a sink unit through a mirror or a source unit
xnmeter meterdn vgn meterfoot vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ one sink unit
xnmetertrim meterfoot vdd sinkfoot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ copy of a trim switch
xpmeterdiode meterdn meterdn vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpmetermirror cm meterdn vdd vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpmeterup cm vgp meterhead vdd sg13_lv_pmos w=0.3u l=5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ one source unit
xpmetertrim meterhead vss sourcehead vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ copy of a trim switch
xcmeter cm vss cap_cmim w=20.85u l=20.85u  $ 32 units against one meter unit
xnclear cm actb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ empties the meter within the start pulse

* comparator against vref
xptail tail refp vdd vdd sg13_lv_pmos w=0.48u l=2u ng=1 as=0.163p ad=0.163p ps=1.64u pd=1.64u  $ the reference current
xpinmeter na cm tail tail sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ headroom at 0.57 V and 0 C
xpinref out vref tail tail sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnload na na vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnmirror out na vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhold out actb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpoutb outb out vdd vdd sg13_lv_pmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u  $ low threshold, out ends near 0.33 V at fast_hot
xnoutb outb out vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* wire loads
xwireidle idle vss cparasitic c=1f
xwireidle_p1 idle_p1 vss cparasitic c=1f
xwireact act vss cparasitic c=1f
xwireact_p1 act_p1 vss cparasitic c=1f
xwireactb actb vss cparasitic c=1f
xwiresinkb sinkb vss cparasitic c=1f
xwiresink sink vss cparasitic c=2f
xwiresourceb sourceb vss cparasitic c=2f
xwirertop rtop vss cparasitic c=1f
xwirerefn refn vss cparasitic c=1f
xwirerefp refp vss cparasitic c=1f
xwirevgn vgn vss cparasitic c=2f
xwirevgp vgp vss cparasitic c=2f
xwiresinkfoot sinkfoot vss cparasitic c=1f
xwiresourcehead sourcehead vss cparasitic c=1f
xwiremeterdn meterdn vss cparasitic c=1f
xwiremeterfoot meterfoot vss cparasitic c=1f
xwiremeterhead meterhead vss cparasitic c=1f
xwirecm cm vss cparasitic c=1f
xwiretail tail vss cparasitic c=1f
xwirena na vss cparasitic c=1f
xwireout out vss cparasitic c=1f
xwireoutb outb vss cparasitic c=1f
xwiresinksource0 sinksource0 vss cparasitic c=1f
xwiresinksource1 sinksource1 vss cparasitic c=1f
xwiresinksource2 sinksource2 vss cparasitic c=1f
xwiresinksource3 sinksource3 vss cparasitic c=1f
xwiresinksource4 sinksource4 vss cparasitic c=1f
xwiresinksource5 sinksource5 vss cparasitic c=1f
xwiresourcesource0 sourcesource0 vss cparasitic c=1f
xwiresourcesource1 sourcesource1 vss cparasitic c=1f
xwiresourcesource2 sourcesource2 vss cparasitic c=1f
xwiresourcesource3 sourcesource3 vss cparasitic c=1f
xwiresourcesource4 sourcesource4 vss cparasitic c=1f
xwiresourcesource5 sourcesource5 vss cparasitic c=1f
xwirece ce vss cparasitic c=5f

* stack nodes
xwiresinkb_n sinkb_n vss cparasitic c=2f
xwiresourceb_n sourceb_n vss cparasitic c=2f
xwiresink_n sink_n vss cparasitic c=2f
xwiresinkb_m sinkb_m vss cparasitic c=2f
xwiresourceb_m sourceb_m vss cparasitic c=2f
xwirefeedn feedn vss cparasitic c=2f
xwirefeedp feedp vss cparasitic c=2f
xwirefeedp_n feedp_n vss cparasitic c=2f
.ends hydep_output
