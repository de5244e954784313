* Non-overlapping clock generator
.subckt clkgen CLK EN D2 D1 D0 CKO P1 P1B P1E P1EB P2 P2B P2E P2EB G0 G0B GR GRB L1 L2 CR CRB VDD VSS

* gate the clock at the pin
* EN sits on the bottom NMOS, so a parked gate only toggles its CLK input
xgate clock_g CLK EN VDD VSS sg13g2_nand2_2
xclock clock clock_g VDD VSS sg13g2_inv_4
xclockn clock_n clock VDD VSS sg13g2_inv_4
xenable en_n EN VDD VSS sg13g2_inv_1

* synchronise the enable
* The first stage is a latch set by the first high clock after EN, which is what
* a flop with its input tied high would do.
xsync1 sync1 sync1_b en_n VDD VSS sg13g2_nor2_1
xsync1b sync1_b sync1 clock VDD VSS sg13g2_nor2_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmrun_tm sync1 clock_n run_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_tmp sync1 clock run_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmrun_mn run_mb run_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_mp run_mb run_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmrun_mk1 run_mk1 run_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_mk2 run_m clock_n run_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_mk3 run_m clock run_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_mk4 run_mk3 run_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmrun_ts run_mb clock run_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_tsp run_mb clock_n run_s VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmrun_qrp run_qx en_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrun_qp run run_s run_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrun_qn run run_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrun_qrn run en_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmrun_sk1 run_sk1 run VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_sk2 run_s clock run_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_sk3 run_s clock_n run_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmrun_sk4 run_sk3 run VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrunn run_n run VDD VSS sg13g2_inv_2

