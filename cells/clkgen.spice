* Non-overlapping clock generator
.subckt clkgen CLK EN D2 D1 D0 CKO P1 P1B P1E P1EB P2 P2B P2E P2EB G0 G0B GR GRB L1 L2 CR CRB PT2 VDD VSS

* gate the clock at the pin
* EN sits on the bottom NMOS, so a parked gate only toggles its CLK input
xgate clock_g CLK EN VDD VSS sg13g2_nand2_2
xsyncclock sync_clock clock_g VDD VSS sg13g2_inv_1
xenable en_n EN VDD VSS sg13g2_inv_1

* hold the counter clock until the release
* The flops have no reset on their masters, so their clock stays parked low
* until run rises, which happens while the pin clock is low.
xclockn clock_n sync_clock run VDD VSS sg13g2_nand2_2
xclock clock clock_n VDD VSS sg13g2_inv_4
xwclock clock VSS cparasitic c=12f
xwclockn clock_n VSS cparasitic c=12f

* synchronise the enable
* The first stage is a latch set by the first low clock after EN, which is what
* a flop with its input tied high would do. run rises on a falling edge, while every
* master below is transparent, so the slaves leave reset without taking a step.
xsync1 sync1 sync1_b en_n VDD VSS sg13g2_nor2_1
xsync1b sync1_b sync1 clock_g VDD VSS sg13g2_nor2_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmrun_tm sync1 sync_clock run_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_tmp sync1 clock_g run_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmrun_mn run_mb run_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_mp run_mb run_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmrun_mk1 run_mk1 run_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_mk2 run_m sync_clock run_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_mk3 run_m clock_g run_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_mk4 run_mk3 run_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Clear the master while EN is low, because a parked clock leaves it holding
* and its slave transparent.
xmrun_mr run_m en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmrun_ts run_mb clock_g run_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_tsp run_mb sync_clock run_s VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmrun_qrp run_qx en_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrun_qp run run_s run_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrun_qn run run_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_qrn run en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmrun_sk1 run_sk1 run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_sk2 run_s clock_g run_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_sk3 run_s sync_clock run_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_sk4 run_sk3 run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrunn run_n run VDD VSS sg13g2_inv_2

* count ticks
* The count leads the tick by 8 and parks at 7 (tick 31), so the first rising
* edge after release starts tick 0 and the top bit rises at tick 8.
* The flops are dynamic because every node is refreshed within half a tick while
* running and forced while parked. They hold at most 1.6 ns.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount0_tm_n count0_m clock_n count_n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_tm_p count0_m clock count_n0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_ts_n count0_s clock count0_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_ts_p count0_s clock_n count0_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount0_m_n count0_mb count0_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_m_p count0_mb count0_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount0_q_n count0 count0_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_q_p count0 count0_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount0_r count0_s run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0n_n count_n0 count0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0n_p count_n0 count0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount1_tm_n count1_m clock_n inc1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_tm_p count1_m clock inc1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_ts_n count1_s clock count1_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_ts_p count1_s clock_n count1_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount1_m_n count1_mb count1_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_m_p count1_mb count1_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount1_q_n count1 count1_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_q_p count1 count1_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount1_r count1_s run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1n_n count_n1 count1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1n_p count_n1 count1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount2_tm_n count2_m clock_n inc2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_tm_p count2_m clock inc2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_ts_n count2_s clock count2_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_ts_p count2_s clock_n count2_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount2_m_n count2_mb count2_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_m_p count2_mb count2_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount2_q_n count2 count2_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_q_p count2 count2_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount2_r count2_s run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2n_n count_n2 count2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2n_p count_n2 count2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount3_tm_n count3_m clock_n inc3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_tm_p count3_m clock inc3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_ts_n count3_s clock count3_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_ts_p count3_s clock_n count3_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount3_m_n count3_mb count3_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_m_p count3_mb count3_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount3_q_n count3 count3_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_q_p count3 count3_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount3_r count3_s run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3n_n count_n3 count3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3n_p count_n3 count3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount4_tm_n count4_m clock_n inc4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_tm_p count4_m clock inc4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_ts_n count4_s clock count4_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_ts_p count4_s clock_n count4_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount4_m_n count4_mb count4_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_m_p count4_mb count4_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount4_q_n count4 count4_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_q_p count4 count4_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount4_r count4_s run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4n_n count_n4 count4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4n_p count_n4 count4 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u

