comparator threshold against input common mode
* written by python3 -m benches.comparator_cm; edit the generator, not this file
.option method=gear reltol=1e-4

* feed supplies and references
vhalf half 0 {vdd/2}
vsupply vsup 0 {vdd}
rsupply vsup vdd 1
vclocksupply vddck 0 {vdd}
vrefp refpin 0 {vrefp}
rrefp refpin vrefp 10
vrefn refnin 0 {vrefn}
rrefn refnin vrefn 10
ven en 0 {vdd}
xladder vrefp vrefn en r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 r15 vdd 0 ladder

* latch twice, 100 ns apart, 4.7 ns high
vclock ckin 0 pulse(0 {vdd} 9.9n 100p 100p 4.6n 100n)
rclock ckin ckpin 50
xbuf1 ck1 ckpin vddck 0 sg13g2_buf_8
xbuf2 ck2 ckpin vddck 0 sg13g2_buf_8
xw1 ck1 0 cparasitic c=20f
xw2 ck2 0 cparasitic c=20f

* one comparator per threshold and common mode, inputs set by the search below
vp0 p0 0 dc 0.5
vn0 n0 0 dc 0.5
rp0 p0 inp0 50
rn0 n0 inn0 50
cp0 inp0 0 1p
cn0 inn0 0 1p
xc0 inp0 inn0 r9 r7 ck1 q0 qb0 vdd 0 strongarm
cq0 q0 0 10f
cqb0 qb0 0 10f
vp1 p1 0 dc 0.52
vn1 n1 0 dc 0.52
rp1 p1 inp1 50
rn1 n1 inn1 50
cp1 inp1 0 1p
cn1 inn1 0 1p
xc1 inp1 inn1 r9 r7 ck1 q1 qb1 vdd 0 strongarm
cq1 q1 0 10f
cqb1 qb1 0 10f
vp2 p2 0 dc 0.55
vn2 n2 0 dc 0.55
rp2 p2 inp2 50
rn2 n2 inn2 50
cp2 inp2 0 1p
cn2 inn2 0 1p
xc2 inp2 inn2 r9 r7 ck1 q2 qb2 vdd 0 strongarm
cq2 q2 0 10f
cqb2 qb2 0 10f
vp3 p3 0 dc 0.5800000000000001
vn3 n3 0 dc 0.5800000000000001
rp3 p3 inp3 50
rn3 n3 inn3 50
cp3 inp3 0 1p
cn3 inn3 0 1p
xc3 inp3 inn3 r9 r7 ck1 q3 qb3 vdd 0 strongarm
cq3 q3 0 10f
cqb3 qb3 0 10f
vp4 p4 0 dc 0.6000000000000001
vn4 n4 0 dc 0.6000000000000001
rp4 p4 inp4 50
rn4 n4 inn4 50
cp4 inp4 0 1p
cn4 inn4 0 1p
xc4 inp4 inn4 r9 r7 ck1 q4 qb4 vdd 0 strongarm
cq4 q4 0 10f
cqb4 qb4 0 10f
vp5 p5 0 dc 0.5
vn5 n5 0 dc 0.5
rp5 p5 inp5 50
rn5 n5 inn5 50
cp5 inp5 0 1p
cn5 inn5 0 1p
xc5 inp5 inn5 r7 r9 ck1 q5 qb5 vdd 0 strongarm
cq5 q5 0 10f
cqb5 qb5 0 10f
vp6 p6 0 dc 0.52
vn6 n6 0 dc 0.52
rp6 p6 inp6 50
rn6 n6 inn6 50
cp6 inp6 0 1p
cn6 inn6 0 1p
xc6 inp6 inn6 r7 r9 ck1 q6 qb6 vdd 0 strongarm
cq6 q6 0 10f
cqb6 qb6 0 10f
vp7 p7 0 dc 0.55
vn7 n7 0 dc 0.55
rp7 p7 inp7 50
rn7 n7 inn7 50
cp7 inp7 0 1p
cn7 inn7 0 1p
xc7 inp7 inn7 r7 r9 ck1 q7 qb7 vdd 0 strongarm
cq7 q7 0 10f
cqb7 qb7 0 10f
vp8 p8 0 dc 0.5800000000000001
vn8 n8 0 dc 0.5800000000000001
rp8 p8 inp8 50
rn8 n8 inn8 50
cp8 inp8 0 1p
cn8 inn8 0 1p
xc8 inp8 inn8 r7 r9 ck1 q8 qb8 vdd 0 strongarm
cq8 q8 0 10f
cqb8 qb8 0 10f
vp9 p9 0 dc 0.6000000000000001
vn9 n9 0 dc 0.6000000000000001
rp9 p9 inp9 50
rn9 n9 inn9 50
cp9 inp9 0 1p
cn9 inn9 0 1p
xc9 inp9 inn9 r7 r9 ck1 q9 qb9 vdd 0 strongarm
cq9 q9 0 10f
cqb9 qb9 0 10f
vp10 p10 0 dc 0.5
vn10 n10 0 dc 0.5
rp10 p10 inp10 50
rn10 n10 inn10 50
cp10 inp10 0 1p
cn10 inn10 0 1p
xc10 inp10 inn10 r13 r3 ck1 q10 qb10 vdd 0 strongarm
cq10 q10 0 10f
cqb10 qb10 0 10f
vp11 p11 0 dc 0.52
vn11 n11 0 dc 0.52
rp11 p11 inp11 50
rn11 n11 inn11 50
cp11 inp11 0 1p
cn11 inn11 0 1p
xc11 inp11 inn11 r13 r3 ck1 q11 qb11 vdd 0 strongarm
cq11 q11 0 10f
cqb11 qb11 0 10f
vp12 p12 0 dc 0.55
vn12 n12 0 dc 0.55
rp12 p12 inp12 50
rn12 n12 inn12 50
cp12 inp12 0 1p
cn12 inn12 0 1p
xc12 inp12 inn12 r13 r3 ck1 q12 qb12 vdd 0 strongarm
cq12 q12 0 10f
cqb12 qb12 0 10f
vp13 p13 0 dc 0.5800000000000001
vn13 n13 0 dc 0.5800000000000001
rp13 p13 inp13 50
rn13 n13 inn13 50
cp13 inp13 0 1p
cn13 inn13 0 1p
xc13 inp13 inn13 r13 r3 ck1 q13 qb13 vdd 0 strongarm
cq13 q13 0 10f
cqb13 qb13 0 10f
vp14 p14 0 dc 0.6000000000000001
vn14 n14 0 dc 0.6000000000000001
rp14 p14 inp14 50
rn14 n14 inn14 50
cp14 inp14 0 1p
cn14 inn14 0 1p
xc14 inp14 inn14 r13 r3 ck1 q14 qb14 vdd 0 strongarm
cq14 q14 0 10f
cqb14 qb14 0 10f
vp15 p15 0 dc 0.5
vn15 n15 0 dc 0.5
rp15 p15 inp15 50
rn15 n15 inn15 50
cp15 inp15 0 1p
cn15 inn15 0 1p
xc15 inp15 inn15 r3 r13 ck2 q15 qb15 vdd 0 strongarm
cq15 q15 0 10f
cqb15 qb15 0 10f
vp16 p16 0 dc 0.52
vn16 n16 0 dc 0.52
rp16 p16 inp16 50
rn16 n16 inn16 50
cp16 inp16 0 1p
cn16 inn16 0 1p
xc16 inp16 inn16 r3 r13 ck2 q16 qb16 vdd 0 strongarm
cq16 q16 0 10f
cqb16 qb16 0 10f
vp17 p17 0 dc 0.55
vn17 n17 0 dc 0.55
rp17 p17 inp17 50
rn17 n17 inn17 50
cp17 inp17 0 1p
cn17 inn17 0 1p
xc17 inp17 inn17 r3 r13 ck2 q17 qb17 vdd 0 strongarm
cq17 q17 0 10f
cqb17 qb17 0 10f
vp18 p18 0 dc 0.5800000000000001
vn18 n18 0 dc 0.5800000000000001
rp18 p18 inp18 50
rn18 n18 inn18 50
cp18 inp18 0 1p
cn18 inn18 0 1p
xc18 inp18 inn18 r3 r13 ck2 q18 qb18 vdd 0 strongarm
cq18 q18 0 10f
cqb18 qb18 0 10f
vp19 p19 0 dc 0.6000000000000001
vn19 n19 0 dc 0.6000000000000001
rp19 p19 inp19 50
rn19 n19 inn19 50
cp19 inp19 0 1p
cn19 inn19 0 1p
xc19 inp19 inn19 r3 r13 ck2 q19 qb19 vdd 0 strongarm
cq19 q19 0 10f
cqb19 qb19 0 10f
vp20 p20 0 dc 0.5
vn20 n20 0 dc 0.5
rp20 p20 inp20 50
rn20 n20 inn20 50
cp20 inp20 0 1p
cn20 inn20 0 1p
xc20 inp20 inn20 r15 r1 ck2 q20 qb20 vdd 0 strongarm
cq20 q20 0 10f
cqb20 qb20 0 10f
vp21 p21 0 dc 0.52
vn21 n21 0 dc 0.52
rp21 p21 inp21 50
rn21 n21 inn21 50
cp21 inp21 0 1p
cn21 inn21 0 1p
xc21 inp21 inn21 r15 r1 ck2 q21 qb21 vdd 0 strongarm
cq21 q21 0 10f
cqb21 qb21 0 10f
vp22 p22 0 dc 0.55
vn22 n22 0 dc 0.55
rp22 p22 inp22 50
rn22 n22 inn22 50
cp22 inp22 0 1p
cn22 inn22 0 1p
xc22 inp22 inn22 r15 r1 ck2 q22 qb22 vdd 0 strongarm
cq22 q22 0 10f
cqb22 qb22 0 10f
vp23 p23 0 dc 0.5800000000000001
vn23 n23 0 dc 0.5800000000000001
rp23 p23 inp23 50
rn23 n23 inn23 50
cp23 inp23 0 1p
cn23 inn23 0 1p
xc23 inp23 inn23 r15 r1 ck2 q23 qb23 vdd 0 strongarm
cq23 q23 0 10f
cqb23 qb23 0 10f
vp24 p24 0 dc 0.6000000000000001
vn24 n24 0 dc 0.6000000000000001
rp24 p24 inp24 50
rn24 n24 inn24 50
cp24 inp24 0 1p
cn24 inn24 0 1p
xc24 inp24 inn24 r15 r1 ck2 q24 qb24 vdd 0 strongarm
cq24 q24 0 10f
cqb24 qb24 0 10f
vp25 p25 0 dc 0.5
vn25 n25 0 dc 0.5
rp25 p25 inp25 50
rn25 n25 inn25 50
cp25 inp25 0 1p
cn25 inn25 0 1p
xc25 inp25 inn25 r1 r15 ck2 q25 qb25 vdd 0 strongarm
cq25 q25 0 10f
cqb25 qb25 0 10f
vp26 p26 0 dc 0.52
vn26 n26 0 dc 0.52
rp26 p26 inp26 50
rn26 n26 inn26 50
cp26 inp26 0 1p
cn26 inn26 0 1p
xc26 inp26 inn26 r1 r15 ck2 q26 qb26 vdd 0 strongarm
cq26 q26 0 10f
cqb26 qb26 0 10f
vp27 p27 0 dc 0.55
vn27 n27 0 dc 0.55
rp27 p27 inp27 50
rn27 n27 inn27 50
cp27 inp27 0 1p
cn27 inn27 0 1p
xc27 inp27 inn27 r1 r15 ck2 q27 qb27 vdd 0 strongarm
cq27 q27 0 10f
cqb27 qb27 0 10f
vp28 p28 0 dc 0.5800000000000001
vn28 n28 0 dc 0.5800000000000001
rp28 p28 inp28 50
rn28 n28 inn28 50
cp28 inp28 0 1p
cn28 inn28 0 1p
xc28 inp28 inn28 r1 r15 ck2 q28 qb28 vdd 0 strongarm
cq28 q28 0 10f
cqb28 qb28 0 10f
vp29 p29 0 dc 0.6000000000000001
vn29 n29 0 dc 0.6000000000000001
rp29 p29 inp29 50
rn29 n29 inn29 50
cp29 inp29 0 1p
cn29 inn29 0 1p
xc29 inp29 inn29 r1 r15 ck2 q29 qb29 vdd 0 strongarm
cq29 q29 0 10f
cqb29 qb29 0 10f

