* StrongARM comparator

.subckt strongarm INP INN REFP REFN CK QP QN VDD VSS

* clocked tail
xmt tail CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ triode switch, Ron small against input pair

* signal and threshold pairs
xm1 dn INP tail VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ input pair
xm2 dp INN tail VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ input pair
xm3 dp REFP tail VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ input pair
xm4 dn REFN tail VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ input pair

* cross-coupled latch
xm5 ln lp dn VSS sg13_lv_nmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 lp ln dp VSS sg13_lv_nmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm7 ln lp VDD VDD sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xm8 lp ln VDD VDD sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* precharge
xm9 ln CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 lp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm11 dn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 dp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* buffer the latch nodes
xip sn ln VDD VSS sg13g2_inv_1
xin sp lp VDD VSS sg13g2_inv_1

* set-reset output stage
xm13 QP ln VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm14 QP sp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm15 QN lp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm16 QN sn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* weak keeper
xm17 QP QN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm18 QP QN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm19 QN QP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xm20 QN QP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends strongarm