* increment
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xminc11_n inc1 count0 count_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc11_p inc1 count_n0 count_n1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc10_n inc1 count_n0 count1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc10_p inc1 count0 count1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcarry2n carry_n2 count0 count1 VDD VSS sg13g2_nand2_1
xcarry2 carry2 carry_n2 VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xminc21_n inc2 carry2 count_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc21_p inc2 carry_n2 count_n2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc20_n inc2 carry_n2 count2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc20_p inc2 carry2 count2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcarry3n carry_n3 carry2 count2 VDD VSS sg13g2_nand2_1
xcarry3 carry3 carry_n3 VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xminc31_n inc3 carry3 count_n3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc31_p inc3 carry_n3 count_n3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc30_n inc3 carry_n3 count3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc30_p inc3 carry3 count3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcarry4n carry_n4 carry3 count3 VDD VSS sg13g2_nand2_1
xcarry4 carry4 carry_n4 VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xminc41_n inc4 carry4 count_n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc41_p inc4 carry_n4 count_n4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc40_n inc4 carry_n4 count4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xminc40_p inc4 carry4 count4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* find the last tick of each phase
* Phase 1 ends where the next count is 24 + D, phase 2 where it is 8. While a is
* low the next count has bit 3 set and bit 4 clear only at 8, so the duty code
* is compared in phase 1 alone. D must change only on the CKO edge.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmincn11_n inc_n1 count0 count1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn11_p inc_n1 count_n0 count1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn10_n inc_n1 count_n0 count_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn10_p inc_n1 count0 count_n1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmincn21_n inc_n2 carry2 count2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn21_p inc_n2 carry_n2 count2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn20_n inc_n2 carry_n2 count_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn20_p inc_n2 carry2 count_n2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmincn41_n inc_n4 carry4 count4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn41_p inc_n4 carry_n4 count4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn40_n inc_n4 carry_n4 count_n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmincn40_p inc_n4 carry4 count_n4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xduty0 duty_n0 D0 VDD VSS sg13g2_inv_1
xduty1 duty_n1 D1 VDD VSS sg13g2_inv_1
xduty2 duty_n2 D2 VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmequal01_n equal0 D0 count_n0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal01_p equal0 duty_n0 count_n0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal00_n equal0 duty_n0 count0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal00_p equal0 D0 count0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmequal11_n equal1 D1 inc1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal11_p equal1 duty_n1 inc1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal10_n equal1 duty_n1 inc_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal10_p equal1 D1 inc_n1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmequal21_n equal2 D2 inc2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal21_p equal2 duty_n2 inc2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal20_n equal2 duty_n2 inc_n2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmequal20_p equal2 D2 inc_n2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xequaln equal_n equal0 equal1 equal2 VDD VSS sg13g2_nand3_1
xhit1 hit1 inc_n4 equal_n VDD VSS sg13g2_nor2_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmhit1_n hit state_a hit1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhit1_p hit state_an hit1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhit0_n hit state_an inc_n4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhit0_p hit state_a inc_n4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmark mark_n inc3 hit VDD VSS sg13g2_nand2_1

* hold the mark from the falling edge
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmhalf_t_n half_hold clock_n mark_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhalf_t_p half_hold clock mark_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmhalf_n half half_hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhalf_p half half_hold VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xhalfn half_n half VDD VSS sg13g2_inv_1

* step the phase state
* a toggles on the edge that ends each phase and b follows a one tick later,
* so G0, P1, GR and P2 decode from one changing bit at a time.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmtoggle1_n state_ad half state_an VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtoggle1_p state_ad half_n state_an VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtoggle0_n state_ad half_n state_a VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtoggle0_p state_ad half state_a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmstatea_tm_n statea_m clock_n state_ad VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_tm_p statea_m clock state_ad VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_ts_n statea_s clock statea_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_ts_p statea_s clock_n statea_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmstatea_m_n statea_mb statea_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_m_p statea_mb statea_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmstatea_q_n state_a statea_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_q_p state_a statea_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmstatea_r statea_s run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstatean state_an state_a VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmstateb_tm_n stateb_m clock_n state_a VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_tm_p stateb_m clock state_a VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_ts_n stateb_s clock stateb_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_ts_p stateb_s clock_n stateb_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmstateb_m_n stateb_mb stateb_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_m_p stateb_mb stateb_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmstateb_q_n state_b stateb_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_q_p state_b stateb_s VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmstateb_r stateb_s run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstatebn state_bn state_b VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmgap1_n gap state_a state_bn VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgap1_p gap state_an state_bn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgap0_n gap state_an state_b VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgap0_p gap state_a state_b VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgapn gap_n gap VDD VSS sg13g2_inv_1

* mark the first tick 0
* Reset parks the state in phi2, so phi2 waits for this flag.
xstarted started started_n run_n VDD VSS sg13g2_nor2_1
xstartedn started_n started gap0 VDD VSS sg13g2_nor2_1

* end the every-tick refresh at tick 24 of the first conversion
xdoneset done_set count4 state_a started_n VDD VSS sg13g2_nor3_1
xdone done done_n run_n VDD VSS sg13g2_nor2_1
xdonen done_n done done_set VDD VSS sg13g2_nor2_1

* drive the conversion clock
xckodrv CKO count_n4 VDD VSS sg13g2_inv_2
xwcko CKO VSS cparasitic c=20f

* request the CMFB refresh
xrefreshsel refresh_n count_n0 done_n gap done VDD VSS sg13g2_a22oi_1
xrefresh refresh refresh_n VDD VSS sg13g2_inv_1

