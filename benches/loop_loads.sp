OTA core loop gain with the converter's loads, both stage configurations, bias codes 7 and 0
.include cells/subadc.spice
.include cells/flash.spice

* supplies and references
vpvdd pvdd 0 {vdd}
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
vhigh high 0 {vdd}
vvcm vcmsource 0 {vcm}
rvcm vcmsource vcm 10
vvrefp vrefpsource 0 {vrefp}
rvrefp vrefpsource vrefp 10
vvrefn vrefnsource 0 {vrefn}
rvrefn vrefnsource vrefn 10

* stage-1 input pins at mid-scale
vvin vinsource 0 {vcm}
rvinp vinsource vinp 50
rvinn vinsource vinn 50

* enable, bias code and frozen refresh phases
ven en 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
vcr cr 0 0
vcrb crb 0 {vdd}

* stage-1 configuration: P1 high, stage 1 amplifies and stage 2 samples the OTA output
xbias1 en b2 b1 b0 vbp1 vbpc1 vbn1 vbnc1 vref1 enb1 vdd 0 biasdac
xota1 inp1 inn1 outp1 outn1 cmc1 vbp1 vbpc1 vbn1 vbnc1 vdd 0 ota
xcmfb1 outp1 outn1 cmcx1 vcm vref1 cr crb enb1 vdd 0 cmfb
xsh1 xp1 xm1 outp1 outn1 s1p1 s1n1 f1p1 f1n1 s2p1 s2n1 f2p1 f2n1 high 0 0 high 0 high vdd 0 share
xb1p1 vinp g1p1 0 high vdd 0 bootsw cb=12.9u
xb1n1 vinn g1n1 0 high vdd 0 bootsw cb=12.9u
xmdac1 vinp vinn g1p1 g1n1 s1p1 s1n1 f1p1 f1n1 vcmi1 vcm vrefp vrefn 0 0 0 0 0 0 high high high high 0 0 0
+ high 0 0 high 0 0 high vdd 0 mdac cu=5.11u cf=7.075u
xb2p1 outp1 g2p1 high 0 vdd 0 bootsw cb=9u
xb2n1 outn1 g2n1 high 0 vdd 0 bootsw cb=9u
xmdac21 outp1 outn1 g2p1 g2n1 s2p1 s2n1 f2p1 f2n1 vcmi1 vcm vrefp vrefn ta1 ta2 ta3 ta4 ta5 ta6 high high high high 0 0 0
+ 0 high high 0 high 0 high vdd 0 mdac cu=3.599u cf=4.988u
xlad1 vrefp vrefn en ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ra9 ra10 ra11 ra12 ra13 ra14 ra15 vdd 0 ladder
xsa1 outp1 outn1 0 ra3 ra5 ra7 ra9 ra11 ra13 ta1 ta2 ta3 ta4 ta5 ta6 vdd 0 subadc
xfl1 outp1 outn1 0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ra8 ra9 ra10 ra11 ra12 ra13 ra14 ra15
+ fa1 fa2 fa3 fa4 fa5 fa6 fa7 fa8 fa9 fa10 fa11 fa12 fa13 fa14 fa15 vdd 0 flash
xwoutp1 outp1 0 cparasitic c=40f
xwoutn1 outn1 0 cparasitic c=40f

* stage-2 configuration: P2 high, stage 2 amplifies
* Stage 1 samples the pins in this phase, so its summing and feedback nodes sit on VCMI and VCM.
xbias2 en b2 b1 b0 vbp2 vbpc2 vbn2 vbnc2 vref2 enb2 vdd 0 biasdac
xota2 inp2 inn2 outp2 outn2 cmc2 vbp2 vbpc2 vbn2 vbnc2 vdd 0 ota
xcmfb2 outp2 outn2 cmcx2 vcm vref2 cr crb enb2 vdd 0 cmfb
xsh2 xp2 xm2 outp2 outn2 vcmi2 vcmi2 vcm vcm s2p2 s2n2 f2p2 f2n2 0 high high 0 0 high vdd 0 share
xb2p2 outp2 g2p2 0 high vdd 0 bootsw cb=9u
xb2n2 outn2 g2n2 0 high vdd 0 bootsw cb=9u
xmdac22 outp2 outn2 g2p2 g2n2 s2p2 s2n2 f2p2 f2n2 vcmi2 vcm vrefp vrefn tb1 tb2 tb3 tb4 tb5 tb6 high high high high 0 0 0
+ high 0 0 high 0 0 high vdd 0 mdac cu=3.599u cf=4.988u
xlad2 vrefp vrefn en rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15 vdd 0 ladder
xsa2 outp2 outn2 0 rb3 rb5 rb7 rb9 rb11 rb13 tb1 tb2 tb3 tb4 tb5 tb6 vdd 0 subadc
xfl2 outp2 outn2 0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 rb8 rb9 rb10 rb11 rb12 rb13 rb14 rb15
+ fb1 fb2 fb3 fb4 fb5 fb6 fb7 fb8 fb9 fb10 fb11 fb12 fb13 fb14 fb15 vdd 0 flash
xwoutp2 outp2 0 cparasitic c=40f
xwoutn2 outn2 0 cparasitic c=40f

