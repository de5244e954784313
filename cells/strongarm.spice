* StrongARM comparator

.subckt strongarm INP INN REFP REFN CK QP QN VDD VSS

* switch the tail
xmt tail CK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Ron 0.85k.um at 0 V, L=0.13, slow (ron_slow)

* compare signal and threshold
* The threshold pair sums its current into the opposite branches, so the decision point is
* INP - INN = REFP - REFN. Input and tap levels coincide at the threshold, which keeps it exact.
xm1 dn INP tail VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.37 V, gm/ID 9.5 at 0.56 V, L=0.35, slow (mos_slow)
xm2 dp INN tail VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.37 V, gm/ID 9.5 at 0.56 V, L=0.35, slow (mos_slow)
xm3 dp REFP tail VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.37 V, gm/ID 9.5 at 0.56 V, L=0.35, slow (mos_slow)
xm4 dn REFN tail VSS sg13_lv_nmos w=2u l=0.35u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.37 V, gm/ID 9.5 at 0.56 V, L=0.35, slow (mos_slow)

* regenerate
xm5 ln lp dn VSS sg13_lv_nmos w=1.5u l=0.18u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ Vth 0.44 V at L=0.18, slow (mos_slow)
xm6 lp ln dp VSS sg13_lv_nmos w=1.5u l=0.18u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ Vth 0.44 V at L=0.18, slow (mos_slow)
xm7 ln lp VDD VDD sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.48 V at L=0.18, slow (mos_slow)
xm8 lp ln VDD VDD sg13_lv_pmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.48 V at L=0.18, slow (mos_slow)

* precharge
xm9 ln CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)
xm10 lp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)
xm11 dn CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)
xm12 dp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)

* buffer the latch nodes
* Inverters give both latch nodes the same load whatever the stored decision, so the
* comparator keeps no memory of the previous cycle.
xip sn ln VDD VSS sg13g2_inv_1
xin sp lp VDD VSS sg13g2_inv_1

* set and reset the outputs
xm13 QP ln VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)
xm14 QP sp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Ron 0.85k.um at 0 V, L=0.13, slow (ron_slow)
xm15 QN lp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)
xm16 QN sn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ Ron 0.85k.um at 0 V, L=0.13, slow (ron_slow)

* hold the decision weakly
xm17 QP QN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 36 uA/um at 1.08 V, L=0.5, slow (mos_slow)
xm18 QP QN VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 203 uA/um at 1.08 V, L=0.5, slow (mos_slow)
xm19 QN QP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 36 uA/um at 1.08 V, L=0.5, slow (mos_slow)
xm20 QN QP VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ 203 uA/um at 1.08 V, L=0.5, slow (mos_slow)

.ends strongarm
