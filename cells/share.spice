* OTA steering between the stages
* XP is the OTA input that raises OUTP; each stage's P summing node goes to XM, so its
* P feedback capacitor closes the loop from OUTP.
.subckt share XP XM OUTP OUTN S1P S1N F1P F1N S2P S2N F2P F2N P1 P1B P2 P2B GR GRB VDD VSS

* summing nodes to the OTA inputs near 0.25 V
* Ron 1.7k.um at 0.24 V (ron_tt), 2.2k.um (ron_slow): W=4 gives 0.55k
xms1p S1P P1 XM VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.68u
xms1n S1N P1 XP VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.68u
xms2p S2P P2 XM VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.68u
xms2n S2N P2 XP VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.68u

* feedback plates to the OTA outputs, 0.3 to 0.8 V
* transmission gate at L=0.5: 16k.um at 0.56 V, slow (ron_slow); W=8 gives 2k
xmf1pn F1P P1 OUTP VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf1pp F1P P1B OUTP VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf1nn F1N P1 OUTN VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf1np F1N P1B OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf2pn F2P P2 OUTP VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf2pp F2P P2B OUTP VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf2nn F2N P2 OUTN VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u
xmf2np F2N P2B OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=1.76p ad=1.36p ps=11.5u pd=9.36u

* OTA reset in both gaps: inputs and outputs shorted
xmri XP GR XM VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmron OUTP GR OUTN VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.68u
xmrop OUTP GRB OUTN VDD sg13_lv_pmos w=4u l=0.5u ng=2 as=0.88p ad=0.68p ps=6.2u pd=4.68u

* wire loads, the stages sit either side of the OTA
xwxp XP VSS cparasitic c=10f
xwxm XM VSS cparasitic c=10f
xwoutp OUTP VSS cparasitic c=10f
xwoutn OUTN VSS cparasitic c=10f
.ends share