* VCMI dividers, as in otacore
* The CM probe must sit between the OTA and the CMFB, so otacore's own divider is placed here
* once for each configuration.
xmcmiswitch1 cmitop1 enb1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcmitop1 cmitop1 vcmi1 0 rppd w=0.5u l=183u
xrcmibottom1 vcmi1 0 0 rppd w=0.5u l=48u
xccmi1 vcmi1 0 cap_cmim w=36u l=36u
xmcmiswitch2 cmitop2 enb2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcmitop2 cmitop2 vcmi2 0 rppd w=0.5u l=183u
xrcmibottom2 vcmi2 0 0 rppd w=0.5u l=48u
xccmi2 vcmi2 0 cap_cmim w=36u l=36u

* Tian probes at the OTA inputs and at the CMFB control node
vtp1 inp1 xp1 dc 0 ac 0
vtn1 inn1 xm1 dc 0 ac 0
itp1 0 xp1 dc 0 ac 0
itn1 0 xm1 dc 0 ac 0
vtc1 cmc1 cmcx1 dc 0 ac 0
itc1 0 cmcx1 dc 0 ac 0
vtp2 inp2 xp2 dc 0 ac 0
vtn2 inn2 xm2 dc 0 ac 0
itp2 0 xp2 dc 0 ac 0
itn2 0 xm2 dc 0 ac 0
vtc2 cmc2 cmcx2 dc 0 ac 0
itc2 0 cmcx2 dc 0 ac 0

* DC paths for the floating nodes
* The refresh switches are frozen with CRB high, so the control node has no DC path of its own.
* A 10 Mohm servo sets it to its charge-balance value, VREF + (output CM - VCM), and is open
* above 100 kHz. The summing nodes get 100 Mohm to VCMI. Both are low enough that gate
* leakage drops only a few mV across them.
bservo1 servo1 0 v = v(vref1) + 0.5*(v(outp1)+v(outn1)) - v(vcm)
rservo1 servo1 cmcx1 10meg
bservo2 servo2 0 v = v(vref2) + 0.5*(v(outp2)+v(outn2)) - v(vcm)
rservo2 servo2 cmcx2 10meg
rdcp1 xp1 vcmi1 100meg
rdcn1 xm1 vcmi1 100meg
rdcp2 xp2 vcmi2 100meg
rdcn2 xm2 vcmi2 100meg

* Hold the stage-2 sampling gates of the stage-1 configuration at their boosted level.
* The boost capacitors float in DC, so the operating point has no solution of its own. 1 Mohm
* drops under 20 mV of junction leakage and is open against the 120 fF boost capacitors in AC.
* The level is VCM plus the charge shared from 120 fF onto about 30 fF of gates.
vboost boost 0 {vcm+0.8*vdd}
rboostp boost g2p1 1meg
rboostn boost g2n1 1meg

