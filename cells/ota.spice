* Folded-cascode OTA
.subckt ota INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS

* tail
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmtail TAIL VBP VDD VDD sg13_lv_pmos w=105u l=0.5u ng=14 as=22.2p ad=19.95p ps=125.9u pd=110.3u

* input pair
* Keep L at 0.25 um: the gate capacitance loads the summing node and lowers the feedback factor.
* gm/ID 15.3 at L=0.25, tt (mos_tt)
xminp FOLDN INP TAIL TAIL sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* gm/ID 15.3 at L=0.25, tt (mos_tt)
xminn FOLDP INN TAIL TAIL sg13_lv_pmos w=40u l=0.25u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* folding sinks
* gm/ID 15 at L=2, tt (mos_tt)
xmsinkp FOLDP VBN VSS VSS sg13_lv_nmos w=50.1u l=2u ng=8 as=11.4p ad=9.519p ps=66.27u pd=53.14u
* gm/ID 15 at L=2, tt (mos_tt)
xmsinkn FOLDN VBN VSS VSS sg13_lv_nmos w=50.1u l=2u ng=8 as=11.4p ad=9.519p ps=66.27u pd=53.14u

* common-mode control
* Keep L at 0.5 um. The gate capacitance shares CMC with the sense caps, and every
* change of the needed gate voltage moves the output common mode by (1 + Cg/2Cs) times
* that change; at L = 1 um the factor was 2.6.
* gm/ID 13 at L=0.5, tt (mos_tt)
xmctrlp FOLDP CMC VSS VSS sg13_lv_nmos w=10.5u l=0.5u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u
* gm/ID 13 at L=0.5, tt (mos_tt)
xmctrln FOLDN CMC VSS VSS sg13_lv_nmos w=10.5u l=0.5u ng=2 as=3.57p ad=1.995p ps=22.36u pd=11.26u

* NMOS cascodes, gates driven by the boost amplifiers
* Wide for a low VGS, so the boost input pair keeps about 0.15 V of VDS.
* gm/ID 18.5 at L=1, tt (mos_tt)
xmncascp OUTP GNP FOLDP VSS sg13_lv_nmos w=30u l=1u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* gm/ID 18.5 at L=1, tt (mos_tt)
xmncascn OUTN GNN FOLDN VSS sg13_lv_nmos w=30u l=1u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u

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

* cascode gain boost, one amplifier a side
* Each holds its folding node at VFR, so the NMOS side no longer limits the gain and the
* folding node sits low enough for a 0.30 V output.
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmboosttailp BTP VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 16 at L=0.18, tt (mos_tt)
xmboostinp GNP FOLDP BTP BTP sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmboostrefp BDP VFR BTP BTP sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gm/ID 13.5 at L=2, tt (mos_tt)
xmboostdiodep BDP BDP VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboostmirrorp GNP BDP VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* gm/ID 13.5 at L=0.5, tt (mos_tt)
xmboosttailn BTN VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* gm/ID 16 at L=0.18, tt (mos_tt)
xmboostinn GNN FOLDN BTN BTN sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmboostrefn BDN VFR BTN BTN sg13_lv_pmos w=3u l=0.18u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* gm/ID 13.5 at L=2, tt (mos_tt)
xmboostdioden BDN BDN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmboostmirrorn GNN BDN VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* folding-node reference
* A sink replica under a narrow follower from VBNC puts VFR about 0.1 V below the folding
* node that VBNC alone would give (0.08, 0.12 and 0.17 V at slow, tt and fast).
* gm/ID 15 at L=2, tt (mos_tt)
xmvfrsink VFR VBN VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* gm/ID 9 at L=1, tt (mos_tt)
xmvfrfollower VDD VBNC VFR VSS sg13_lv_nmos w=0.6u l=1u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends ota
