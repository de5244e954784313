OTA core bias start-up from an enable step and from a supply ramp

* enable-step copy: steady supply, EN rises at 0.2 us
vpvdd pvdd 0 {vdd}
vsupplya sourcea 0 {vdd}
rsupplya sourcea vdda 1
venable enablesource 0 pulse(0 {vdd} 0.2u 100p 100p 10u 20u)
renable enablesource ena 50

* ramp copy: supply rises from 0 to VDD between 0.1 and 1.1 us, EN tied to it
vsupplyb sourceb 0 pwl(0 0 0.1u 0 1.1u {vdd})
rsupplyb sourceb vddb 1

* refresh phases, every other tick for 0.8 us after start, then once a conversion
* The ramp copy starts its phases when the supply reaches 95 %.
vfasta fasta 0 pulse(0 1 0.2u 100p 100p 3.025n 6.25n)
vslowa slowa 0 pulse(0 1 1.0u 100p 100p 3.025n 100n)
bcra crasource 0 v = v(vdda) * (time < 1.0u ? v(fasta) : v(slowa))
bcrba crbasource 0 v = v(vdda) - v(crasource)
rcra crasource cra 50
rcrba crbasource crba 50
vfastb fastb 0 pulse(0 1 1.05u 100p 100p 3.025n 6.25n)
vslowb slowb 0 pulse(0 1 1.85u 100p 100p 3.025n 100n)
bcrb crbsource 0 v = v(vddb) * (time < 1.85u ? v(fastb) : v(slowb))
bcrbb crbbsource 0 v = v(vddb) - v(crbsource)
rcrb crbsource crb 50
rcrbb crbbsource crbb 50

* references and input common mode
vvcm vcmsource 0 {vcm}
rvcm vcmsource vcm 10
bvcmia vcmia 0 v = 0.25*v(vdda)/1.2
bvcmib vcmib 0 v = 0.25*v(vddb)/1.2

* enable-step copy at bias code 7, OTA supply metered
xbiasa ena vdda vdda vdda vbpa vbpca vbna vbnca vrefa enba vdda 0 biasdac
vmetera vdda vddotaa 0
xotaa inpa inna outpa outna cmca vbpa vbpca vbna vbnca vddotaa 0 ota
xcmfba outpa outna cmca vcm vrefa cra crba enba vdda 0 cmfb
rinpa inpa vcmia 1k
rinna inna vcmia 1k
cloadpa outpa 0 240f
cloadna outna 0 240f

* ramp copy at bias code 7, OTA supply metered
xbiasb vddb vddb vddb vddb vbpb vbpcb vbnb vbncb vrefb enbb vddb 0 biasdac
vmeterb vddb vddotab 0
xotab inpb innb outpb outnb cmcb vbpb vbpcb vbnb vbncb vddotab 0 ota
xcmfbb outpb outnb cmcb vcm vrefb crb crbb enbb vddb 0 cmfb
rinpb inpb vcmib 1k
rinnb innb vcmib 1k
cloadpb outpb 0 240f
cloadnb outnb 0 240f

.save v(pvdd) v(ena) v(vddb) i(vmetera) i(vmeterb) v(outpa) v(outna) v(outpb) v(outnb)

.control
echo figures from the schematic of biasdac and ota
set num_threads=1
tran 0.1n 2.5u

* final values near the end of the run
meas tran ia_final avg i(vmetera) from=2.3u to=2.5u
meas tran ib_final avg i(vmeterb) from=2.3u to=2.5u
let ia_level = 0.95*ia_final
let ib_level = 0.95*ib_final
let vdd_value = v(pvdd)
let vdd_level = 0.95*vdd_value[0]
let en_level = 0.5*vdd_value[0]
echo "final OTA supply current: $&ia_final A after the enable step, $&ib_final A after the ramp"

* enable step
meas tran t_en_edge when v(ena)=en_level rise=1
meas tran t_a_settled when i(vmetera)=ia_level cross=last
let t_en_us = (t_a_settled - t_en_edge)*1e6

* supply ramp
meas tran t_vdd_edge when v(vddb)=vdd_level rise=1
meas tran t_b_settled when i(vmeterb)=ib_level cross=last
let t_ramp_us = (t_b_settled - t_vdd_edge)*1e6
if t_ramp_us < 0
  let t_ramp_us = 0
end

let t_us = max(t_en_us, t_ramp_us)
let output_cm_a = 0.5*(v(outpa)+v(outna))
meas tran vocm_en avg output_cm_a from=2.3u to=2.5u
print t_en_us t_ramp_us t_us
.endc
.end
