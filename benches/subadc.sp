blapipe stage sub-ADC thresholds on the reference ladder
.option method=gear reltol=1e-4

* supplies, references and ladder
vhalf half 0 {vdd/2}
vrange range 0 {vrefp-vrefn}
vcommon common 0 {vcm}
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vclocksupply vddck 0 {vdd}
vrefp refpin 0 {vrefp}
rrefp refpin vrefp 10
vrefn refnin 0 {vrefn}
rrefn refnin vrefn 10
ven en 0 {vdd}
xladder vrefp vrefn en r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd 0 ladder

* latch twice, 50 ns apart
* The first decision comes at once, so that no latch is left balanced over long simulator
* steps, and sets the ladder taps to a state that a converter leaves behind. The second
* decision is read.
vclock ckin 0 pulse(0 {vdd} 0.9n 100p 100p 4.6n 50n)
rclock ckin ckpin 50
xbuffer ck ckpin vddck 0 sg13g2_buf_8

* one sub-ADC per threshold, each with its own input pair at VCM
.include cells/subadc.spice
vp1 p1 0 dc {vcm}
vn1 n1 0 dc {vcm}
vp2 p2 0 dc {vcm}
vn2 n2 0 dc {vcm}
vp3 p3 0 dc {vcm}
vn3 n3 0 dc {vcm}
vp4 p4 0 dc {vcm}
vn4 n4 0 dc {vcm}
vp5 p5 0 dc {vcm}
vn5 n5 0 dc {vcm}
vp6 p6 0 dc {vcm}
vn6 n6 0 dc {vcm}
rp1 p1 inp1 50
rn1 n1 inn1 50
rp2 p2 inp2 50
rn2 n2 inn2 50
rp3 p3 inp3 50
rn3 n3 inn3 50
rp4 p4 inp4 50
rn4 n4 inn4 50
rp5 p5 inp5 50
rn5 n5 inn5 50
rp6 p6 inp6 50
rn6 n6 inn6 50
cp1 inp1 0 1p
cn1 inn1 0 1p
cp2 inp2 0 1p
cn2 inn2 0 1p
cp3 inp3 0 1p
cn3 inn3 0 1p
cp4 inp4 0 1p
cn4 inn4 0 1p
cp5 inp5 0 1p
cn5 inn5 0 1p
cp6 inp6 0 1p
cn6 inn6 0 1p
xs1 inp1 inn1 ck r3 r5 r7 r9 r11 r13 q1 a12 a13 a14 a15 a16 b11 b12 b13 b14 b15 b16 vdd 0 subadc
xs2 inp2 inn2 ck r3 r5 r7 r9 r11 r13 a21 q2 a23 a24 a25 a26 b21 b22 b23 b24 b25 b26 vdd 0 subadc
xs3 inp3 inn3 ck r3 r5 r7 r9 r11 r13 a31 a32 q3 a34 a35 a36 b31 b32 b33 b34 b35 b36 vdd 0 subadc
xs4 inp4 inn4 ck r3 r5 r7 r9 r11 r13 a41 a42 a43 q4 a45 a46 b41 b42 b43 b44 b45 b46 vdd 0 subadc
xs5 inp5 inn5 ck r3 r5 r7 r9 r11 r13 a51 a52 a53 a54 q5 a56 b51 b52 b53 b54 b55 b56 vdd 0 subadc
xs6 inp6 inn6 ck r3 r5 r7 r9 r11 r13 a61 a62 a63 a64 a65 q6 b61 b62 b63 b64 b65 b66 vdd 0 subadc

.save v(half) v(range) v(common) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6)

.control
set num_threads=1

* design thresholds in units of VR/16: taps r3-r13, r5-r11, r7-r9 and their mirrors
let units = vector(6)
let units[0] = -10
let units[1] = -6
let units[2] = -2
let units[3] = 2
let units[4] = 6
let units[5] = 10
op
let range_now = v(range)
let common_now = v(common)
set range_volts = "$&range_now"
set common_volts = "$&common_now"
setplot const
destroy all
let nominal = units * $range_volts / 16
let span = 0.25
let lo = nominal - span
let hi = nominal + span

* bisect the six thresholds at once
let pass = 1
while pass <= 12
  let i = 0
  while i < 6
    let k = i + 1
    let x = (lo[i] + hi[i]) / 2
    let vplus = $common_volts + x / 2
    let vminus = $common_volts - x / 2
    alter vp$&k dc = $&vplus
    alter vn$&k dc = $&vminus
    let i = i + 1
  end
  tran 0.5n 56n
  let level = v(half)[0]
  let i = 0
  while i < 6
    let k = i + 1
    let x = (lo[i] + hi[i]) / 2
    meas tran q find v(q$&k) at=55.4n
    if q gt level
      let hi[i] = x
    else
      let lo[i] = x
    end
    let i = i + 1
  end
  echo "pass $&pass of 12 done"
  destroy all
  let pass = pass + 1
end

* report each threshold and the worst error
let found = (lo + hi) / 2
let error_mv = (found - nominal) * 1000
let i = 0
while i < 6
  let k = i + 1
  let threshold_mv = found[i] * 1000
  let design_mv = nominal[i] * 1000
  let e = error_mv[i]
  echo "comparator $&k: threshold $&threshold_mv mV, design $&design_mv mV, error $&e mV"
  if abs(e) gt 1000 * span - 1
    echo "comparator $&k: threshold outside the searched span"
  end
  let i = i + 1
end
let err_mv = vecmax(abs(error_mv))
print err_mv
.endc
.end