* Hold every comparator output low through 10 kohm, because with CK low the output latch is
* bistable and the operating point otherwise lands on its metastable point. The resistors
* carry no current once the latch has settled.
rholdta1 ta1 0 10k
rholdta2 ta2 0 10k
rholdta3 ta3 0 10k
rholdta4 ta4 0 10k
rholdta5 ta5 0 10k
rholdta6 ta6 0 10k
rholdfa1 fa1 0 10k
rholdfa2 fa2 0 10k
rholdfa3 fa3 0 10k
rholdfa4 fa4 0 10k
rholdfa5 fa5 0 10k
rholdfa6 fa6 0 10k
rholdfa7 fa7 0 10k
rholdfa8 fa8 0 10k
rholdfa9 fa9 0 10k
rholdfa10 fa10 0 10k
rholdfa11 fa11 0 10k
rholdfa12 fa12 0 10k
rholdfa13 fa13 0 10k
rholdfa14 fa14 0 10k
rholdfa15 fa15 0 10k
rholdtb1 tb1 0 10k
rholdtb2 tb2 0 10k
rholdtb3 tb3 0 10k
rholdtb4 tb4 0 10k
rholdtb5 tb5 0 10k
rholdtb6 tb6 0 10k
rholdfb1 fb1 0 10k
rholdfb2 fb2 0 10k
rholdfb3 fb3 0 10k
rholdfb4 fb4 0 10k
rholdfb5 fb5 0 10k
rholdfb6 fb6 0 10k
rholdfb7 fb7 0 10k
rholdfb8 fb8 0 10k
rholdfb9 fb9 0 10k
rholdfb10 fb10 0 10k
rholdfb11 fb11 0 10k
rholdfb12 fb12 0 10k
rholdfb13 fb13 0 10k
rholdfb14 fb14 0 10k
rholdfb15 fb15 0 10k

* keep only the probe, output and supply nodes
.save v(pvdd) i(vsupply) v(outp1) v(outn1) v(outp2) v(outn2)
.save v(inp1) v(inn1) v(xp1) v(xm1) v(cmc1) v(cmcx1) i(vtp1) i(vtn1) i(vtc1)
.save v(inp2) v(inn2) v(xp2) v(xm2) v(cmc2) v(cmcx2) i(vtp2) i(vtn2) i(vtc2)

.control
echo figures from the schematic of every block on the OTA core
set num_threads=1

* b = 7 runs: ac1 and ac2
* Each ac run solves the operating point again, which costs most of this bench's time with the
* converter's loads, so the differential and common-mode probes are driven in the same run.
* The bench is symmetric, so neither injection reaches the other's loop.
op
let vocm_s1_b7 = 0.5*(v(outp1)+v(outn1))
let vocm_s2_b7 = 0.5*(v(outp2)+v(outn2))
let supply_ua_b7 = -1e6*i(vsupply)
print vocm_s1_b7 vocm_s2_b7 supply_ua_b7
let vdd_level = v(pvdd)
set vdd_level = "$&vdd_level"

* voltage injection
alter vtp1 acmag=0.5
alter vtn1 acmag=0.5
alter vtn1 acphase=180
alter vtp2 acmag=0.5
alter vtn2 acmag=0.5
alter vtn2 acphase=180
alter vtc1 acmag=1
alter vtc2 acmag=1
ac dec 20 1k 10g
alter vtp1 acmag=0
alter vtn1 acmag=0
alter vtp2 acmag=0
alter vtn2 acmag=0
alter vtc1 acmag=0
alter vtc2 acmag=0

* current injection
alter itp1 acmag=0.5
alter itn1 acmag=0.5
alter itn1 acphase=180
alter itp2 acmag=0.5
alter itn2 acmag=0.5
alter itn2 acphase=180
alter itc1 acmag=1
alter itc2 acmag=1
ac dec 20 1k 10g
alter itp1 acmag=0
alter itn1 acmag=0
alter itp2 acmag=0
alter itn2 acmag=0
alter itc1 acmag=0
alter itc2 acmag=0

* b = 0 runs: ac3 and ac4
alter vb2 dc=0
alter vb1 dc=0
alter vb0 dc=0
op
let vocm_s1_b0 = 0.5*(v(outp1)+v(outn1))
let vocm_s2_b0 = 0.5*(v(outp2)+v(outn2))
let supply_ua_b0 = -1e6*i(vsupply)
print vocm_s1_b0 vocm_s2_b0 supply_ua_b0

alter vtp1 acmag=0.5
alter vtn1 acmag=0.5
alter vtn1 acphase=180
alter vtp2 acmag=0.5
alter vtn2 acmag=0.5
alter vtn2 acphase=180
alter vtc1 acmag=1
alter vtc2 acmag=1
ac dec 20 1k 10g
alter vtp1 acmag=0
alter vtn1 acmag=0
alter vtp2 acmag=0
alter vtn2 acmag=0
alter vtc1 acmag=0
alter vtc2 acmag=0

alter itp1 acmag=0.5
alter itn1 acmag=0.5
alter itn1 acphase=180
alter itp2 acmag=0.5
alter itn2 acmag=0.5
alter itn2 acphase=180
alter itc1 acmag=1
alter itc2 acmag=1
ac dec 20 1k 10g