.save v(half) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29)

.control
set num_threads=1
let cm = vector(30)
let nominal = vector(30)
let cm[0] = 0.5000
let nominal[0] = 0.06250
let cm[1] = 0.5200
let nominal[1] = 0.06250
let cm[2] = 0.5500
let nominal[2] = 0.06250
let cm[3] = 0.5800
let nominal[3] = 0.06250
let cm[4] = 0.6000
let nominal[4] = 0.06250
let cm[5] = 0.5000
let nominal[5] = -0.06250
let cm[6] = 0.5200
let nominal[6] = -0.06250
let cm[7] = 0.5500
let nominal[7] = -0.06250
let cm[8] = 0.5800
let nominal[8] = -0.06250
let cm[9] = 0.6000
let nominal[9] = -0.06250
let cm[10] = 0.5000
let nominal[10] = 0.31250
let cm[11] = 0.5200
let nominal[11] = 0.31250
let cm[12] = 0.5500
let nominal[12] = 0.31250
let cm[13] = 0.5800
let nominal[13] = 0.31250
let cm[14] = 0.6000
let nominal[14] = 0.31250
let cm[15] = 0.5000
let nominal[15] = -0.31250
let cm[16] = 0.5200
let nominal[16] = -0.31250
let cm[17] = 0.5500
let nominal[17] = -0.31250
let cm[18] = 0.5800
let nominal[18] = -0.31250
let cm[19] = 0.6000
let nominal[19] = -0.31250
let cm[20] = 0.5000
let nominal[20] = 0.43750
let cm[21] = 0.5200
let nominal[21] = 0.43750
let cm[22] = 0.5500
let nominal[22] = 0.43750
let cm[23] = 0.5800
let nominal[23] = 0.43750
let cm[24] = 0.6000
let nominal[24] = 0.43750
let cm[25] = 0.5000
let nominal[25] = -0.43750
let cm[26] = 0.5200
let nominal[26] = -0.43750
let cm[27] = 0.5500
let nominal[27] = -0.43750
let cm[28] = 0.5800
let nominal[28] = -0.43750
let cm[29] = 0.6000
let nominal[29] = -0.43750
let lo = nominal - 0.12
let hi = nominal + 0.12

