.subckt hydep_comp clk hold_hi hold_lo pd rtop rbot vdd vss

* rail capacitors
xctop rtop vss cap_cmim w=44.7u l=44.7u
xcbot rbot vss cap_cmim w=44.7u l=44.7u

* power-down reset
xppdb pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpdb pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* short nmos stacks leak least out of rbot, and the pmos widths match that leakage into rtop at fast_hot
xpreset rtop pdb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnreset2 rbot pd reset vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnreset1 reset pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* non-overlapping phases
xpclkb clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnclkb clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xpnor1a nor1 clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpnor1b phi1 late2 nor1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnnor1a phi1 clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnnor1b phi1 late2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xpnor2a nor2 clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpnor2b phi2 late1 nor2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnnor2a phi2 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnnor2b phi2 late1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* switch drivers and dead-time delays
xpphi1b phi1b phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnphi1b phi1b phi1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* long inverters give about 7 ns of dead time at fast_hot
xpdelay1a delay1a phi1b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay1a delay1a phi1b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdelay1b delay1b delay1a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay1b delay1b delay1a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xplate1 late1 delay1b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnlate1 late1 delay1b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xpphi2b phi2b phi2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnphi2b phi2b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdelay2a delay2a phi2b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay2a delay2a phi2b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdelay2b delay2b delay2a vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay2b delay2b delay2a vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xplate2 late2 delay2b vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnlate2 late2 delay2b vss vss sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flying capacitor, across the rails while clk is high
xcfly flytop flybot cap_cmim w=25.8u l=25.8u
xpflyrail flytop phi1b rtop vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnflyrail1 flybot phi1 flyrail vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnflyrail2 flyrail phi1 rbot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpflysupply flytop phi2b vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnflysupply1 flybot phi2 flysupply vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnflysupply2 flysupply phi2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* step enables, clk low and a hold code
xpenhia enhib phi2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenhib enhib hold_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenhic enhib pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenhia enhib phi2 enhis1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenhib enhis1 hold_hi enhis2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenhic enhis2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenhi enhi enhib vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenhi enhi enhib vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

xpenloa enlob phi2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenlob enlob hold_lo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpenloc enlob pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenloa enlob phi2 enlos1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenlob enlos1 hold_lo enlos2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnenloc enlos2 pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* step refill, clk high or power-down
xprefilla refilla phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprefillb refill pd refilla vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrefilla refill phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnrefillb refill pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xprefillb2 refillb refill vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnrefillb2 refillb refill vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* step capacitors
* 11 ff against 3 pf moves a rail by about 2 mv, the trip by about 1 mv
xcstephi stephi vss cap_cmim w=2.7u l=2.7u
xpstephi stephi refill vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnstephi1 stephi enhi stephimid vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnstephi2 stephimid enhi rbot vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcsteplo steplo vss cap_cmim w=2.7u l=2.7u
xnsteplo steplo refillb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsteplo1 steplo enlob steplomid vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsteplo2 steplomid enlob rtop vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xwire_clk clk vss cparasitic c=2f
xwire_hold_hi hold_hi vss cparasitic c=2f
xwire_hold_lo hold_lo vss cparasitic c=2f
xwire_phi1 phi1 vss cparasitic c=2f
xwire_phi2 phi2 vss cparasitic c=2f
xwire_phi1b phi1b vss cparasitic c=2f
xwire_phi2b phi2b vss cparasitic c=2f
xwire_flytop flytop vss cparasitic c=2f
xwire_flybot flybot vss cparasitic c=2f
xwire_rtop rtop vss cparasitic c=2f
xwire_rbot rbot vss cparasitic c=2f

* stack nodes
xwire_reset reset vss cparasitic c=2f
xwire_nor1 nor1 vss cparasitic c=2f
xwire_nor2 nor2 vss cparasitic c=2f
xwire_flyrail flyrail vss cparasitic c=2f
xwire_flysupply flysupply vss cparasitic c=2f
xwire_enhis1 enhis1 vss cparasitic c=2f
xwire_enhis2 enhis2 vss cparasitic c=2f
xwire_enlos1 enlos1 vss cparasitic c=2f
xwire_enlos2 enlos2 vss cparasitic c=2f
xwire_refilla refilla vss cparasitic c=2f
xwire_stephimid stephimid vss cparasitic c=2f
xwire_steplomid steplomid vss cparasitic c=2f
.ends hydep_comp