* keep the phases apart
* Each phase waits for the driven outputs of the others, so every gap
* includes the full driver delay.
xselg0 gap0 state_an state_b P2 VDD VSS sg13g2_nor3_2
xselgr gr_x gap_n P1 P2 VDD VSS sg13g2_nor3_2
xsel1 p1_x state_an state_bn G0 GR VDD VSS sg13g2_nor4_2
xsel2 p2_x state_a state_b started_n GR VDD VSS sg13g2_nor4_2

* drive phi1
* The complement runs through an always-on pass gate in place of the
* inverter of the true path, so both edges of a pair line up.
xp1inv p1_b p1_x VDD VSS sg13g2_inv_1
xp1drv P1 p1_b VDD VSS sg13g2_inv_8
* Ron 832 ohm.um at 0 V and 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp1_pn p1_x VDD p1_d VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp1_pp p1_x VSS p1_d VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xp1bdrv P1B p1_d VDD VSS sg13g2_inv_8

* drive phi2
xp2inv p2_b p2_x VDD VSS sg13g2_inv_1
xp2drv P2 p2_b VDD VSS sg13g2_inv_8
* Ron 832 ohm.um at 0 V and 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp2_pn p2_x VDD p2_d VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmp2_pp p2_x VSS p2_d VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xp2bdrv P2B p2_d VDD VSS sg13g2_inv_8

* drive early phi1
xp1esel p1e_x p1_b half VDD VSS sg13g2_nor2_1
xp1einv p1e_b p1e_x VDD VSS sg13g2_inv_1
xp1edrv P1E p1e_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V and 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp1e_pn p1e_x VDD p1e_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp1e_pp p1e_x VSS p1e_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp1ebdrv P1EB p1e_d VDD VSS sg13g2_inv_4

* drive early phi2
xp2esel p2e_x p2_b half VDD VSS sg13g2_nor2_1
xp2einv p2e_b p2e_x VDD VSS sg13g2_inv_1
xp2edrv P2E p2e_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V and 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp2e_pn p2e_x VDD p2e_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmp2e_pp p2e_x VSS p2e_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp2ebdrv P2EB p2e_d VDD VSS sg13g2_inv_4

* drive the bottom-plate short
xg0inv g0_b gap0 VDD VSS sg13g2_inv_1
xg0drv G0 g0_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V and 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmg0_pn gap0 VDD g0_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmg0_pp gap0 VSS g0_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xg0bdrv G0B g0_d VDD VSS sg13g2_inv_4

* drive the OTA reset
xgrinv gr_b gr_x VDD VSS sg13g2_inv_1
xgrdrv GR gr_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V and 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmgr_pn gr_x VDD gr_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmgr_pp gr_x VSS gr_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgrbdrv GRB gr_d VDD VSS sg13g2_inv_4

* drive the stage-2 top plates
* PT2 holds stage 2's top plates in tick 0 as well, so the bottom-plate short
* clears their charge.
xpt2n pt2_n P1E G0 VDD VSS sg13g2_nor2_1
xpt2drv PT2 pt2_n VDD VSS sg13g2_inv_4

* drive the comparator clocks
* Each latch clock waits for the top plates it follows to open, and stays high
* until the gap after it ends.
xl1sel l1_x half state_a started VDD VSS sg13g2_o21ai_1
xl1drv L1 l1_x state_b P2E VDD VSS sg13g2_nor3_2
xl2sel l2_x half state_an VDD VSS sg13g2_nor2_1
xl2drv L2 l2_x state_bn PT2 VDD VSS sg13g2_nor3_2

* drive the CMFB refresh
xcrdrv CR refresh_n CRB VDD VSS sg13g2_nor2_2
xcrbdrv CRB refresh CR VDD VSS sg13g2_nor2_2

* load the lines across the macro
* About 0.2 fF/um of routing: phase lines 350 um, early phases, G0, GR and
* PT2 250 um, L1 300 um, L2 150 um, CR and CRB 100 um.
xwp1 P1 VSS cparasitic c=70f
xwp1b P1B VSS cparasitic c=70f
xwp2 P2 VSS cparasitic c=70f
xwp2b P2B VSS cparasitic c=70f
xwp1e P1E VSS cparasitic c=50f
xwp1eb P1EB VSS cparasitic c=50f
xwp2e P2E VSS cparasitic c=50f
xwp2eb P2EB VSS cparasitic c=50f
xwg0 G0 VSS cparasitic c=50f
xwg0b G0B VSS cparasitic c=50f
xwgr GR VSS cparasitic c=50f
xwgrb GRB VSS cparasitic c=50f
xwpt2 PT2 VSS cparasitic c=50f
xwl1 L1 VSS cparasitic c=60f
xwl2 L2 VSS cparasitic c=30f
xwcr CR VSS cparasitic c=20f
xwcrb CRB VSS cparasitic c=20f

.ends clkgen
