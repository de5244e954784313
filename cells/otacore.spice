* OTA core with bias and input common mode
.subckt otacore INP INN OUTP OUTN VCMI VCM CR CRB EN B2 B1 B0 VDD VSS

xota INP INN OUTP OUTN CMC VBP VBPC VBN VBNC VDD VSS ota
xcmfb OUTP OUTN CMC VCM VREF CR CRB ENB VDD VSS cmfb
xbias EN B2 B1 B0 VBP VBPC VBN VBNC VREF ENB VDD VSS biasdac

* input common-mode divider
xmcmiswitch CMITOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcmitop CMITOP VCMI VSS rppd w=0.5u l=183u
xrcmibottom VCMI VSS VSS rppd w=0.5u l=48u
xccmi VCMI VSS cap_cmim w=36u l=36u

.ends otacore
