* Non-overlapping clock generator
.subckt clkgen CLK EN D2 D1 D0 CKO P1 P1B P1E P1EB P2 P2B P2E P2EB G0 G0B GR GRB L1 L2 CR CRB VDD VSS

* gate the clock at the pin
* EN sits on the bottom NMOS, so a parked gate only toggles its CLK input
xgate clock_n CLK EN VDD VSS sg13g2_nand2_1
xclock clock clock_n VDD VSS sg13g2_inv_4
xclockfall clock_fall clock VDD VSS sg13g2_inv_1

* synchronise the enable
xsync1 sync1 sync1_n clock VDD EN VDD VSS dffr
xsync2 run run_n clock sync1 EN VDD VSS dffr

* count ticks
* The flops hold the inverted tick number, so reset parks the count at tick 31
* and the first clock after release starts tick 0.
xcount0 count_n0 tick0 clock tick0 run VDD VSS dffr
xcount1 count_n1 tick1 clock next_n1 run VDD VSS dffr
xcount2 count_n2 tick2 clock next_n2 run VDD VSS dffr
xcount3 count_n3 tick3 clock next_n3 run VDD VSS dffr
xcount4 count_n4 tick4 clock next_n4 run VDD VSS dffr
xcarry1 carry1 count_n0 count_n1 VDD VSS sg13g2_nor2_1
xcarry2 carry2 count_n0 count_n1 count_n2 VDD VSS sg13g2_nor3_1
xcarry3 carry3 count_n0 count_n1 count_n2 count_n3 VDD VSS sg13g2_nor4_1
xnext1 next_n1 count_n1 count_n0 VDD VSS sg13g2_xnor2_1
xnext2 next_n2 tick2 carry1 VDD VSS sg13g2_xnor2_1
xnext3 next_n3 tick3 carry2 VDD VSS sg13g2_xnor2_1
xnext4 next_n4 tick4 carry3 VDD VSS sg13g2_xnor2_1
xlast last tick4 carry3 VDD VSS sg13g2_and2_1
xlastn last_n tick4 carry3 VDD VSS sg13g2_nand2_1

* register the duty code at tick 0
xduty0 duty0 duty_n0 count_n4 D0 run VDD VSS dffr
xduty1 duty1 duty_n1 count_n4 D1 run VDD VSS dffr
xduty2 duty2 duty_n2 count_n4 D2 run VDD VSS dffr

* decode tick 15+D
xzero zero duty0 duty1 duty2 VDD VSS sg13g2_nor3_1
xborrow borrow duty0 duty1 VDD VSS sg13g2_nor2_1
xend1 end1 duty1 duty0 VDD VSS sg13g2_xnor2_1
xend2 end2 duty2 borrow VDD VSS sg13g2_xor2_1
xmatch0 match0 tick0 duty0 VDD VSS sg13g2_xor2_1
xmatch1 match1 tick1 end1 VDD VSS sg13g2_xnor2_1
xmatch2 match2 tick2 end2 VDD VSS sg13g2_xnor2_1
xmatch3 match3 tick3 zero VDD VSS sg13g2_xnor2_1
xmatch4 match4 tick4 zero VDD VSS sg13g2_xor2_1
xmatchlow match_low match0 match1 match2 VDD VSS sg13g2_nand3_1
xmatchhigh match_high match3 match4 VDD VSS sg13g2_nand2_1
xphaseend phase_end match_low match_high VDD VSS sg13g2_nor2_1
xphaseendn phase_end_n match_low match_high VDD VSS sg13g2_or2_1

* request the phases on the rising edge
xgap0 gap0 gap0_n clock last run VDD VSS dffr
xgap1 gap1 gap1_n clock phase_end run VDD VSS dffr
xphase1next phase1_next phase1 phase_end_n gap0 VDD VSS sg13g2_a21o_1
xphase1 phase1 phase1_n clock phase1_next run VDD VSS dffr
xphase2next phase2_next phase2 last_n gap1 VDD VSS sg13g2_a21o_1
xphase2 phase2 phase2_n clock phase2_next run VDD VSS dffr
xgrrequest gr_request_n gap0 gap1 VDD VSS sg13g2_nor2_1

* time the half-tick edges on the falling edge
xhalflast half_last half_last_n clock_fall last run VDD VSS dffr
xhalfend half_end half_end_n clock_fall phase_end run VDD VSS dffr

* drive the conversion clock
xckonext cko_next next_n4 next_n3 VDD VSS sg13g2_xor2_1
xcko cko_q cko_qn clock cko_next run VDD VSS dffr
xckobuf CKO cko_q VDD VSS sg13g2_buf_2

* count the first eight conversions
xconv0 conv0 conv0_n count_n4 conv0_n run VDD VSS dffr
xconv1 conv1 conv1_n conv0_n conv1_n run VDD VSS dffr
xconv2 conv2 conv2_n conv1_n conv2_n run VDD VSS dffr
xwrap wrap wrap_n conv2_n VDD run VDD VSS dffr
xdone done done_n count_n4 wrap run VDD VSS dffr

