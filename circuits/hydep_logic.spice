.subckt hydep_logic_flop d q q_b q_b_late clear phase1 phase1_b phase2 phase2_b vdd vss

* inputs enter through clocked inverters, so no pass gate touches a net outside the flip-flop,
* and each latch is held on the other phase, so its hold loop never fights its input.

* master, open while phase1 is high and held while phase2 is high
xp_master_in_0 master_in_p d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_master_in_1 master phase1_b master_in_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_master_in_1 master phase1 master_in_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_master_in_0 master_in_n d vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_master_out master_out master vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_master_out master_out master vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_master_keep master_keep master_out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_master_keep master_keep master_out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_master_hold master_keep phase2 master vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_master_hold master_keep phase2_b master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the clear overpowers the pmos of master_out until the hold loop flips
xn_clear master_out clear vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_master master vss cparasitic c=2f
xwire_master_out master_out vss cparasitic c=2f
xwire_master_keep master_keep vss cparasitic c=2f

* slave, open while phase2 is high and held while phase1 is high
xp_slave_in_0 slave_in_p master_out vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_slave_in_1 q_b phase2_b slave_in_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_slave_in_1 q_b phase2 slave_in_n vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_slave_in_0 slave_in_n master_out vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_q q q_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_q q q_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_q_b_late q_b_late q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_q_b_late q_b_late q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_slave_hold q_b_late phase1 q_b vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_slave_hold q_b_late phase1_b q_b vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xwire_q_b q_b vss cparasitic c=2f
* stack nodes carry a wire load too, which bounds ngspice's Newton steps where both neighbours
* of a node are off.
xwire_master_in_p master_in_p vss cparasitic c=2f
xwire_master_in_n master_in_n vss cparasitic c=2f
xwire_slave_in_p slave_in_p vss cparasitic c=2f
xwire_slave_in_n slave_in_n vss cparasitic c=2f
.ends hydep_logic_flop

.subckt hydep_logic clk pd xr xv dn up hold_hi hold_lo ck vdd vss

* clock copy
xp_clk_b clk_b clk vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_clk_b clk_b clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_ck ck clk_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ drives about 10 fF in the output stage
xn_ck ck clk_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives about 10 fF in the output stage
xwire_clk_b clk_b vss cparasitic c=2f

* non-overlapping phases
* pd holds phase1 low and phase2 high, so every slave shows its cleared master and no edge
* is taken until pd falls, whichever half of the period it falls in.
xp_phase1_0 phase1_p0 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_phase1_1 phase1_p1 clk phase1_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_phase1_2 phase1 phase2 phase1_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_phase1_0 phase1 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_phase1_1 phase1 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_phase1_2 phase1 phase2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_phase1_b phase1_b phase1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_phase1_b phase1_b phase1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_phase2_b_0 phase2_b_p0 pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_phase2_b_1 phase2_b clk phase2_b_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_phase2_b_2 phase2_b phase1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_phase2_b_0 phase2_b_n0 pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_phase2_b_1 phase2_b_n0 clk vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_phase2_b_2 phase2_b phase1_b phase2_b_n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_phase2 phase2 phase2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_phase2 phase2 phase2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xwire_phase1 phase1 vss cparasitic c=2f
xwire_phase1_b phase1_b vss cparasitic c=2f
xwire_phase2 phase2 vss cparasitic c=2f
xwire_phase2_b phase2_b vss cparasitic c=2f

* code flip-flops
* v is stored inverted, so the cleared state reads as an up code that the count inhibits.
xp_xv_b xv_b xv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_xv_b xv_b xv vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xflop_r xr r r_b r_b_late pd phase1 phase1_b phase2 phase2_b vdd vss hydep_logic_flop
xflop_v xv_b v_b v v_late pd phase1 phase1_b phase2 phase2_b vdd vss hydep_logic_flop
xwire_xv_b xv_b vss cparasitic c=2f
xwire_r r vss cparasitic c=2f
xwire_v_b v_b vss cparasitic c=2f

