* 2.5-bit MDAC
* Eight half-units a side sample the input on their bottom plates and then form the DAC;
* units 1 and 8 are fixed at +VR and -VR, units 2 to 7 follow the thermometer code.
.subckt mdac IP IN GP GN SP SN FP FN VCMI VCM VREFP VREFN T1 T2 T3 T4 T5 T6 N1 N2 N3 N4 N5 N6
+ F FT1 FT2 FT3 FT4 FT5 FT6 PA PAB PS PSB PT G0 G0B VDD VSS cu=5.11u cf=7.075u

* feedback capacitors, Cs/Cf = 4.2 with area and edge terms (1.5 fF/um2, 0.04 fF/um)
xcfp SP FP cap_cmim w={cf} l={cf}
xcfn SN FN cap_cmim w={cf} l={cf}

* unit capacitors, top plate on the summing node
xcp1 SP bp1 cap_cmim w={cu} l={cu}
xcn1 SN bn1 cap_cmim w={cu} l={cu}
xcp2 SP bp2 cap_cmim w={cu} l={cu}
xcn2 SN bn2 cap_cmim w={cu} l={cu}
xcp3 SP bp3 cap_cmim w={cu} l={cu}
xcn3 SN bn3 cap_cmim w={cu} l={cu}
xcp4 SP bp4 cap_cmim w={cu} l={cu}
xcn4 SN bn4 cap_cmim w={cu} l={cu}
xcp5 SP bp5 cap_cmim w={cu} l={cu}
xcn5 SN bn5 cap_cmim w={cu} l={cu}
xcp6 SP bp6 cap_cmim w={cu} l={cu}
xcn6 SN bn6 cap_cmim w={cu} l={cu}
xcp7 SP bp7 cap_cmim w={cu} l={cu}
xcn7 SN bn7 cap_cmim w={cu} l={cu}
xcp8 SP bp8 cap_cmim w={cu} l={cu}
xcn8 SN bn8 cap_cmim w={cu} l={cu}

