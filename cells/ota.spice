* Folded-cascode OTA
.subckt ota INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS

* tail
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmtail TAIL VBP VDD VDD sg13_lv_pmos w=105u l=0.5u ng=14 as=22.2p ad=19.95p ps=125.9u pd=110.3u

* input pair
* gm/ID 16 at L=0.35, tt (mos_tt)
xminp FOLDN INP TAIL TAIL sg13_lv_pmos w=56u l=0.35u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u
* gm/ID 16 at L=0.35, tt (mos_tt)
xminn FOLDP INN TAIL TAIL sg13_lv_pmos w=56u l=0.35u ng=8 as=12.74p ad=10.64p ps=73.64u pd=59.04u

* folding sinks
* gm/ID 15 at L=2, tt (mos_tt)
xmsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=50.1u l=2u ng=8 as=11.4p ad=9.519p ps=66.27u pd=53.14u
* gm/ID 15 at L=2, tt (mos_tt)
xmsinkn FOLDN VBN VSS VSS sg13_lv_nmos w=50.1u l=2u ng=8 as=11.4p ad=9.519p ps=66.27u pd=53.14u

* common-mode control
* gm/ID 15 at L=1, tt (mos_tt)
xmctrlp FOLDP CMC VSS VSS sg13_lv_nmos w=21u l=1u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u
* gm/ID 15 at L=1, tt (mos_tt)
xmctrln FOLDN CMC VSS VSS sg13_lv_nmos w=21u l=1u ng=4 as=5.565p ad=3.99p ps=33.62u pd=22.52u

* NMOS cascodes
* gm/ID 15 at L=1, tt (mos_tt)
xmncascp OUTP VBNC FOLDP VSS sg13_lv_nmos w=16.5u l=1u ng=4 as=4.373p ad=3.135p ps=26.87u pd=18.02u
* gm/ID 15 at L=1, tt (mos_tt)
xmncascn OUTN VBNC FOLDN VSS sg13_lv_nmos w=16.5u l=1u ng=4 as=4.373p ad=3.135p ps=26.87u pd=18.02u

* PMOS loads
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmloadp SRCP VBP VDD VDD sg13_lv_pmos w=27u l=0.5u ng=4 as=7.155p ad=5.13p ps=42.62u pd=28.52u
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmloadn SRCN VBP VDD VDD sg13_lv_pmos w=27u l=0.5u ng=4 as=7.155p ad=5.13p ps=42.62u pd=28.52u

* PMOS cascodes
* gm/ID 15 at L=0.25, tt (mos_tt)
xmpcascp OUTP VBPC SRCP VDD sg13_lv_pmos w=38u l=0.25u ng=6 as=9.12p ad=7.22p ps=53.55u pd=40.28u
* gm/ID 15 at L=0.25, tt (mos_tt)
xmpcascn OUTN VBPC SRCN VDD sg13_lv_pmos w=38u l=0.25u ng=6 as=9.12p ad=7.22p ps=53.55u pd=40.28u

.ends ota
