blapipe residue: stage-1 residue at the end of phi1 against a 4x slower clock, b = 7, D = 0
* written by python3 -m benches.decks residue; edit the generator, not this file
.include benches/pins.inc

* input steps at tick 7 of each conversion, in ticks so that they follow the clock
vsrcp srcp 0 pwl(0 {vcm+0.0009766}
+ {40n+74*tick} {vcm+0.0009766}
+ {40n+74*tick+100p} {vcm-0.1474609}
+ {40n+106*tick} {vcm-0.1474609}
+ {40n+106*tick+100p} {vcm-0.1005859}
+ {40n+138*tick} {vcm-0.1005859}
+ {40n+138*tick+100p} {vcm-0.0849609}
+ {40n+170*tick} {vcm-0.0849609}
+ {40n+170*tick+100p} {vcm-0.0380859}
+ {40n+202*tick} {vcm-0.0380859}
+ {40n+202*tick+100p} {vcm-0.0224609}
+ {40n+234*tick} {vcm-0.0224609}
+ {40n+234*tick+100p} {vcm+0.0244141}
+ {40n+266*tick} {vcm+0.0244141}
+ {40n+266*tick+100p} {vcm+0.0400391}
+ {40n+298*tick} {vcm+0.0400391}
+ {40n+298*tick+100p} {vcm+0.0869141}
+ )
vsrcn srcn 0 pwl(0 {vcm-0.0009766}
+ {40n+74*tick} {vcm-0.0009766}
+ {40n+74*tick+100p} {vcm+0.1474609}
+ {40n+106*tick} {vcm+0.1474609}
+ {40n+106*tick+100p} {vcm+0.1005859}
+ {40n+138*tick} {vcm+0.1005859}
+ {40n+138*tick+100p} {vcm+0.0849609}
+ {40n+170*tick} {vcm+0.0849609}
+ {40n+170*tick+100p} {vcm+0.0380859}
+ {40n+202*tick} {vcm+0.0380859}
+ {40n+202*tick+100p} {vcm+0.0224609}
+ {40n+234*tick} {vcm+0.0224609}
+ {40n+234*tick+100p} {vcm-0.0244141}
+ {40n+266*tick} {vcm-0.0244141}
+ {40n+266*tick+100p} {vcm-0.0400391}
+ {40n+298*tick} {vcm-0.0400391}
+ {40n+298*tick+100p} {vcm-0.0869141}
+ )

.save v(xdut.p1) v(xdut.p1e) v(xdut.outp) v(xdut.outn) v(srcp) v(srcn) v(pvdd) v(t1_1) v(t1_2) v(t1_3) v(t1_4) v(t1_5) v(t1_6)
.tran 1n 1154.4n 0 1n uic
.control
run
echo figures from the schematic of every block
echo "clock vin t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 early late" > residue.txt
let tick = 3.125n
let half = v(pvdd)[0] / 2
let k = 0
while k < 8
  let fall = k + 4
  meas tran tearly when v(xdut.p1e)=$&half fall=$&fall
  meas tran tlate when v(xdut.p1)=$&half fall=$&fall
  let tread = tearly - 0.1n
  let tsample = tlate - 16 * tick
  meas tran earlyp find v(xdut.outp) at=$&tread
  meas tran earlyn find v(xdut.outn) at=$&tread
  meas tran latep find v(xdut.outp) at=$&tlate
  meas tran laten find v(xdut.outn) at=$&tlate
  let early = earlyp - earlyn
  let late = latep - laten
  meas tran vinp find v(srcp) at=$&tsample
  meas tran vinn find v(srcn) at=$&tsample
  let vin = vinp - vinn
  set row = "1 $&vin"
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
  set row = "$row $&early $&late"
  echo $row >> residue.txt
  let k = k + 1
end
alterparam tick=12.5n
reset
tran 1n 4617.5n 0 1n uic
let tick = 12.5n
let half = v(pvdd)[0] / 2
let k = 0
while k < 8
  let fall = k + 4
  meas tran tearly when v(xdut.p1e)=$&half fall=$&fall
  meas tran tlate when v(xdut.p1)=$&half fall=$&fall
  let tread = tearly - 0.1n
  let tsample = tlate - 16 * tick
  meas tran earlyp find v(xdut.outp) at=$&tread
  meas tran earlyn find v(xdut.outn) at=$&tread
  meas tran latep find v(xdut.outp) at=$&tlate
  meas tran laten find v(xdut.outn) at=$&tlate
  let early = earlyp - earlyn
  let late = latep - laten
  meas tran vinp find v(srcp) at=$&tsample
  meas tran vinn find v(srcn) at=$&tsample
  let vin = vinp - vinn
  set row = "4 $&vin"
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
  set row = "$row $&early $&late"
  echo $row >> residue.txt
  let k = k + 1
end
.endc
.end