* bottom-plate sampling switches on the bootstrapped gates
* Ron 0.83k.um at VGS 1.08 (ron_tt, L=0.13): 0.8k with 40 fF is 35 ps
xmsp1 IP GP bp1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn1 IN GN bn1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp2 IP GP bp2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn2 IN GN bn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp3 IP GP bp3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn3 IN GN bn3 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp4 IP GP bp4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn4 IN GN bn4 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp5 IP GP bp5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn5 IN GN bn5 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp6 IP GP bp6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn6 IN GN bn6 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp7 IP GP bp7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn7 IN GN bn7 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsp8 IP GP bp8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsn8 IN GN bn8 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plates to VCMI while sampling
* Ron 1.7k.um at 0.24 V (ron_tt, L=0.13); 0.85k with 400 fF is 0.34 ns
xmtp SP PT VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmtn SN PT VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* feedback capacitor plates to VCM while sampling
* mid-rail gate at L=0.5: 16k.um at 0.56 V, slow (ron_slow), so W=2 gives 0.6 ns with 76 fF
xmfnp FP PS VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfpp FP PSB VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfnn FN PS VCM VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmfpn FN PSB VCM VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* differential bottom-plate short in the gap before sampling
xmzn1 bp1 G0 bn1 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp1 bp1 G0B bn1 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn2 bp2 G0 bn2 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp2 bp2 G0B bn2 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn3 bp3 G0 bn3 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp3 bp3 G0B bn3 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn4 bp4 G0 bn4 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp4 bp4 G0B bn4 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn5 bp5 G0 bn5 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp5 bp5 G0B bn5 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn6 bp6 G0 bn6 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp6 bp6 G0B bn6 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn7 bp7 G0 bn7 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp7 bp7 G0B bn7 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzn8 bp8 G0 bn8 VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmzp8 bp8 G0B bn8 VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reference switches: PMOS to VREFP, NMOS to VREFN
* PMOS 4.4k.um at 0.8 V (ron_tt), 6.2k.um (ron_slow); W=2 gives 0.12 ns with 40 fF
* NMOS 1.7k.um at 0.24 V (ron_tt), 2.2k.um (ron_slow)
* unit 1 at +VR
xmrpp1 bp1 PAB VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn1 bn1 PA VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* select the comparators or the forced code, in the amplify phase only
* A unit goes to +VR on T (forced: FT) and to -VR on N (forced: not FT). A comparator
* that is still precharging has T and N low and leaves both reference switches open.
xfb fb F VDD VSS sg13g2_inv_1
xforce force PAB fb VDD VSS sg13g2_nor2_1
xnormal normal PAB F VDD VSS sg13g2_nor2_1
* unit 2: code bit 1
xiforce2 ftb2 FT1 VDD VSS sg13g2_inv_1
xnup2 upb2 force FT1 normal T1 VDD VSS sg13g2_a22oi_1
xndn2 dnb2 force ftb2 normal N1 VDD VSS sg13g2_a22oi_1
xiup2 up2 upb2 VDD VSS sg13g2_inv_1
xidn2 dn2 dnb2 VDD VSS sg13g2_inv_1
xmrpp2 bp2 upb2 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn2 bp2 dn2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp2 bn2 dnb2 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn2 bn2 up2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit 3: code bit 2
xiforce3 ftb3 FT2 VDD VSS sg13g2_inv_1
xnup3 upb3 force FT2 normal T2 VDD VSS sg13g2_a22oi_1
xndn3 dnb3 force ftb3 normal N2 VDD VSS sg13g2_a22oi_1
xiup3 up3 upb3 VDD VSS sg13g2_inv_1
xidn3 dn3 dnb3 VDD VSS sg13g2_inv_1
xmrpp3 bp3 upb3 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn3 bp3 dn3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp3 bn3 dnb3 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn3 bn3 up3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit 4: code bit 3
xiforce4 ftb4 FT3 VDD VSS sg13g2_inv_1
xnup4 upb4 force FT3 normal T3 VDD VSS sg13g2_a22oi_1
xndn4 dnb4 force ftb4 normal N3 VDD VSS sg13g2_a22oi_1
xiup4 up4 upb4 VDD VSS sg13g2_inv_1
xidn4 dn4 dnb4 VDD VSS sg13g2_inv_1
xmrpp4 bp4 upb4 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn4 bp4 dn4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp4 bn4 dnb4 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn4 bn4 up4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit 5: code bit 4
xiforce5 ftb5 FT4 VDD VSS sg13g2_inv_1
xnup5 upb5 force FT4 normal T4 VDD VSS sg13g2_a22oi_1
xndn5 dnb5 force ftb5 normal N4 VDD VSS sg13g2_a22oi_1
xiup5 up5 upb5 VDD VSS sg13g2_inv_1
xidn5 dn5 dnb5 VDD VSS sg13g2_inv_1
xmrpp5 bp5 upb5 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn5 bp5 dn5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp5 bn5 dnb5 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn5 bn5 up5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit 6: code bit 5
xiforce6 ftb6 FT5 VDD VSS sg13g2_inv_1
xnup6 upb6 force FT5 normal T5 VDD VSS sg13g2_a22oi_1
xndn6 dnb6 force ftb6 normal N5 VDD VSS sg13g2_a22oi_1
xiup6 up6 upb6 VDD VSS sg13g2_inv_1
xidn6 dn6 dnb6 VDD VSS sg13g2_inv_1
xmrpp6 bp6 upb6 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn6 bp6 dn6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp6 bn6 dnb6 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn6 bn6 up6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit 7: code bit 6
xiforce7 ftb7 FT6 VDD VSS sg13g2_inv_1
xnup7 upb7 force FT6 normal T6 VDD VSS sg13g2_a22oi_1
xndn7 dnb7 force ftb7 normal N6 VDD VSS sg13g2_a22oi_1
xiup7 up7 upb7 VDD VSS sg13g2_inv_1
xidn7 dn7 dnb7 VDD VSS sg13g2_inv_1
xmrpp7 bp7 upb7 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrpn7 bp7 dn7 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp7 bn7 dnb7 VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrnn7 bn7 up7 VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* unit 8 at -VR
xmrpn8 bp8 PA VREFN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmrnp8 bn8 PAB VREFP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
xwsp SP VSS cparasitic c=4f
xwsn SN VSS cparasitic c=4f
xwfp FP VSS cparasitic c=3f
xwfn FN VSS cparasitic c=3f
xwbp1 bp1 VSS cparasitic c=1f
xwbn1 bn1 VSS cparasitic c=1f
xwbp2 bp2 VSS cparasitic c=1f
xwbn2 bn2 VSS cparasitic c=1f
xwbp3 bp3 VSS cparasitic c=1f
xwbn3 bn3 VSS cparasitic c=1f
xwbp4 bp4 VSS cparasitic c=1f
xwbn4 bn4 VSS cparasitic c=1f
xwbp5 bp5 VSS cparasitic c=1f
xwbn5 bn5 VSS cparasitic c=1f
xwbp6 bp6 VSS cparasitic c=1f
xwbn6 bn6 VSS cparasitic c=1f
xwbp7 bp7 VSS cparasitic c=1f
xwbn7 bn7 VSS cparasitic c=1f
xwbp8 bp8 VSS cparasitic c=1f
xwbn8 bn8 VSS cparasitic c=1f
.ends mdac
