.subckt hydep_logic_sample d en enb clear q qb vdd vss
* transparent only while en is high, a short pulse after the rising edge
xpin_d in_p d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpin_c qb enb in_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnin_c qb en in_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnin_d in_n d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpout_a out_p qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpout_b q clear out_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnout_a q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnout_b q clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpkeep_d keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpkeep_c qb en keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnkeep_c qb enb keep_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnkeep_d keep_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_qb qb vss cparasitic c=1f
xwire_q q vss cparasitic c=1f

* stack nodes
xwire_in_p in_p vss cparasitic c=2f
xwire_in_n in_n vss cparasitic c=2f
xwire_out_p out_p vss cparasitic c=2f
xwire_keep_p keep_p vss cparasitic c=2f
xwire_keep_n keep_n vss cparasitic c=2f
.ends hydep_logic_sample

.subckt hydep_logic_sample_set d en enb setb q qb vdd vss
xpin_d in_p d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpin_c qb enb in_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnin_c qb en in_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnin_d in_n d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpout_a q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpout_b q setb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnout_a q qb out_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnout_b out_n setb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpkeep_d keep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpkeep_c qb en keep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnkeep_c qb enb keep_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnkeep_d keep_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_qb qb vss cparasitic c=1f
xwire_q q vss cparasitic c=1f

* stack nodes
xwire_in_p in_p vss cparasitic c=2f
xwire_in_n in_n vss cparasitic c=2f
xwire_out_n out_n vss cparasitic c=2f
xwire_keep_p keep_p vss cparasitic c=2f
xwire_keep_n keep_n vss cparasitic c=2f
.ends hydep_logic_sample_set

.subckt hydep_logic_toggle c cb clear q qb vdd vss
* master-slave, samples qb on the rising edge of c; the enables of each stage are half off while c and cb
* overlap, so the loop through qb cannot race
xpmaster_d master_p qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpmaster_c masterb c master_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnmaster_c masterb cb master_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnmaster_d master_n qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpmasterout_a masterout_p masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpmasterout_b master clear masterout_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnmasterout_a master masterb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnmasterout_b master clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpmasterkeep_d masterkeep_p master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpmasterkeep_c masterb cb masterkeep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnmasterkeep_c masterb c masterkeep_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnmasterkeep_d masterkeep_n master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpslave_d slave_p master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpslave_c qb cb slave_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnslave_c qb c slave_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnslave_d slave_n master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpslaveout_a slaveout_p qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpslaveout_b q clear slaveout_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnslaveout_a q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnslaveout_b q clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpslavekeep_d slavekeep_p q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpslavekeep_c qb c slavekeep_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnslavekeep_c qb cb slavekeep_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnslavekeep_d slavekeep_n q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_masterb masterb vss cparasitic c=1f
xwire_master master vss cparasitic c=1f
xwire_qb qb vss cparasitic c=1f
xwire_q q vss cparasitic c=1f

* stack nodes
xwire_master_p master_p vss cparasitic c=2f
xwire_master_n master_n vss cparasitic c=2f
xwire_masterout_p masterout_p vss cparasitic c=2f
xwire_masterkeep_p masterkeep_p vss cparasitic c=2f
xwire_masterkeep_n masterkeep_n vss cparasitic c=2f
xwire_slave_p slave_p vss cparasitic c=2f
xwire_slave_n slave_n vss cparasitic c=2f
xwire_slaveout_p slaveout_p vss cparasitic c=2f
xwire_slavekeep_p slavekeep_p vss cparasitic c=2f
xwire_slavekeep_n slavekeep_n vss cparasitic c=2f
.ends hydep_logic_toggle

.subckt hydep_logic clk pd xr xv dn up hold_hi hold_lo start phi1 phi1b phi2 phi2b vdd vss

