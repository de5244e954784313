* Switched-capacitor CMFB
.subckt cmfb OUTP OUTN CMC VCM VREF CR CRB ENB VDD VSS

* sense caps
xcsensep OUTP CMC cap_cmim w=8.2u l=8.2u
xcsensen OUTN CMC cap_cmim w=8.2u l=8.2u

* refresh caps
* As large as the sense caps, so one refresh removes about half the error and the wake
* from a 0.45 V error fits its 0.2 us.
xcrefreshp TOPP BOTP cap_cmim w=8.2u l=8.2u
xcrefreshn TOPN BOTN cap_cmim w=8.2u l=8.2u

* precharge while CRB is high
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmpretoppn TOPP CRB VCM VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpretoppp TOPP CR VCM VDD sg13_lv_pmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* Ron 4.2k.um at 0.40 V, L=0.35 (ron_slow)
xmprebotp BOTP CRB VREF VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmpretopnn TOPN CRB VCM VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpretopnp TOPN CR VCM VDD sg13_lv_pmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* Ron 4.2k.um at 0.40 V, L=0.35 (ron_slow)
xmprebotn BOTN CRB VREF VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* share with the sense caps while CR is high
* The top plates open on their NMOS first, while the PMOS still holds them on the
* outputs, so only the control-side switches inject into CMC.
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmsharetoppn TOPP CR OUTP VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsharetoppp TOPP CRB OUTP VDD sg13_lv_pmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* Ron 4.2k.um at 0.40 V, L=0.35 (ron_slow)
xmsharebotp BOTP CR CMC VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Ron 18.5k.um at 0.56 V, L=0.35 (ron_slow)
xmsharetopnn TOPN CR OUTN VSS sg13_lv_nmos w=0.3u l=0.35u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmsharetopnp TOPN CRB OUTN VDD sg13_lv_pmos w=6u l=0.35u ng=1 as=2.04p ad=2.04p ps=12.7u pd=12.7u
* Ron 4.2k.um at 0.40 V, L=0.35 (ron_slow)
xmsharebotn BOTN CR CMC VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cancel the control-side charge
* The control gates make CMC a storage node, so every femtocoulomb left on it moves the
* output common mode by about 5 mV. This device takes back the half channels that the two
* share switches release when CR falls, and returns them when CR rises.
xmdummy CMC CRB CMC VSS sg13_lv_nmos w=0.6u l=0.25u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* power-down clamp
* Ioff 3.7 nA/um at L=0.13, fast (mos_fast): 1.1 nA drops 0.3 mV between refreshes
xmclamp CMC ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

.ends cmfb
