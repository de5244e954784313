comparator, sub-ADC, flash and ladder testbench
.option method=gear reltol=1e-4
.include cells/subadc.spice
.include cells/flash.spice

* feed supplies and references
vhalf half 0 {vdd/2}
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vclocksupply vddck 0 {vdd}
vrefp refpin 0 {vrefp}
rrefp refpin vrefp 10
vrefn refnin 0 {vrefn}
rrefn refnin vrefn 10

* clock the latches through buffers, 4.7 ns high in every conversion
vclock ckin 0 pulse(0 {vdd} 89.9n 100p 100p 4.6n 100n)
rclock ckin ckpin 50
xbuf1 ck1 ckpin vddck 0 sg13g2_buf_8
xbuf2 ck2 ckpin vddck 0 sg13g2_buf_8
xbuf3 ck3 ckpin vddck 0 sg13g2_buf_8
xw1 ck1 0 cparasitic c=10f
xw2 ck2 0 cparasitic c=10f
xw3 ck3 0 cparasitic c=20f

* step the input once per conversion
vinp inpsrc 0 pwl( 0 0.32875 1e-07 0.32875 1.01e-07 0.33375 2e-07 0.33375 2.01e-07 0.36 3e-07 0.36
+ 3.01e-07 0.365 4e-07 0.365 4.01e-07 0.39125 5e-07 0.39125 5.01e-07 0.39625 6e-07 0.39625
+ 6.01e-07 0.4225 7e-07 0.4225 7.01e-07 0.4275 8e-07 0.4275 8.01e-07 0.45375 9e-07 0.45375
+ 9.01e-07 0.45875 1e-06 0.45875 1.001e-06 0.485 1.1e-06 0.485 1.101e-06 0.49 1.2e-06 0.49
+ 1.201e-06 0.51625 1.3e-06 0.51625 1.301e-06 0.52125 1.4e-06 0.52125 1.401e-06 0.5475 1.5e-06 0.5475
+ 1.501e-06 0.5525 1.6e-06 0.5525 1.601e-06 0.57875 1.7e-06 0.57875 1.701e-06 0.58375 1.8e-06 0.58375
+ 1.801e-06 0.61 1.9e-06 0.61 1.901e-06 0.615 2e-06 0.615 2.001e-06 0.64125 2.1e-06 0.64125
+ 2.101e-06 0.64625 2.2e-06 0.64625 2.201e-06 0.6725 2.3e-06 0.6725 2.301e-06 0.6775 2.4e-06 0.6775
+ 2.401e-06 0.70375 2.5e-06 0.70375 2.501e-06 0.70875 2.6e-06 0.70875 2.601e-06 0.735 2.7e-06 0.735
+ 2.701e-06 0.74 2.8e-06 0.74 2.801e-06 0.76625 2.9e-06 0.76625 2.901e-06 0.77125 3e-06 0.77125
+ 3.001e-06 0.5495 3.1e-06 0.5495 3.101e-06 0.5505 3.2e-06 0.5505 3.201e-06 0.5495 3.3e-06 0.5495)
vinn innsrc 0 pwl( 0 0.77125 1e-07 0.77125 1.01e-07 0.76625 2e-07 0.76625 2.01e-07 0.74 3e-07 0.74
+ 3.01e-07 0.735 4e-07 0.735 4.01e-07 0.70875 5e-07 0.70875 5.01e-07 0.70375 6e-07 0.70375
+ 6.01e-07 0.6775 7e-07 0.6775 7.01e-07 0.6725 8e-07 0.6725 8.01e-07 0.64625 9e-07 0.64625
+ 9.01e-07 0.64125 1e-06 0.64125 1.001e-06 0.615 1.1e-06 0.615 1.101e-06 0.61 1.2e-06 0.61
+ 1.201e-06 0.58375 1.3e-06 0.58375 1.301e-06 0.57875 1.4e-06 0.57875 1.401e-06 0.5525 1.5e-06 0.5525
+ 1.501e-06 0.5475 1.6e-06 0.5475 1.601e-06 0.52125 1.7e-06 0.52125 1.701e-06 0.51625 1.8e-06 0.51625
+ 1.801e-06 0.49 1.9e-06 0.49 1.901e-06 0.485 2e-06 0.485 2.001e-06 0.45875 2.1e-06 0.45875
+ 2.101e-06 0.45375 2.2e-06 0.45375 2.201e-06 0.4275 2.3e-06 0.4275 2.301e-06 0.4225 2.4e-06 0.4225
+ 2.401e-06 0.39625 2.5e-06 0.39625 2.501e-06 0.39125 2.6e-06 0.39125 2.601e-06 0.365 2.7e-06 0.365
+ 2.701e-06 0.36 2.8e-06 0.36 2.801e-06 0.33375 2.9e-06 0.33375 2.901e-06 0.32875 3e-06 0.32875
+ 3.001e-06 0.5505 3.1e-06 0.5505 3.101e-06 0.5495 3.2e-06 0.5495 3.201e-06 0.5505 3.3e-06 0.5505)
rinp1 inpsrc inp1 50
rinn1 innsrc inn1 50