* bisect every threshold at once
let pass = 1
while pass <= 12
  let i = 0
  while i < 30
    let x = (lo[i] + hi[i]) / 2
    let vplus = cm[i] + x / 2
    let vminus = cm[i] - x / 2
    alter vp$&i dc = $&vplus
    alter vn$&i dc = $&vminus
    let i = i + 1
  end
  tran 0.5n 115n
  let hv = v(half)[0]
  let i = 0
  while i < 30
    let x = (lo[i] + hi[i]) / 2
    let q = -1
    meas tran q find v(q$&i) at=114.5n
    if q lt 0
      echo "error: no decision read from comparator $&i"
    end
    if q gt hv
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

* print every threshold and its shift from the one at VCM
let found = (lo + hi) / 2
let error_mv = (found - nominal) * 1000
let shift_mv = error_mv * 0
let t = 0
while t < 6
  let centre = 5 * t + 2
  let c = 0
  while c < 5
    let i = 5 * t + c
    let shift_mv[i] = error_mv[i] - error_mv[centre]
    let th_mv = found[i] * 1000
    let cm_mv = (cm[i] - 0.55) * 1000
    let e = error_mv[i]
    let s = shift_mv[i]
    echo "threshold $&th_mv mV at common mode $&cm_mv mV: error $&e mV, shift $&s mV"
    let c = c + 1
  end
  let t = t + 1
end

* take the worst shift of each group
let near = vector(30) * 0
let far = vector(30) * 0
let i = 0
while i < 30
  let c = i - 5 * floor(i / 5)
  if c ne 2
    let far[i] = 1
  end
  if c eq 1 or c eq 3
    let near[i] = 1
  end
  let i = i + 1
end
let near_mv = abs(shift_mv) * near
let far_mv = abs(shift_mv) * far
let cm_error_inner_30_mv = vecmax(near_mv[0,9])
let cm_error_inner_50_mv = vecmax(far_mv[0,9])
let cm_error_subadc_30_mv = vecmax(near_mv[10,19])
let cm_error_subadc_50_mv = vecmax(far_mv[10,19])
let cm_error_outer_30_mv = vecmax(near_mv[20,29])
let cm_error_outer_50_mv = vecmax(far_mv[20,29])
print cm_error_inner_30_mv cm_error_inner_50_mv cm_error_subadc_30_mv cm_error_subadc_50_mv cm_error_outer_30_mv cm_error_outer_50_mv
.endc
.end
