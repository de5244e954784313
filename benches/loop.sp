OTA core loop gain, both stage configurations, bias codes 7 and 0

* supplies and references
vpvdd pvdd 0 {vdd}
vsupply vddsource 0 {vdd}
rsupply vddsource vdd 1
vvcm vcmsource 0 {vcm}
rvcm vcmsource vcm 10
vvrefp vrefpsource 0 {vrefp}
rvrefp vrefpsource vrefp 10

* VCMI at its divider value, as a stiff node
vvcmi vcmi 0 {0.25*vdd/1.2}

* enable, bias code and frozen refresh phases
ven en 0 {vdd}
vb2 b2 0 {vdd}
vb1 b1 0 {vdd}
vb0 b0 0 {vdd}
vcr cr 0 0
vcrb crb 0 {vdd}

* stage-1 configuration
xbias1 en b2 b1 b0 vbp1 vbpc1 vbn1 vbnc1 vref1 enb1 vdd 0 biasdac
xota1 inp1 inn1 outp1 outn1 cmc1 vbp1 vbpc1 vbn1 vbnc1 vdd 0 ota
xcmfb1 outp1 outn1 cmcx1 vcm vref1 cr crb enb1 vdd 0 cmfb
cs1p sp1 vrefp 320f
cs1n sn1 vrefp 320f
cf1p outp1 sn1 76f
cf1n outn1 sp1 76f
rsw1p outp1 samplep1 300
rsw1n outn1 samplen1 300
csample1p samplep1 vcmi 160f
csample1n samplen1 vcmi 160f
ccomp1p outp1 0 80f
ccomp1n outn1 0 80f

* stage-2 configuration
xbias2 en b2 b1 b0 vbp2 vbpc2 vbn2 vbnc2 vref2 enb2 vdd 0 biasdac
xota2 inp2 inn2 outp2 outn2 cmc2 vbp2 vbpc2 vbn2 vbnc2 vdd 0 ota
xcmfb2 outp2 outn2 cmcx2 vcm vref2 cr crb enb2 vdd 0 cmfb
cs2p sp2 vrefp 160f
cs2n sn2 vrefp 160f
cf2p outp2 sn2 38f
cf2n outn2 sp2 38f
ccomp2p outp2 0 80f
ccomp2n outn2 0 80f

* Tian probes at the OTA inputs and at the CMFB control node
vtp1 inp1 sp1 dc 0 ac 0
vtn1 inn1 sn1 dc 0 ac 0
itp1 0 sp1 dc 0 ac 0
itn1 0 sn1 dc 0 ac 0
vtc1 cmc1 cmcx1 dc 0 ac 0
itc1 0 cmcx1 dc 0 ac 0
vtp2 inp2 sp2 dc 0 ac 0
vtn2 inn2 sn2 dc 0 ac 0
itp2 0 sp2 dc 0 ac 0
itn2 0 sn2 dc 0 ac 0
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
rdcp1 sp1 vcmi 100meg
rdcn1 sn1 vcmi 100meg
rdcp2 sp2 vcmi 100meg
rdcn2 sn2 vcmi 100meg

.control
echo figures from the schematic of ota, cmfb and biasdac
set num_threads=1

* b = 7 runs: ac1 to ac4
op
let vocm_s1_b7 = 0.5*(v(outp1)+v(outn1))
let vocm_s2_b7 = 0.5*(v(outp2)+v(outn2))
let supply_ua_b7 = -1e6*i(vsupply)
print vocm_s1_b7 vocm_s2_b7 supply_ua_b7
let vdd_level = v(pvdd)
set vdd_level = "$&vdd_level"

* differential voltage injection
alter vtp1 acmag=0.5
alter vtn1 acmag=0.5
alter vtn1 acphase=180
alter vtp2 acmag=0.5
alter vtn2 acmag=0.5
alter vtn2 acphase=180
ac dec 20 1k 10g
alter vtp1 acmag=0
alter vtn1 acmag=0
alter vtp2 acmag=0
alter vtn2 acmag=0

* differential current injection
alter itp1 acmag=0.5
alter itn1 acmag=0.5
alter itn1 acphase=180
alter itp2 acmag=0.5
alter itn2 acmag=0.5
alter itn2 acphase=180
ac dec 20 1k 10g
alter itp1 acmag=0
alter itn1 acmag=0
alter itp2 acmag=0
alter itn2 acmag=0

