.subckt hydep_comp phi1 phi1b phi2 phi2b hold_hi hold_lo pd rtop rbot vdd vss
* phi2 (a short pulse after the falling edge) and phi1 (all other times) are the logic's non-overlapping
* phases, with their complements

* rail capacitors
* the capacitor across the rails holds their separation between refills at fast_hot
xctop rtop vss cap_cmim w=44.7u l=44.7u
xcbot rbot vss cap_cmim w=44.7u l=44.7u
xcacross rtop rbot cap_cmim w=44.7u l=44.7u

* power-down reset
* the pin drives one inverter only, so no switching drain couples into its long route
xppdb pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpdb pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppdi pdi pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpdi pdi pdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* short nmos stacks leak least out of rbot, and the pmos widths match that leakage into rtop at fast_hot
xpreset rtop pdb vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnreset2 rbot pdi reset vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnreset1 reset pdi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* flying capacitor, across the rails in the pulse after the falling edge and across the supply at all other
* times, so the rails move half a period away from the next sample
xcfly flytop flybot cap_cmim w=25.8u l=25.8u
xpflyrail flytop phi2b rtop vdd sg13_lv_pmos w=1.6u l=1u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u  $ settles within the pulse
xnflyrail1 flybot phi2 flyrail vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnflyrail2 flyrail phi2 rbot vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xpflysupply flytop phi1b vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xnflysupply1 flybot phi1 flysupply vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnflysupply2 flysupply phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* step enables, phi2 and a hold code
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

* step refill, phi1 or power-down
xprefilla refilla phi1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xprefillb refill pdi refilla vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnrefilla refill phi1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnrefillb refill pdi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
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
xwire_pdb pdb vss cparasitic c=1f
xwire_pdi pdi vss cparasitic c=1f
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
