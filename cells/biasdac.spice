* Constant-gm bias with current DAC
.subckt biasdac EN B2 B1 B0 VBP VBPC VBN VBNC VREF ENB VDD VSS

* enable inverter
xmenp ENB EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmenn ENB EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* constant-gm core
* gm/ID 17 at L=1, tt (mos_tt)
xmcorep1 NB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 17 at L=1, tt (mos_tt)
xmcorep2 PB PB VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmcoren1 NB NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 22 at L=1, tt (mos_tt)
xmcoren2 PB NB RS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xrcore RS VSS VSS rppd w=0.5u l=40u

* start-up
* Keep the pull-up weak, so the NB sense device wins at every corner.
xmstartp SU ENB VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmstartn SU NB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmstartoff SU ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmstart PB SU VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps
xmpdpb PB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdnb NB ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdvbp VBP EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdvbn VBN ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdvref VREF ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdvbpc VBPC EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpdvbnc VBNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* current DAC, one unit per switch
* gm/ID 18 at L=1, tt (mos_tt)
xmdac0 VBP NB DS0 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw0 DS0 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac1 VBP NB DS1 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw1 DS1 B0 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac2 VBP NB DS2 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw2 DS2 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac3 VBP NB DS3 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw3 DS3 B1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac4 VBP NB DS4 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw4 DS4 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac5 VBP NB DS5 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw5 DS5 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac6 VBP NB DS6 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw6 DS6 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* gm/ID 18 at L=1, tt (mos_tt)
xmdac7 VBP NB DS7 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Ron 0.83k.um at 0 V, L=0.13 (ron_tt)
xmdacsw7 DS7 B2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascoded PMOS diode
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmrefp RP VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* gm/ID 15 at L=0.25, tt (mos_tt)
xmrefpc VBP VBPC RP VDD sg13_lv_pmos w=22.52u l=0.25u ng=4 as=5.968p ad=4.279p ps=35.9u pd=24.04u

* VBN branch
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmbnp BN1 VBP VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* gm/ID 15 at L=0.25, tt (mos_tt)
xmbnpc VBN VBPC BN1 VDD sg13_lv_pmos w=22.52u l=0.25u ng=4 as=5.968p ad=4.279p ps=35.9u pd=24.04u
* gm/ID 15 at L=1, tt (mos_tt)
xmbnc VBN VBNC BN2 VSS sg13_lv_nmos w=9.78u l=1u ng=2 as=3.325p ad=1.858p ps=20.92u pd=10.54u
* gm/ID 15 at L=2, tt (mos_tt)
xmbnr BN2 VBN VSS VSS sg13_lv_nmos w=19.8u l=2u ng=4 as=5.247p ad=3.762p ps=31.82u pd=21.32u

* CMFB reference branch, a replica of the control devices
* The replica is one finger of a control device at the same current density, because a
* narrower finger shifts its threshold and the output common mode with it. Its cascode
* holds BR2 near the folding nodes, which the boost amplifiers keep at VFR.
* load and cascode at 0.82 of one side's load current, gm/ID 13.5 at L=0.5, tt (mos_tt)
xmbrp BR1 VBP VDD VDD sg13_lv_pmos w=22.2u l=0.5u ng=4 as=5.883p ad=4.218p ps=35.42u pd=23.72u
* gm/ID 15 at L=0.25, tt (mos_tt)
xmbrpc VREF VBPC BR1 VDD sg13_lv_pmos w=31.2u l=0.25u ng=4 as=8.268p ad=5.928p ps=48.92u pd=32.72u
* gm/ID 11.3 at L=1, 4.3 uA/um, tt (mos_tt)
xmbrc VREF VBNC BR2 VSS sg13_lv_nmos w=5.6u l=1u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
* gm/ID 13 at L=0.5, 4.8 uA/um, tt (mos_tt)
xmbrr BR2 VREF VSS VSS sg13_lv_nmos w=5.25u l=0.5u ng=1 as=1.785p ad=1.785p ps=11.18u pd=11.18u

* VBNC branch
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmbcp BC1 VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 15 at L=0.25, tt (mos_tt)
xmbcpc VBNC VBPC BC1 VDD sg13_lv_pmos w=5.63u l=0.25u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u
* gm/ID 15 at L=1, tt (mos_tt)
xmbcd VBNC VBNC BC2 VSS sg13_lv_nmos w=2.44u l=1u ng=1 as=0.8296p ad=0.8296p ps=5.56u pd=5.56u
* Triode device sets the folding nodes near 0.2 V.
xmbct BC2 VBNC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VBPC branch
* Feed this branch from the core, not from VBN, to avoid a zero-current state of the
* cascode biases on a slow supply ramp (VBPC high holds VBN and VBNC off).
* gm/ID 18 at L=1, tt (mos_tt)
xmbpn VBPC NB VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 15 at L=0.25, tt (mos_tt)
xmbpd VBPC VBPC BP2 VDD sg13_lv_pmos w=5.63u l=0.25u ng=1 as=1.914p ad=1.914p ps=11.94u pd=11.94u
* Triode device sets the PMOS load drains near VDD - 0.2 V.
xmbpt BP2 VBPC VDD VDD sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends biasdac