* load the input pins with the stage-1 sampling capacitors
csample1p inp1 0 1p
csample1n inn1 0 1p

* stand in for the amplifier output with its sampling capacitors
rinp2 inpsrc inp2 50
rinn2 innsrc inn2 50
csample2p inp2 0 1p
csample2n inn2 0 1p

* place the blocks
ven en 0 {vdd}
xladder vrefp vrefn en r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd 0 ladder
xstage1 inp1 inn1 ck1 r3 r5 r7 r9 r11 r13 a1 a2 a3 a4 a5 a6 vdd 0 subadc
xstage2 inp2 inn2 ck2 r3 r5 r7 r9 r11 r13 b1 b2 b3 b4 b5 b6 vdd 0 subadc
xflash inp2 inn2 ck3 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vdd 0 flash

* load the outputs
ca1 a1 0 10f
ca2 a2 0 10f
ca3 a3 0 10f
ca4 a4 0 10f
ca5 a5 0 10f
ca6 a6 0 10f
cb1 b1 0 10f
cb2 b2 0 10f
cb3 b3 0 10f
cb4 b4 0 10f
cb5 b5 0 10f
cb6 b6 0 10f
cf1 f1 0 10f
cf2 f2 0 10f
cf3 f3 0 10f
cf4 f4 0 10f
cf5 f5 0 10f
cf6 f6 0 10f
cf7 f7 0 10f
cf8 f8 0 10f
cf9 f9 0 10f
cf10 f10 0 10f
cf11 f11 0 10f
cf12 f12 0 10f
cf13 f13 0 10f
cf14 f14 0 10f
cf15 f15 0 10f

.save v(half) v(ck1) v(ck3) i(vsupply) i(vrefp) i(vrefn) v(r3) v(r8) v(r13) v(inp1) v(inn1) v(inp2) v(inn2) v(r2) v(r14)
+ v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5) v(a6) v(b6)
+ v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(f8) v(f9) v(f10) v(f11) v(f12) v(f13) v(f14) v(f15) v(xflash.q8)

.control
set num_threads=1
echo "running 33 conversions"
tran 0.5n 3300n
let hv = v(half)[0]

* check every comparator 5 mV each side of every threshold
let errors = 0
let step = 1
while step <= 15
  let side = 0
  while side <= 1
    let conv = 2 * (step - 1) + side
    let tsample = conv * 100n + 99n
    let level = (step - 8) * 0.0625 + (2 * side - 1) * 0.005
    let k = 1
    while k <= 15
      meas tran q find v(f$&k) at=$&tsample
      let expected = level gt (k - 8) * 0.0625
      let decided = q gt hv
      if decided ne expected
        let errors = errors + 1
        echo "error: flash T$&k at level $&level"
      end
      let k = k + 1
    end
    let k = 1
    while k <= 6
      let expected = level gt (2 * k - 7) * 0.0625
      meas tran q find v(a$&k) at=$&tsample
      let decided = q gt hv
      if decided ne expected
        let errors = errors + 1
        echo "error: stage-1 T$&k at level $&level"
      end
      meas tran q find v(b$&k) at=$&tsample
      let decided = q gt hv
      if decided ne expected
        let errors = errors + 1
        echo "error: stage-2 T$&k at level $&level"
      end
      let k = k + 1
    end
    echo "conversion $&conv checked at level $&level"
    let side = side + 1
  end
  let step = step + 1
end
let threshold_errors = errors
print threshold_errors

* time the decision at 1 mV overdrive, flash T8 both ways
meas tran tckp when v(ck3)=v(half) rise=1 from=3185n
meas tran tqp when v(f8)=v(half) rise=1 from=3185n
meas tran tckn when v(ck3)=v(half) rise=1 from=3285n
meas tran tqn when v(xflash.q8)=v(half) rise=1 from=3285n
let t_decide_ns = (tqp - tckp) * 1e9
if tqn - tckn gt tqp - tckp
  let t_decide_ns = (tqn - tckn) * 1e9
end
print t_decide_ns

* average the supply and reference currents
meas tran isupply avg i(vsupply) from=100n to=3300n
meas tran iref avg i(vrefp) from=100n to=3300n
let i_ua = -isupply * 1e6
let iref_ua = -iref * 1e6
print i_ua iref_ua
.endc
.end
