* blapipe top level
.subckt blapipe VDD VSS VINP VINN VREFP VREFN VCM CLK EN B2 B1 B0 D2 D1 D0
+ F1 F1T1 F1T2 F1T3 F1T4 F1T5 F1T6 F2 F2T1 F2T2 F2T3 F2T4 F2T5 F2T6
+ T1_1 T1_2 T1_3 T1_4 T1_5 T1_6
+ T2_1 T2_2 T2_3 T2_4 T2_5 T2_6
+ T3_1 T3_2 T3_3 T3_4 T3_5 T3_6 T3_7 T3_8 T3_9 T3_10 T3_11 T3_12 T3_13 T3_14 T3_15 CKO

* supply and reference decoupling
* 4 x 2.4 pF on VDD keeps the clock edges' charge local; 2.4 pF on each reference
* holds the DAC charge of a stage (up to 0.16 pC) within a few mV
xdvdd1 VDD VSS cap_cmim w=40u l=40u
xdvdd2 VDD VSS cap_cmim w=40u l=40u
xdvdd3 VDD VSS cap_cmim w=40u l=40u
xdvdd4 VDD VSS cap_cmim w=40u l=40u
xdrefp VREFP VSS cap_cmim w=40u l=40u
xdrefn VREFN VSS cap_cmim w=40u l=40u
xdvcm VCM VSS cap_cmim w=40u l=40u

* clocks
xclk CLK EN D2 D1 D0 CKO P1 P1B P1E P1EB P2 P2B P2E P2EB G0 G0B GR GRB L1 L2 CR CRB PT2 VDD VSS clkgen

* shared OTA with its common-mode feedback, bias DAC and VCMI
xota OXP OXM OUTP OUTN VCMI VCM CR CRB EN B2 B1 B0 VDD VSS otacore
xsh OXP OXM OUTP OUTN S1P S1N F1P F1N S2P S2N F2P F2N P1 P1B P2 P2B GR GRB VDD VSS share

* stage 1: samples the pins in phi2, amplifies in phi1
xb1p VINP G1P P2 P2B VDD VSS bootsw cb=12.9u
xb1n VINN G1N P2 P2B VDD VSS bootsw cb=12.9u
xm1 VINP VINN G1P G1N S1P S1N F1P F1N VCMI VCM VREFP VREFN T1_1 T1_2 T1_3 T1_4 T1_5 T1_6
+ N1_1 N1_2 N1_3 N1_4 N1_5 N1_6 F1 F1T1 F1T2 F1T3 F1T4 F1T5 F1T6
+ P1 P1B P2 P2B P2E G0 G0B VDD VSS mdac cu=5.11u cf=7.075u

* stage 2: samples the OTA output in phi1, amplifies in phi2
* 120 fF boost capacitors keep the kick on the OTA output small
xb2p OUTP G2P P1 P1B VDD VSS bootsw cb=9u
xb2n OUTN G2N P1 P1B VDD VSS bootsw cb=9u
xm2 OUTP OUTN G2P G2N S2P S2N F2P F2N VCMI VCM VREFP VREFN T2_1 T2_2 T2_3 T2_4 T2_5 T2_6
+ N2_1 N2_2 N2_3 N2_4 N2_5 N2_6 F2 F2T1 F2T2 F2T3 F2T4 F2T5 F2T6
+ P2 P2B P1 P1B PT2 G0 G0B VDD VSS mdac cu=3.599u cf=4.988u

* reference ladder, sub-ADCs and flash
xlad VREFP VREFN EN R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 VDD VSS ladder
xsa1 VINP VINN L1 R3 R5 R7 R9 R11 R13 T1_1 T1_2 T1_3 T1_4 T1_5 T1_6 N1_1 N1_2 N1_3 N1_4 N1_5 N1_6 VDD VSS subadc
xsa2 OUTP OUTN L2 R3 R5 R7 R9 R11 R13 T2_1 T2_2 T2_3 T2_4 T2_5 T2_6 N2_1 N2_2 N2_3 N2_4 N2_5 N2_6 VDD VSS subadc
xfl OUTP OUTN L1 R1 R2 R3 R4 R5 R6 R7 R8 R9 R10 R11 R12 R13 R14 R15 T3_1 T3_2 T3_3 T3_4 T3_5 T3_6 T3_7 T3_8 T3_9 T3_10 T3_11 T3_12 T3_13 T3_14 T3_15 VDD VSS flash

* wire loads of the OTA outputs across the comparator array, about 200 um at 0.2 fF/um
xwoutp OUTP VSS cparasitic c=40f
xwoutn OUTN VSS cparasitic c=40f
.ends blapipe
