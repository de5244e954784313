blapipe bootsw: stage-1 sampling switches and MDAC, -1 dBFS sine near Nyquist, 10 MS/s

* supply, references and decoupling as on the top level
vsup sup 0 pwl(0 0 20n {vdd})
rsup sup vdd 1
vpvdd pvdd 0 {vdd}
cdvdd vdd 0 9.6p
vrp vrp 0 pwl(0 0 20n {vrefp})
rrp vrp vrefp 10
cdrefp vrefp 0 2.4p
vrn vrn 0 pwl(0 0 20n {vrefn})
rrn vrn vrefn 10
cdrefn vrefn 0 2.4p
vvcm vcms 0 pwl(0 0 20n {vcm})
rvcm vcms vcm 10
cdvcm vcm 0 2.4p

* VCMI as the otacore divider gives it, 20 kohm behind 2 pF
vvcmi vcmis 0 pwl(0 0 20n {vdd*48/231})
rvcmi vcmis vcmi 20k
cvcmi vcmi 0 2p

* phases at duty code 0, 32 ticks a conversion from 40 ns on
* Tick 0 holds with the bottom plates shorted (G0), phi1 takes ticks 1..15 and phi2
* ticks 17..31. The top plates (P2E) open half a tick before phi2 ends. Sources with
* 50 ohm and 100 ps edges stand in for the clkgen drivers.
.param tick=3.125n edge=100p start=40n period={32*tick}
vp1 p1s 0 pulse(0 {vdd} {start+tick} {edge} {edge} {15*tick-edge} {period})
rp1 p1s p1 50
vp1b p1bs 0 pulse({vdd} 0 {start+tick} {edge} {edge} {15*tick-edge} {period})
rp1b p1bs p1b 50
vp2 p2s 0 pulse(0 {vdd} {start+17*tick} {edge} {edge} {15*tick-edge} {period})
rp2 p2s p2 50
vp2b p2bs 0 pulse({vdd} 0 {start+17*tick} {edge} {edge} {15*tick-edge} {period})
rp2b p2bs p2b 50
vp2e p2es 0 pulse(0 {vdd} {start+17*tick} {edge} {edge} {14.5*tick-edge} {period})
rp2e p2es p2e 50
vg0 g0s 0 pulse(0 {vdd} {start+2*edge} {edge} {edge} {tick-6*edge} {period})
rg0 g0s g0 50
vg0b g0bs 0 pulse({vdd} 0 {start+2*edge} {edge} {edge} {tick-6*edge} {period})
rg0b g0bs g0b 50

* input sine, 125 cycles in 256 samples (4.8828125 MHz) at -1 dBFS of 1 Vpp differential
.param fin={125/(256*period)} amp={0.25*10**(-1/20)}
vsrcp srcp 0 sin({vcm} {amp} {fin} 0 0 0)
vsrcn srcn 0 sin({vcm} {-amp} {fin} 0 0 0)
rinp srcp vinp 50
rinn srcn vinn 50

* stage 1 as on the top level, DAC code 3 (T1..T3 high), no forcing
xb1p vinp g1p p2 p2b vdd 0 bootsw cb=12.9u
xb1n vinn g1n p2 p2b vdd 0 bootsw cb=12.9u
xm1 vinp vinn g1p g1n sp sn fp fn vcmi vcm vrefp vrefn vdd vdd vdd 0 0 0
+ 0 0 0 0 0 0 0 p1 p1b p2 p2b p2e g0 g0b vdd 0 mdac cu=5.11u cf=7.075u

.save v(p2e) v(srcp) v(srcn) v(sp) v(sn) v(pvdd)
.tran 0.1n 25845n 0 2n uic
.control
run
echo figures from the schematic of the switches and the MDAC
let half = v(pvdd)[0] / 2
let sample = vector(256)
let instant = vector(256)
let vin = vector(256)
let held = vector(256)

* read every sample in tick 0, after the bottom-plate short
* With the bottom plates tied together, the top-plate difference is the sampled
* charge over the plate capacitance. The first two samples are skipped while the
* boost capacitors charge.
let k = 0
while k < 256
  let fall = k + 3
  meas tran tsample when v(p2e)=$&half fall=$&fall
  let tread = tsample + 4n
  meas tran vinp find v(srcp) at=$&tsample
  meas tran vinn find v(srcn) at=$&tsample
  meas tran vtopp find v(sp) at=$&tread
  meas tran vtopn find v(sn) at=$&tread
  let instant[k] = tsample
  let vin[k] = vinp - vinn
  let held[k] = vtopp - vtopn
  let k = k + 1
end

* write the record for bootsw_post.py
setscale sample
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata samples.txt instant vin held
.endc
.end