* count ticks
* The ripple counter holds the tick number plus 9, so reset parks it at tick 31
* and the first clock after release starts tick 0. Each stage is clocked by the
* held node and output of the stage before it. Reset acts on one latch only where
* the parked clock leaves the other latch of that flop transparent.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount0_tm count_s0 clock_n count0_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_tmp count_s0 clock count0_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount0_mp count0_mb count0_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount0_mrp count0_mb run VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount0_mn count0_mb count0_m count0_mx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_mrn count0_mx run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount0_mk1 count0_mk1 count0_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount0_mk2 count0_m clock_n count0_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount0_mk3 count0_m clock count0_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount0_mk4 count0_mk3 count0_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount0_ts count0_mb clock count_s0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_tsp count0_mb clock_n count_s0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount0_qrp count0_qx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcount0_qp count0 count_s0 count0_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcount0_qn count0 count_s0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount0_qrn count0 run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount0_sk1 count0_sk1 count0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount0_sk2 count_s0 clock count0_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount0_sk3 count_s0 clock_n count0_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount0_sk4 count0_sk3 count0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount1_tm count_s1 count0 count1_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_tmp count_s1 count_s0 count1_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount1_mp count1_mb count1_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount1_mrp count1_mb run VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount1_mn count1_mb count1_m count1_mx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_mrn count1_mx run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount1_mk1 count1_mk1 count1_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount1_mk2 count1_m count0 count1_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount1_mk3 count1_m count_s0 count1_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount1_mk4 count1_mk3 count1_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount1_ts count1_mb count_s0 count_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_tsp count1_mb count0 count_s1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount1_qn count1 count_s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount1_qp count1 count_s1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount1_sk1 count1_sk1 count1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount1_sk2 count_s1 count_s0 count1_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount1_sk3 count_s1 count0 count1_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount1_sk4 count1_sk3 count1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount2_tm count_s2 count1 count2_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_tmp count_s2 count_s1 count2_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount2_mp count2_mb count2_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount2_mrp count2_mb run VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmcount2_mn count2_mb count2_m count2_mx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_mrn count2_mx run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount2_mk1 count2_mk1 count2_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount2_mk2 count2_m count1 count2_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount2_mk3 count2_m count_s1 count2_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount2_mk4 count2_mk3 count2_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount2_ts count2_mb count_s1 count_s2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_tsp count2_mb count1 count_s2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount2_qn count2 count_s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount2_qp count2 count_s2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount2_sk1 count2_sk1 count2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount2_sk2 count_s2 count_s1 count2_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount2_sk3 count_s2 count1 count2_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount2_sk4 count2_sk3 count2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount3_tm count_s3 count2 count3_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_tmp count_s3 count_s2 count3_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount3_mn count3_mb count3_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_mrn count3_mb run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_mrp count3_mx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcount3_mp count3_mb count3_m count3_mx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount3_mk1 count3_mk1 count3_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount3_mk2 count3_m count2 count3_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount3_mk3 count3_m count_s2 count3_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount3_mk4 count3_mk3 count3_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount3_ts count3_mb count_s2 count_s3 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_tsp count3_mb count2 count_s3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount3_qn count3 count_s3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount3_qp count3 count_s3 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount3_sk1 count3_sk1 count3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount3_sk2 count_s3 count_s2 count3_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount3_sk3 count_s3 count2 count3_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount3_sk4 count3_sk3 count3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount4_tm count_s4 count3 count4_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_tmp count_s4 count_s3 count4_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount4_mn count4_mb count4_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_mp count4_mb count4_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount4_mk1 count4_mk1 count4_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount4_mk2 count4_m count3 count4_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount4_mk3 count4_m count_s3 count4_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount4_mk4 count4_mk3 count4_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcount4_ts count4_mb count_s3 count_s4 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_tsp count4_mb count3 count_s4 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcount4_qrp count4_qx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcount4_qp count4 count_s4 count4_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcount4_qn count4 count_s4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcount4_qrn count4 run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcount4_sk1 count4_sk1 count4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount4_sk2 count_s4 count_s3 count4_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount4_sk3 count_s4 count3 count4_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcount4_sk4 count4_sk3 count4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* hold the duty code through phi1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmduty0_tn D0 state_bn duty0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmduty0_tp D0 state_b duty0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmduty0_qn duty_n0 duty0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmduty0_qp duty_n0 duty0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmduty0_k1 duty0_k1 duty_n0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty0_k2 duty0 state_bn duty0_k1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty0_k3 duty0 state_b duty0_k3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty0_k4 duty0_k3 duty_n0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmduty1_tn D1 state_bn duty1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmduty1_tp D1 state_b duty1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmduty1_qn duty_n1 duty1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmduty1_qp duty_n1 duty1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmduty1_k1 duty1_k1 duty_n1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty1_k2 duty1 state_bn duty1_k1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty1_k3 duty1 state_b duty1_k3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty1_k4 duty1_k3 duty_n1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmduty2_tn D2 state_bn duty2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmduty2_tp D2 state_b duty2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmduty2_qn duty_n2 duty2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmduty2_qp duty_n2 duty2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmduty2_k1 duty2_k1 duty_n2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty2_k2 duty2 state_bn duty2_k1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty2_k3 duty2 state_b duty2_k3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmduty2_k4 duty2_k3 duty_n2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* find the last tick of each phase
* The mark is taken by a latch that opens on the falling edge, so the ripple
* must settle within half a tick.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmmatch0_hn count0 duty0 match0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch0_hp count0 duty_n0 match0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch0_ln count_s0 duty_n0 match0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch0_lp count_s0 duty0 match0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmmatch1_hn count1 duty1 match1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch1_hp count1 duty_n1 match1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch1_ln count_s1 duty_n1 match1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch1_lp count_s1 duty1 match1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmmatch2_hn count2 duty2 match2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch2_hp count2 duty_n2 match2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch2_ln count_s2 duty_n2 match2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmatch2_lp count_s2 duty2 match2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmatchalln match_all_n count4 match2 match1 match0 VDD VSS sg13g2_nand4_1
xmatchall match_all match_all_n VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmmarkselect_hn count_s4 state_a mark_select VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmarkselect_hp count_s4 state_an mark_select VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmarkselect_ln match_all state_an mark_select VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmmarkselect_lp match_all state_a mark_select VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmark mark_n count3 mark_select VDD VSS sg13g2_nand2_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmhalf_tn mark_n clock_n half_hold VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhalf_tp mark_n clock half_hold VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmhalf_qrp half_qx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhalf_qp half half_hold half_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhalf_qn half half_hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmhalf_qrn half run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmhalf_k1 half_k1 half VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhalf_k2 half_hold clock_n half_k1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhalf_k3 half_hold clock half_k3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmhalf_k4 half_k3 half VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Take the complement from a gate, because reset forces half but not its held node.
xhalfn half_n half VDD VSS sg13g2_inv_1