* combine the runs in the last plot
* Tian: T = -(vx1 + iy2) / (vy1 + iy2), iy2 being the current into the OTA side of the probe
let t_dm_s1_b7 = -((ac1.v(xp1)-ac1.v(xm1)) + (ac2.vtn1#branch-ac2.vtp1#branch)) / ((ac1.v(inp1)-ac1.v(inn1)) + (ac2.vtn1#branch-ac2.vtp1#branch))
let t_dm_s2_b7 = -((ac1.v(xp2)-ac1.v(xm2)) + (ac2.vtn2#branch-ac2.vtp2#branch)) / ((ac1.v(inp2)-ac1.v(inn2)) + (ac2.vtn2#branch-ac2.vtp2#branch))
let t_cm_s1_b7 = -(ac1.v(cmcx1) - ac2.vtc1#branch) / (ac1.v(cmc1) - ac2.vtc1#branch)
let t_cm_s2_b7 = -(ac1.v(cmcx2) - ac2.vtc2#branch) / (ac1.v(cmc2) - ac2.vtc2#branch)
let t_dm_s1_b0 = -((ac3.v(xp1)-ac3.v(xm1)) + (ac4.vtn1#branch-ac4.vtp1#branch)) / ((ac3.v(inp1)-ac3.v(inn1)) + (ac4.vtn1#branch-ac4.vtp1#branch))
let t_dm_s2_b0 = -((ac3.v(xp2)-ac3.v(xm2)) + (ac4.vtn2#branch-ac4.vtp2#branch)) / ((ac3.v(inp2)-ac3.v(inn2)) + (ac4.vtn2#branch-ac4.vtp2#branch))
let t_cm_s1_b0 = -(ac3.v(cmcx1) - ac4.vtc1#branch) / (ac3.v(cmc1) - ac4.vtc1#branch)
let t_cm_s2_b0 = -(ac3.v(cmcx2) - ac4.vtc2#branch) / (ac3.v(cmc2) - ac4.vtc2#branch)
let a_s1_b7 = (ac1.v(outp1)-ac1.v(outn1)) / (ac1.v(inp1)-ac1.v(inn1))
let a_s2_b7 = (ac1.v(outp2)-ac1.v(outn2)) / (ac1.v(inp2)-ac1.v(inn2))
let a_s1_b0 = (ac3.v(outp1)-ac3.v(outn1)) / (ac3.v(inp1)-ac3.v(inn1))
let a_s2_b0 = (ac3.v(outp2)-ac3.v(outn2)) / (ac3.v(inp2)-ac3.v(inn2))

* phase margin and crossover of each case
foreach case dm_s1_b7 dm_s2_b7 dm_s1_b0 dm_s2_b0 cm_s1_b7 cm_s2_b7 cm_s1_b0 cm_s2_b0
  let mag = db(t_$case)
  let phase = 180/pi*cph(t_$case)
  meas ac fc_$case when mag=0 fall=1
  meas ac ph_$case find phase when mag=0 fall=1
  let pm_$case = 180 + ph_$case
  let pm_$case = pm_$case - 360*floor((pm_$case+180)/360)
  let fc_mhz_$case = fc_$case/1e6
  print pm_$case fc_mhz_$case
end
let pm_dm_deg = min(pm_dm_s1_b7, pm_dm_s2_b7)
let pm_dm_deg = min(pm_dm_deg, min(pm_dm_s1_b0, pm_dm_s2_b0))
let pm_cm_deg = min(pm_cm_s1_b7, pm_cm_s2_b7)
let pm_cm_deg = min(pm_cm_deg, min(pm_cm_s1_b0, pm_cm_s2_b0))

* open-loop DC gain and unity-gain frequency of the OTA
foreach case s1_b7 s2_b7 s1_b0 s2_b0
  let gain = db(a_$case)
  meas ac a0_db_$case find gain at=10k
  meas ac fu_$case when gain=0 fall=1
  let gbw_mhz_$case = fu_$case/1e6
  print a0_db_$case gbw_mhz_$case
end
let a0_db = min(min(a0_db_s1_b7, a0_db_s2_b7), min(a0_db_s1_b0, a0_db_s2_b0))
set a0_db_worst = "$&a0_db"
set pm_dm_worst = "$&pm_dm_deg"
set pm_cm_worst = "$&pm_cm_deg"


let a0_db = $a0_db_worst
let pm_dm_deg = $pm_dm_worst
let pm_cm_deg = $pm_cm_worst
print pm_dm_deg pm_cm_deg a0_db
.endc
.end
