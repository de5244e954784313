* StrongARM comparator with held decision

.subckt strongarm INP INN REFP REFN CK QP QN VDD VSS

* compare signal and threshold
* The input devices sit on VSS and keep their channels through precharge and hold, so the
* clock edge does not draw their channel charge from the inputs. Long devices keep the
* 0.33 V outer taps above threshold, which holds down the common-mode shift there.
* The threshold pair sums its current into the opposite branches, so the decision point is
* INP - INN = REFP - REFN.
xm1 dn INP VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ Vth 0.30 V, 0.88 uA/um at 0.34 V, L=1, slow (mos_slow)
xm2 dp INN VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ Vth 0.30 V, 0.88 uA/um at 0.34 V, L=1, slow (mos_slow)
xm3 dp REFP VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ Vth 0.30 V, 0.88 uA/um at 0.34 V, L=1, slow (mos_slow)
xm4 dn REFN VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ Vth 0.30 V, 0.88 uA/um at 0.34 V, L=1, slow (mos_slow)

* connect the latch to the input devices while CK is high
xms1 sn CK dn VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ Ron 0.85k.um at 0 V, L=0.13, slow (ron_slow)
xms2 sp CK dp VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ Ron 0.85k.um at 0 V, L=0.13, slow (ron_slow)

* regenerate and hold
xm5 ln lp sn VSS sg13_lv_nmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.44 V at L=0.18, slow (mos_slow)
xm6 lp ln sp VSS sg13_lv_nmos w=2u l=0.18u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ Vth 0.44 V at L=0.18, slow (mos_slow)
xm7 ln lp VDD VDD sg13_lv_pmos w=2.5u l=0.18u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ Vth 0.48 V at L=0.18, slow (mos_slow)
xm8 lp ln VDD VDD sg13_lv_pmos w=2.5u l=0.18u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ Vth 0.48 V at L=0.18, slow (mos_slow)

* precharge the latch while CK is low
xm9 ln CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)
xm10 lp CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ Ron 2.4k.um at 1.08 V, L=0.13, slow (ron_slow)

* wire loads of the latch
* Without them the 21 latches that L1 fires together regenerate faster than any
* time step, and the simulator stops with 'timestep too small'.
xwln ln VSS cparasitic c=2f
xwlp lp VSS cparasitic c=2f
xwsn sn VSS cparasitic c=1f
xwsp sp VSS cparasitic c=1f

* drive the outputs, low while precharging
xip QP ln VDD VSS sg13g2_inv_1
xin QN lp VDD VSS sg13g2_inv_1

.ends strongarm