* step the phase state on the rising edge
* state_a toggles after each half-tick mark and state_b follows its complement one
* tick later, so G0, P1, GR and P2 decode from one changing bit at a time.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmtoggle_hn state_an half state_ad VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtoggle_hp state_an half_n state_ad VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtoggle_ln state_a half_n state_ad VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtoggle_lp state_a half state_ad VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmstatea_tm state_ad clock_n statea_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_tmp state_ad clock statea_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmstatea_mn statea_mb statea_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_mp statea_mb statea_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmstatea_mk1 statea_mk1 statea_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstatea_mk2 statea_m clock_n statea_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstatea_mk3 statea_m clock statea_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstatea_mk4 statea_mk3 statea_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmstatea_ts statea_mb clock state_as VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_tsp statea_mb clock_n state_as VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmstatea_qp state_a state_as VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmstatea_qrp state_a run VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmstatea_qn state_a state_as statea_qx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstatea_qrn statea_qx run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmstatea_sk1 statea_sk1 state_a VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstatea_sk2 state_as clock statea_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstatea_sk3 state_as clock_n statea_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstatea_sk4 statea_sk3 state_a VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstatean state_an state_a VDD VSS sg13g2_inv_2
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmstateb_tm state_an clock_n stateb_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_tmp state_an clock stateb_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmstateb_mn stateb_mb stateb_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_mp stateb_mb stateb_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmstateb_mk1 stateb_mk1 stateb_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstateb_mk2 stateb_m clock_n stateb_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstateb_mk3 stateb_m clock stateb_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstateb_mk4 stateb_mk3 stateb_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmstateb_ts stateb_mb clock state_bs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_tsp stateb_mb clock_n state_bs VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmstateb_qrp stateb_qx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstateb_qp state_b state_bs stateb_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstateb_qn state_b state_bs VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmstateb_qrn state_b run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmstateb_sk1 stateb_sk1 state_b VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstateb_sk2 state_bs clock stateb_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstateb_sk3 state_bs clock_n stateb_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstateb_sk4 stateb_sk3 state_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xstatebn state_bn state_b VDD VSS sg13g2_inv_2
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmgrstate_hn state_an state_b gr_state_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgrstate_hp state_an state_bn gr_state_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgrstate_ln state_a state_bn gr_state_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmgrstate_lp state_a state_b gr_state_n VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgrstate gr_state gr_state_n VDD VSS sg13g2_inv_1

* mark the first tick 0
* Reset parks the state in phi2, so phi2 waits for this flag.
xstarted started started_n run_n VDD VSS sg13g2_nor2_1
xstartedn started_n started gap0 VDD VSS sg13g2_nor2_1

* drive the conversion clock
* The count leads the tick by 9, so its top bit is high from tick 7 to tick 22.
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcko_tm count4 clock_n cko_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcko_tmp count4 clock cko_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcko_mn cko_mb cko_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcko_mp cko_mb cko_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcko_mk1 cko_mk1 cko_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcko_mk2 cko_m clock_n cko_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcko_mk3 cko_m clock cko_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcko_mk4 cko_mk3 cko_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmcko_ts cko_mb clock cko_s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcko_tsp cko_mb clock_n cko_s VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmcko_qrp cko_qx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcko_qp cko_q cko_s cko_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcko_qn cko_q cko_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcko_qrn cko_q run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmcko_sk1 cko_sk1 cko_q VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcko_sk2 cko_s clock cko_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcko_sk3 cko_s clock_n cko_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmcko_sk4 cko_sk3 cko_q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xckodrv CKO cko_s VDD VSS sg13g2_inv_2

