blapipe quick: 4 DC levels at code centres, b = 7, D = 0, design gains
* written by python3 -m benches.decks quick; edit the generator, not this file
.include benches/pins.inc

* differential input, one level a conversion from conversion 1 on
vsrcp srcp 0 pwl(0 {vcm+0.0009766}
+ 171.250n {vcm+0.0009766}
+ 171.350n {vcm-0.1708984}
+ 271.250n {vcm-0.1708984}
+ 271.350n {vcm-0.0537109}
+ 371.250n {vcm-0.0537109}
+ 371.350n {vcm+0.0634766}
+ 471.250n {vcm+0.0634766}
+ 471.350n {vcm+0.1806641}
+ )
vsrcn srcn 0 pwl(0 {vcm-0.0009766}
+ 171.250n {vcm-0.0009766}
+ 171.350n {vcm+0.1708984}
+ 271.250n {vcm+0.1708984}
+ 271.350n {vcm+0.0537109}
+ 371.250n {vcm+0.0537109}
+ 371.350n {vcm-0.0634766}
+ 471.250n {vcm-0.0634766}
+ 471.350n {vcm-0.1806641}
+ )

.save v(cko) v(srcp) v(srcn) v(pvdd) v(xdut.outp) v(xdut.outn)
.save v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6) v(t2_1) v(t2_2) v(t2_3) v(t2_4) v(t2_5) v(t2_6) v(t3_1) v(t3_2) v(t3_3) v(t3_4) v(t3_5) v(t3_6) v(t3_7) v(t3_8) v(t3_9) v(t3_10) v(t3_11) v(t3_12) v(t3_13) v(t3_14) v(t3_15)
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 klu cshunt=1e-17
.tran 1n 679.4n 0 1n uic
.control
run
echo figures from the schematic of every block
let half = v(pvdd)[0] / 2
let tick = 3.125n
echo "edge time vin vdd t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15" > decisions.txt
let k = 1
while k <= 7
  meas tran tcko when v(cko)=$&half rise=$&k
  let tsample = tcko - 8.5 * tick
  let tread = tcko + 0.3n
  meas tran vinp find v(srcp) at=$&tsample
  meas tran vinn find v(srcn) at=$&tsample
  let vin = vinp - vinn
  meas tran vsup find v(pvdd) at=$&tread
  set row = "$&k $&tcko $&vin $&vsup"
  meas tran b find v(t1_1) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t1_2) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t1_3) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t1_4) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t1_5) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t1_6) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t2_1) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t2_2) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t2_3) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t2_4) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t2_5) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t2_6) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_1) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_2) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_3) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_4) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_5) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_6) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_7) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_8) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_9) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_10) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_11) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_12) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_13) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_14) at=$&tread
  set row = "$row $&b"
  meas tran b find v(t3_15) at=$&tread
  set row = "$row $&b"
  echo $row >> decisions.txt
  let k = k + 1
end
meas tran outp_avg avg v(xdut.outp)
meas tran outn_avg avg v(xdut.outn)
echo "$&outp_avg $&outn_avg" > analog.txt
.endc
.end