* code gates
* dn and the holds also take the late copy of the flip-flop input that must release them, so
* that input rises first and falls last when both flip-flops change, and the gate cannot glitch.
xp_dn_0 dn_p0 r_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_dn_1 dn_p1 r_b_late dn_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_dn_2 dn_p2 v dn_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_dn_3 dn v_late dn_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_dn_0 dn r_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_dn_1 dn r_b_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_dn_2 dn v vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_dn_3 dn v_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_hold_hi_0 hold_hi_p0 r_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_hold_hi_1 hold_hi_p1 r_b_late hold_hi_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_hold_hi_2 hold_hi v_b hold_hi_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_hold_hi_0 hold_hi r_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_hold_hi_1 hold_hi r_b_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_hold_hi_2 hold_hi v_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_hold_lo_0 hold_lo_p0 r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_hold_lo_1 hold_lo_p1 v hold_lo_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_hold_lo_2 hold_lo v_late hold_lo_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_hold_lo_0 hold_lo r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_hold_lo_1 hold_lo v vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_hold_lo_2 hold_lo v_late vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_up_0 up_p0 r vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_up_1 up_p1 v_b up_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_up_2 up_p2 count0_b up_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_up_3 up saturated_b up_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_up_0 up r vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_up_1 up v_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_up_2 up count0_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_up_3 up saturated_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* up inhibit count
* a shift register with state count0, count1_b, count2_b, count3_b, cleared to 0111, whose
* feedback runs through all 16 states to 1111 and holds there, and a down code reloads 0111.
xp_next1_0 next1_p0 count0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next1_1 count1_next dn next1_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_next1_0 count1_next count0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next1_1 count1_next dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_next2_0 next2_p0 count1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next2_1 count2_next dn next2_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_next2_0 count2_next count1_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next2_1 count2_next dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_next3_0 next3_p0 count2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next3_1 count3_next dn next3_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_next3_0 count3_next count2_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next3_1 count3_next dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_next0_0 next0_p0 dn vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next0_1 next0_p1 count3_b next0_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next0_2 next0_p1 count0_b next0_p0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next0_3 count0_next count3 next0_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next0_4 count0_next count0 next0_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next0_5 next0_p2 count1 next0_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_next0_6 count0_next count2 next0_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_next0_0 count0_next dn vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next0_1 count0_next count3_b next0_n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next0_2 next0_n0 count0_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next0_3 count0_next count3 next0_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next0_4 next0_n1 count0 next0_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next0_5 next0_n2 count1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_next0_6 next0_n2 count2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xp_saturated_0 saturated_b count1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_saturated_1 saturated_b count2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xp_saturated_2 saturated_b count3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xn_saturated_0 saturated_b count1_b saturated_n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_saturated_1 saturated_n0 count2_b saturated_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xn_saturated_2 saturated_n1 count3_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xflop_count0 count0_next count0 count0_b count0_b_late pd phase1 phase1_b phase2 phase2_b vdd vss hydep_logic_flop
xflop_count1 count1_next count1 count1_b count1_b_late pd phase1 phase1_b phase2 phase2_b vdd vss hydep_logic_flop
xflop_count2 count2_next count2 count2_b count2_b_late pd phase1 phase1_b phase2 phase2_b vdd vss hydep_logic_flop
xflop_count3 count3_next count3 count3_b count3_b_late pd phase1 phase1_b phase2 phase2_b vdd vss hydep_logic_flop
xwire_count0_next count0_next vss cparasitic c=2f
xwire_count0 count0 vss cparasitic c=2f
xwire_count1_next count1_next vss cparasitic c=2f
xwire_count1 count1 vss cparasitic c=2f
xwire_count2_next count2_next vss cparasitic c=2f
xwire_count2 count2 vss cparasitic c=2f
xwire_count3_next count3_next vss cparasitic c=2f
xwire_count3 count3 vss cparasitic c=2f
xwire_saturated_b saturated_b vss cparasitic c=2f

* stack nodes
xwire_dn_p0 dn_p0 vss cparasitic c=2f
xwire_dn_p1 dn_p1 vss cparasitic c=2f
xwire_dn_p2 dn_p2 vss cparasitic c=2f
xwire_hold_hi_p0 hold_hi_p0 vss cparasitic c=2f
xwire_hold_hi_p1 hold_hi_p1 vss cparasitic c=2f
xwire_hold_lo_p0 hold_lo_p0 vss cparasitic c=2f
xwire_hold_lo_p1 hold_lo_p1 vss cparasitic c=2f
xwire_next0_n0 next0_n0 vss cparasitic c=2f
xwire_next0_n1 next0_n1 vss cparasitic c=2f
xwire_next0_n2 next0_n2 vss cparasitic c=2f
xwire_next0_p0 next0_p0 vss cparasitic c=2f
xwire_next0_p1 next0_p1 vss cparasitic c=2f
xwire_next0_p2 next0_p2 vss cparasitic c=2f
xwire_next1_p0 next1_p0 vss cparasitic c=2f
xwire_next2_p0 next2_p0 vss cparasitic c=2f
xwire_next3_p0 next3_p0 vss cparasitic c=2f
xwire_phase1_p0 phase1_p0 vss cparasitic c=2f
xwire_phase1_p1 phase1_p1 vss cparasitic c=2f
xwire_phase2_b_n0 phase2_b_n0 vss cparasitic c=2f
xwire_phase2_b_p0 phase2_b_p0 vss cparasitic c=2f
xwire_saturated_n0 saturated_n0 vss cparasitic c=2f
xwire_saturated_n1 saturated_n1 vss cparasitic c=2f
xwire_up_p0 up_p0 vss cparasitic c=2f
xwire_up_p1 up_p1 vss cparasitic c=2f
xwire_up_p2 up_p2 vss cparasitic c=2f
.ends hydep_logic