* clock and delay line
xpclkb clkb clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnclkb clkb clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpck ck clkb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnck ck clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdelay1 delay1 ck vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay1 delay1 ck vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdelay2 delay2 delay1 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay2 delay2 delay1 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdelay3 delay3 delay2 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay3 delay3 delay2 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdelay4 delay4 delay3 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay4 delay4 delay3 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpdelay5 delay5 delay4 vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay5 delay5 delay4 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* sampling, transfer and start pulses after the rising edge
* the samplers follow xr and xv for the first three long stages and then hold; once they hold, the
* transfer pulse copies them into the code latches until the fifth stage, so the codes change once a
* period from settled values even when an input sat between its levels at the edge; the start pulse is
* the transfer pulse buffered, so the output stage empties its meter and launches a packet only on the
* new code, and no latch takes its enable from a net that leaves the logic
xpsampleb_a sampleb ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsampleb_b sampleb delay3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsampleb_a sampleb ck sampleb_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsampleb_b sampleb_n delay3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsample sample sampleb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnsample sample sampleb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdelay5b delay5b delay5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndelay5b delay5b delay5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xptransfer_a transfer_p1 delay3 vdd vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ three in series, three times the width
xptransfer_b transfer_p2 delay5b transfer_p1 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xptransfer_c transfer sample transfer_p2 vdd sg13_lv_pmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u
xntransfer_a transfer delay3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntransfer_b transfer delay5b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xntransfer_c transfer sample vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xptransferb transferb transfer vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xntransferb transferb transfer vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpstart start transferb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ launches the packet and empties the meter
xnstart start transferb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* shared clock phases for the compensation
* phi2 is a pulse from one to four long stages after the falling edge, in which the flying capacitor meets
* the rails and the hold steps are taken; phi1 holds the flying capacitor on the supply at every other
* time from the fifth stage on, so nothing of the compensation floats or switches at the rising edge, and
* one long stage keeps the phases apart
xpphi2b_a phi2b delay1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpphi2b_b phi2b delay4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnphi2b_a phi2b delay1 phi2b_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ two in series, twice the width
xnphi2b_b phi2b_n delay4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpphi2 phi2 phi2b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives the rail switches and the step enables
xnphi2 phi2 phi2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpphi1b_a phi1b_p ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ two in series, twice the width
xpphi1b_b phi1b delay5 phi1b_p vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xnphi1b_a phi1b ck vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnphi1b_b phi1b delay5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpphi1 phi1 phi1b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ drives the supply switches and the refill gate
xnphi1 phi1 phi1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down
xppdb pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpdb pdb pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xppdi pdi pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnpdi pdi pdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* samplers and code latches
xsampler xr sample sampleb pdi rsample rsampleb vdd vss hydep_logic_sample
xsamplev xv sample sampleb pdb vsample vsampleb vdd vss hydep_logic_sample_set
xlatchr rsample transfer transferb pdi r rb vdd vss hydep_logic_sample
xlatchv vsample transfer transferb pdb v vb vdd vss hydep_logic_sample_set
xsampleok saturated transfer transferb pdi ok okb vdd vss hydep_logic_sample

