* Switched-capacitor CMFB
.subckt cmfb OUTP OUTN CMC VCM VREF CR CRB ENB VDD VSS

* sense caps
xcsensep OUTP CMC cap_cmim w=8.2u l=8.2u
xcsensen OUTN CMC cap_cmim w=8.2u l=8.2u

* refresh caps
xcrefreshp TOPP BOTP cap_cmim w=4.1u l=4.1u
xcrefreshn TOPN BOTN cap_cmim w=4.1u l=4.1u

* precharge while CRB is high
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmpretoppn TOPP CRB VCM VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpretoppp TOPP CR VCM VDD sg13_lv_pmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 2.8k.um at 0.32 V, L=0.35 (ron_slow)
xmprebotp BOTP CRB VREF VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmpretopnn TOPN CRB VCM VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpretopnp TOPN CR VCM VDD sg13_lv_pmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 2.8k.um at 0.32 V, L=0.35 (ron_slow)
xmprebotn BOTN CRB VREF VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* share with the sense caps while CR is high
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmsharetoppn TOPP CR OUTP VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsharetoppp TOPP CRB OUTP VDD sg13_lv_pmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 2.8k.um at 0.32 V, L=0.35 (ron_slow)
xmsharebotp BOTP CR CMC VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmsharetopnn TOPN CR OUTN VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsharetopnp TOPN CRB OUTN VDD sg13_lv_pmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 2.8k.um at 0.32 V, L=0.35 (ron_slow)
xmsharebotn BOTN CR CMC VSS sg13_lv_nmos w=0.5u l=0.35u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamp
* Use a stack of short devices, whose higher Vth keeps the droop of CMC between
* refreshes small at 85 C (Ioff 3.7 nA/um at L=0.13 against 23 nA/um at L=1, mos_fast).
xmclamp1 CMC ENB CLAMP VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmclamp2 CLAMP ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends cmfb