* request the CMFB refresh
xcrgap cr_gap last phase_end VDD VSS sg13g2_or2_1
xcrnext cr_next tick0 cr_gap done VDD VSS sg13g2_mux2_1
xcr cr_q cr_qn clock cr_next run VDD VSS dffr

* keep the phases apart
* Each phase waits for the driven outputs of the others, so every gap
* includes the full driver delay.
xsel1 p1_x phase1_n P2 GR G0 VDD VSS sg13g2_nor4_1
xsel2 p2_x phase2_n P1 GR G0 VDD VSS sg13g2_nor4_1
xselg0 g0_x gap0_n P1 P2 VDD VSS sg13g2_nor3_1
xselgr gr_x gr_request_n P1 P2 VDD VSS sg13g2_nor3_1

* drive phi1
* The complement runs through an always-on pass gate in place of the
* inverter of the true path, so both edges of a pair line up.
xp1buf p1_s p1_x VDD VSS sg13g2_buf_2
xp1inv p1_b p1_s VDD VSS sg13g2_inv_2
xp1drv P1 p1_b VDD VSS sg13g2_inv_8
* Ron 832 ohm.um at 0 V, L=0.13 (ron_tt)
xmp1n p1_s VDD p1_d VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Ron 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp1p p1_s VSS p1_d VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xp1bdrv P1B p1_d VDD VSS sg13g2_inv_8

* drive phi2
xp2buf p2_s p2_x VDD VSS sg13g2_buf_2
xp2inv p2_b p2_s VDD VSS sg13g2_inv_2
xp2drv P2 p2_b VDD VSS sg13g2_inv_8
* Ron 832 ohm.um at 0 V, L=0.13 (ron_tt)
xmp2n p2_s VDD p2_d VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* Ron 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp2p p2_s VSS p2_d VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xp2bdrv P2B p2_d VDD VSS sg13g2_inv_8

* drive early phi1
xp1esel p1e_x p1_b half_end VDD VSS sg13g2_nor2_1
xp1ebuf p1e_s p1e_x VDD VSS sg13g2_buf_1
xp1einv p1e_b p1e_s VDD VSS sg13g2_inv_1
xp1edrv P1E p1e_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V, L=0.13 (ron_tt)
xmp1en p1e_s VDD p1e_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp1ep p1e_s VSS p1e_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp1ebdrv P1EB p1e_d VDD VSS sg13g2_inv_4

* drive early phi2
xp2esel p2e_x p2_b half_last VDD VSS sg13g2_nor2_1
xp2ebuf p2e_s p2e_x VDD VSS sg13g2_buf_1
xp2einv p2e_b p2e_s VDD VSS sg13g2_inv_1
xp2edrv P2E p2e_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V, L=0.13 (ron_tt)
xmp2en p2e_s VDD p2e_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmp2ep p2e_s VSS p2e_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xp2ebdrv P2EB p2e_d VDD VSS sg13g2_inv_4

* drive the bottom-plate short
xg0buf g0_s g0_x VDD VSS sg13g2_buf_1
xg0inv g0_b g0_s VDD VSS sg13g2_inv_1
xg0drv G0 g0_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V, L=0.13 (ron_tt)
xmg0n g0_s VDD g0_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmg0p g0_s VSS g0_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xg0bdrv G0B g0_d VDD VSS sg13g2_inv_4

* drive the OTA reset
xgrbuf gr_s gr_x VDD VSS sg13g2_buf_1
xgrinv gr_b gr_s VDD VSS sg13g2_inv_1
xgrdrv GR gr_b VDD VSS sg13g2_inv_4
* Ron 832 ohm.um at 0 V, L=0.13 (ron_tt)
xmgrn gr_s VDD gr_d VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
* Ron 2.19k ohm.um at 1.08 V, L=0.13 (ron_tt)
xmgrp gr_s VSS gr_d VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xgrbdrv GRB gr_d VDD VSS sg13g2_inv_4

* drive the comparator clocks
* Each latch clock waits for its top-plate phase to open before it rises.
xl1sel l1_n half_last P2EB gap0 VDD VSS sg13g2_a21oi_1
xl1drv L1 l1_n VDD VSS sg13g2_inv_4
xl2sel l2_n half_end P1EB gap1 VDD VSS sg13g2_a21oi_1
xl2drv L2 l2_n VDD VSS sg13g2_inv_2

* drive the CMFB refresh
xcrsel cr_x cr_qn CRB VDD VSS sg13g2_nor2_1
xcrbsel crb_x cr_q CR VDD VSS sg13g2_nor2_1
xcrdrv CR cr_x VDD VSS sg13g2_buf_2
xcrbdrv CRB crb_x VDD VSS sg13g2_buf_2

.ends clkgen