* common-mode voltage injection
alter vtc1 acmag=1
alter vtc2 acmag=1
ac dec 20 1k 10g
alter vtc1 acmag=0
alter vtc2 acmag=0

* common-mode current injection
alter itc1 acmag=1
alter itc2 acmag=1
ac dec 20 1k 10g
alter itc1 acmag=0
alter itc2 acmag=0

* b = 0 runs: ac5 to ac8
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
ac dec 20 1k 10g
alter vtp1 acmag=0
alter vtn1 acmag=0
alter vtp2 acmag=0
alter vtn2 acmag=0

alter itp1 acmag=0.5
alter itn1 acmag=0.5
alter itn1 acphase=180
alter itp2 acmag=0.5
alter itn2 acmag=0.5
alter itn2 acphase=180
ac dec 20 1k 10g
alter itp1 acmag=0
alter itn1 acmag=0
alter itp2 acmag=0
alter itn2 acmag=0

alter vtc1 acmag=1
alter vtc2 acmag=1
ac dec 20 1k 10g
alter vtc1 acmag=0
alter vtc2 acmag=0

alter itc1 acmag=1
alter itc2 acmag=1
ac dec 20 1k 10g

* combine the runs in the last plot
* Tian: T = -(vx1 + iy2) / (vy1 + iy2), iy2 being the current into the OTA side of the probe
let t_dm_s1_b7 = -((ac1.v(sp1)-ac1.v(sn1)) + (ac2.vtn1#branch-ac2.vtp1#branch)) / ((ac1.v(inp1)-ac1.v(inn1)) + (ac2.vtn1#branch-ac2.vtp1#branch))
let t_dm_s2_b7 = -((ac1.v(sp2)-ac1.v(sn2)) + (ac2.vtn2#branch-ac2.vtp2#branch)) / ((ac1.v(inp2)-ac1.v(inn2)) + (ac2.vtn2#branch-ac2.vtp2#branch))
let t_cm_s1_b7 = -(ac3.v(cmcx1) - ac4.vtc1#branch) / (ac3.v(cmc1) - ac4.vtc1#branch)
let t_cm_s2_b7 = -(ac3.v(cmcx2) - ac4.vtc2#branch) / (ac3.v(cmc2) - ac4.vtc2#branch)
let t_dm_s1_b0 = -((ac5.v(sp1)-ac5.v(sn1)) + (ac6.vtn1#branch-ac6.vtp1#branch)) / ((ac5.v(inp1)-ac5.v(inn1)) + (ac6.vtn1#branch-ac6.vtp1#branch))
let t_dm_s2_b0 = -((ac5.v(sp2)-ac5.v(sn2)) + (ac6.vtn2#branch-ac6.vtp2#branch)) / ((ac5.v(inp2)-ac5.v(inn2)) + (ac6.vtn2#branch-ac6.vtp2#branch))
let t_cm_s1_b0 = -(ac7.v(cmcx1) - ac8.vtc1#branch) / (ac7.v(cmc1) - ac8.vtc1#branch)
let t_cm_s2_b0 = -(ac7.v(cmcx2) - ac8.vtc2#branch) / (ac7.v(cmc2) - ac8.vtc2#branch)
let a_s1_b7 = (ac1.v(outp1)-ac1.v(outn1)) / (ac1.v(inp1)-ac1.v(inn1))
let a_s2_b7 = (ac1.v(outp2)-ac1.v(outn2)) / (ac1.v(inp2)-ac1.v(inn2))
let a_s1_b0 = (ac5.v(outp1)-ac5.v(outn1)) / (ac5.v(inp1)-ac5.v(inn1))
let a_s2_b0 = (ac5.v(outp2)-ac5.v(outn2)) / (ac5.v(inp2)-ac5.v(inn2))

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


* gain against output swing at b = 0, from a DC sweep of the input offset
dc vtp1 -2m 2m 4u
let vod = v(outp1)-v(outn1)
let gain = db(deriv(vod))
meas dc a_rest_s1_b0 find gain when vod=0
set a_rest_s1_b0 = "$&a_rest_s1_b0"
meas dc a_p125_s1_b0 find gain when vod=0.25
set a_p125_s1_b0 = "$&a_p125_s1_b0"
meas dc a_n125_s1_b0 find gain when vod=-0.25
set a_n125_s1_b0 = "$&a_n125_s1_b0"
meas dc a_p250_s1_b0 find gain when vod=0.5
set a_p250_s1_b0 = "$&a_p250_s1_b0"
meas dc a_n250_s1_b0 find gain when vod=-0.5
set a_n250_s1_b0 = "$&a_n250_s1_b0"
dc vtp2 -2m 2m 4u
let vod = v(outp2)-v(outn2)
let gain = db(deriv(vod))
meas dc a_rest_s2_b0 find gain when vod=0
set a_rest_s2_b0 = "$&a_rest_s2_b0"
meas dc a_p125_s2_b0 find gain when vod=0.25
set a_p125_s2_b0 = "$&a_p125_s2_b0"
meas dc a_n125_s2_b0 find gain when vod=-0.25
set a_n125_s2_b0 = "$&a_n125_s2_b0"
meas dc a_p250_s2_b0 find gain when vod=0.5
set a_p250_s2_b0 = "$&a_p250_s2_b0"
meas dc a_n250_s2_b0 find gain when vod=-0.5
set a_n250_s2_b0 = "$&a_n250_s2_b0"
alter vb2 dc=$vdd_level
alter vb1 dc=$vdd_level
alter vb0 dc=$vdd_level

* gain against output swing at b = 7, from a DC sweep of the input offset
dc vtp1 -2m 2m 4u
let vod = v(outp1)-v(outn1)
let gain = db(deriv(vod))
meas dc a_rest_s1_b7 find gain when vod=0
set a_rest_s1_b7 = "$&a_rest_s1_b7"
meas dc a_p125_s1_b7 find gain when vod=0.25
set a_p125_s1_b7 = "$&a_p125_s1_b7"
meas dc a_n125_s1_b7 find gain when vod=-0.25
set a_n125_s1_b7 = "$&a_n125_s1_b7"
meas dc a_p250_s1_b7 find gain when vod=0.5
set a_p250_s1_b7 = "$&a_p250_s1_b7"
meas dc a_n250_s1_b7 find gain when vod=-0.5
set a_n250_s1_b7 = "$&a_n250_s1_b7"
dc vtp2 -2m 2m 4u
let vod = v(outp2)-v(outn2)
let gain = db(deriv(vod))
meas dc a_rest_s2_b7 find gain when vod=0
set a_rest_s2_b7 = "$&a_rest_s2_b7"
meas dc a_p125_s2_b7 find gain when vod=0.25
set a_p125_s2_b7 = "$&a_p125_s2_b7"
meas dc a_n125_s2_b7 find gain when vod=-0.25
set a_n125_s2_b7 = "$&a_n125_s2_b7"
meas dc a_p250_s2_b7 find gain when vod=0.5
set a_p250_s2_b7 = "$&a_p250_s2_b7"
meas dc a_n250_s2_b7 find gain when vod=-0.5
set a_n250_s2_b7 = "$&a_n250_s2_b7"

* worst gain at each swing over both configurations and both codes
* Measures live in the plot of their own sweep, so the worst is taken from the saved variables.
let a_125_db = min(min($a_p125_s1_b7, $a_n125_s1_b7), min($a_p125_s2_b7, $a_n125_s2_b7))
let a_125_db = min(a_125_db, min(min($a_p125_s1_b0, $a_n125_s1_b0), min($a_p125_s2_b0, $a_n125_s2_b0)))
let a_250_db = min(min($a_p250_s1_b7, $a_n250_s1_b7), min($a_p250_s2_b7, $a_n250_s2_b7))
let a_250_db = min(a_250_db, min(min($a_p250_s1_b0, $a_n250_s1_b0), min($a_p250_s2_b0, $a_n250_s2_b0)))

let a0_db = $a0_db_worst
let pm_dm_deg = $pm_dm_worst
let pm_cm_deg = $pm_cm_worst
print pm_dm_deg pm_cm_deg a0_db a_125_db a_250_db
.endc
.end