* codes
xpdn_a dn_p rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdn_b dn v dn_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xndn_a dn rb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xndn_b dn v vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xphold_hi_a hold_hi_p rb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphold_hi_b hold_hi vb hold_hi_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhold_hi_a hold_hi rb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnhold_hi_b hold_hi vb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xphold_lo_a hold_lo_p r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xphold_lo_b hold_lo v hold_lo_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnhold_lo_a hold_lo r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnhold_lo_b hold_lo v vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpup_a up_p1 r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpup_b up_p2 vb up_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpup_c up okb up_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnup_a up r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnup_b up vb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnup_c up okb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* up inhibit count
* counts the falling clock edges since the last down period and stops at 15, so an up code passes only
* when the 16 latest periods, the present one included, hold no down
xpcountclearb_a countclearb_p dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcountclearb_b countclearb pdi countclearb_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncountclearb_a countclearb dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xncountclearb_b countclearb pdi vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcountclear countclear countclearb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncountclear countclear countclearb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcount0clock_a count0clock_p ck vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpcount0clock_b count0clock saturated count0clock_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncount0clock_a count0clock ck vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xncount0clock_b count0clock saturated vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpcount0clockb count0clockb count0clock vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xncount0clockb count0clockb count0clock vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcount0 count0clock count0clockb countclear count0 count0b vdd vss hydep_logic_toggle
xcount1 count0b count0 countclear count1 count1b vdd vss hydep_logic_toggle
xcount2 count1b count1 countclear count2 count2b vdd vss hydep_logic_toggle
xcount3 count2b count2 countclear count3 count3b vdd vss hydep_logic_toggle
xpsatb0 saturatedb count0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsatb1 saturatedb count1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsatb2 saturatedb count2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpsatb3 saturatedb count3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsatb0 saturatedb count0 sat_n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsatb1 sat_n0 count1 sat_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsatb2 sat_n1 count2 sat_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xnsatb3 sat_n2 count3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpsaturated saturated saturatedb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xnsaturated saturated saturatedb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads
xwire_clkb clkb vss cparasitic c=1f
xwire_delay1 delay1 vss cparasitic c=1f
xwire_delay2 delay2 vss cparasitic c=1f
xwire_delay3 delay3 vss cparasitic c=1f
xwire_sampleb sampleb vss cparasitic c=1f
xwire_sample sample vss cparasitic c=1f
xwire_transferb transferb vss cparasitic c=1f
xwire_transfer transfer vss cparasitic c=1f
xwire_rsample rsample vss cparasitic c=1f
xwire_vsample vsample vss cparasitic c=1f
xwire_pdb pdb vss cparasitic c=1f
xwire_pdi pdi vss cparasitic c=1f
xwire_r r vss cparasitic c=1f
xwire_rb rb vss cparasitic c=1f
xwire_v v vss cparasitic c=1f
xwire_vb vb vss cparasitic c=1f
xwire_okb okb vss cparasitic c=1f
xwire_countclear countclear vss cparasitic c=1f
xwire_count0clock count0clock vss cparasitic c=1f
xwire_count0clockb count0clockb vss cparasitic c=1f
xwire_saturatedb saturatedb vss cparasitic c=1f
xwire_saturated saturated vss cparasitic c=1f
xwire_ck ck vss cparasitic c=2f
xwire_start start vss cparasitic c=2f
xwire_delay4 delay4 vss cparasitic c=2f
xwire_delay5 delay5 vss cparasitic c=2f
xwire_delay5b delay5b vss cparasitic c=1f
xwire_phi1 phi1 vss cparasitic c=2f
xwire_phi1b phi1b vss cparasitic c=2f
xwire_phi2 phi2 vss cparasitic c=2f
xwire_phi2b phi2b vss cparasitic c=2f
xwire_dn dn vss cparasitic c=2f
xwire_up up vss cparasitic c=2f
xwire_hold_hi hold_hi vss cparasitic c=2f
xwire_hold_lo hold_lo vss cparasitic c=2f

* stack nodes
xwire_sampleb_n sampleb_n vss cparasitic c=2f
xwire_transfer_p1 transfer_p1 vss cparasitic c=2f
xwire_transfer_p2 transfer_p2 vss cparasitic c=2f
xwire_phi1b_p phi1b_p vss cparasitic c=2f
xwire_phi2b_n phi2b_n vss cparasitic c=2f
xwire_dn_p dn_p vss cparasitic c=2f
xwire_hold_hi_p hold_hi_p vss cparasitic c=2f
xwire_hold_lo_p hold_lo_p vss cparasitic c=2f
xwire_up_p1 up_p1 vss cparasitic c=2f
xwire_up_p2 up_p2 vss cparasitic c=2f
xwire_countclearb_p countclearb_p vss cparasitic c=2f
xwire_count0clock_p count0clock_p vss cparasitic c=2f
xwire_sat_n0 sat_n0 vss cparasitic c=2f
xwire_sat_n1 sat_n1 vss cparasitic c=2f
xwire_sat_n2 sat_n2 vss cparasitic c=2f
.ends hydep_logic