* mark the end of the first conversion
* The count steps inside tick 1 and stops at 2 by gating its clock, so the CMFB is
* refreshed on every tick for the 32 ticks after release, about 20 after bias start.
xdonen done_n conv1 VDD VSS sg13g2_inv_1
xconvclockn conv_clock_n state_b done_n VDD VSS sg13g2_nand2_1
xconvclock conv_clock conv_clock_n VDD VSS sg13g2_inv_1
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmconv0_tm conv_s0 conv_clock_n conv0_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv0_tmp conv_s0 conv_clock conv0_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmconv0_mn conv0_mb conv0_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv0_mp conv0_mb conv0_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmconv0_mk1 conv0_mk1 conv0_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv0_mk2 conv0_m conv_clock_n conv0_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv0_mk3 conv0_m conv_clock conv0_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv0_mk4 conv0_mk3 conv0_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmconv0_ts conv0_mb conv_clock conv_s0 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv0_tsp conv0_mb conv_clock_n conv_s0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmconv0_qrp conv0_qx run_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmconv0_qp conv0 conv_s0 conv0_qx VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmconv0_qn conv0 conv_s0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv0_qrn conv0 run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmconv0_sk1 conv0_sk1 conv0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv0_sk2 conv_s0 conv_clock conv0_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv0_sk3 conv_s0 conv_clock_n conv0_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv0_sk4 conv0_sk3 conv0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmconv1_tm conv_s1 conv0 conv1_m VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv1_tmp conv_s1 conv_s0 conv1_m VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmconv1_mp conv1_mb conv1_m VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmconv1_mrp conv1_mb run VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
xmconv1_mn conv1_mb conv1_m conv1_mx VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv1_mrn conv1_mx run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmconv1_mk1 conv1_mk1 conv1_mb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv1_mk2 conv1_m conv0 conv1_mk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv1_mk3 conv1_m conv_s0 conv1_mk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv1_mk4 conv1_mk3 conv1_mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Ron 0.83k.um (NMOS) and 2.2k.um (PMOS) at the rails, L=0.13 (ron_tt)
xmconv1_ts conv1_mb conv_s0 conv_s1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv1_tsp conv1_mb conv0 conv_s1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 329 uA/um (NMOS) and 128 uA/um (PMOS) at 1.08 V, L=0.13 (mos_tt)
xmconv1_qn conv1 conv_s1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmconv1_qp conv1 conv_s1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* 274 uA/um (NMOS) and 105 uA/um (PMOS) at 1.08 V, L=0.13 (mos_slow)
xmconv1_sk1 conv1_sk1 conv1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv1_sk2 conv_s1 conv_s0 conv1_sk1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv1_sk3 conv_s1 conv0 conv1_sk3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmconv1_sk4 conv1_sk3 conv1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdone done done_n VDD VSS sg13g2_inv_1

* request the CMFB refresh
xrefreshsel refresh_n count0 done_n gr_state done VDD VSS sg13g2_a22oi_1
xrefresh refresh refresh_n VDD VSS sg13g2_inv_1

* keep the phases apart
* Each phase waits for the driven outputs of the others, so every gap
* includes the full driver delay.
xselg0 gap0 state_a state_b P2 VDD VSS sg13g2_nor3_2
xselgr gr_x gr_state_n P1 P2 VDD VSS sg13g2_nor3_2
xsel1 p1_x state_a state_bn G0 GR VDD VSS sg13g2_nor4_2
xsel2 p2_x state_an state_b started_n GR VDD VSS sg13g2_nor4_2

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

* drive the comparator clocks
* Each latch clock waits for its top-plate phase to open before it rises.
xl1sel l1_x half P2EB state_an VDD VSS sg13g2_a21oi_1
xl1drv L1 l1_x state_b VDD VSS sg13g2_nor2_2
xl2sel l2_x half P1EB state_a VDD VSS sg13g2_a21oi_1
xl2drv L2 l2_x state_bn VDD VSS sg13g2_nor2_2

* drive the CMFB refresh
xcrdrv CR refresh_n CRB VDD VSS sg13g2_nor2_2
xcrbdrv CRB refresh CR VDD VSS sg13g2_nor2_2

.ends clkgen
