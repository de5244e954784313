* Bootstrapped sampling gate
* G is VIN + VDD while CK is high and VSS while CK is low; it drives the gates of the
* NMOS sampling switches, which sit with their capacitors in the mdac.
.subckt bootsw VIN G CK CKB VDD VSS cb=12.9u

* boost capacitor, 250 fF against about 30 fF of switch gates (G near VIN + 0.89 VDD)
xcb bt bb cap_cmim w={cb} l={cb}

* discharge bottom plate while off
xmbot bb CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Ron 0.83k.um at 1.08 V drive (ron_tt, L=0.13)

* recharge top plate to VDD while off; gate on G, well on the boosted node
xmchg VDD G bt bt sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Ron 4.4k.um at VSG 0.8 (ron_tt, L=0.13)

* pass the boosted node to G
xmpass bt p G bt sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 2.2k.um at VSG 1.0 (ron_tt, L=0.13); charges about 40 fF in under 0.3 ns

* hold the pass gate at VDD while off, from the supply through CK and G
* The CK device lets go as CK rises, so nothing feeds the floating bottom plate
* while xmpon starts the pass gate. The G device keeps the pass gate on at the
* turn-off until G has fallen with the top plate, and then lifts it from VDD, not
* from the sagging top plate.
xmoffck pm CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmoffg p G pm VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start the pass gate from the discharged bottom plate, then let it follow the input
xmpon p CK bb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmptrack p G bb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tie the bottom plate to the input while on
xmin VIN G bb VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.42k at VGS near VDD (ron_tt, L=0.13, W=2)

* discharge G while off; the gate-at-VDD device keeps the lower one under VDD
xmprot G VDD n1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmdis n1 CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
xwg G VSS cparasitic c=5f
xwbt bt VSS cparasitic c=3f
.ends bootsw
