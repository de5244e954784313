blapipe residue: stage-1 residue at the end of phi1 against a 4x slower clock, b = 7, D = 0
* written by python3 -m model.decks residue; edit the generator, not this file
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

.save v(xdut.p1) v(xdut.outp) v(xdut.outn) v(pvdd)
.tran 1n 1154.4n 0 1n uic
.control
run
echo figures from the schematic of every block
let half = v(pvdd)[0] / 2
let fast = vector(8)
let k = 0
while k < 8
  let fall = k + 4
  meas tran tend when v(xdut.p1)=$&half fall=$&fall
  let tread = tend - 0.15n
  meas tran r find v(xdut.outp)-v(xdut.outn) at=$&tread
  let fast[k] = r
  let k = k + 1
end
alterparam tick=12.5n
reset
tran 1n 4617.5n 0 1n uic
let half = v(pvdd)[0] / 2
let err = 0
let k = 0
while k < 8
  let fall = k + 4
  meas tran tend when v(xdut.p1)=$&half fall=$&fall
  let tread = tend - 0.15n
  meas tran r find v(xdut.outp)-v(xdut.outn) at=$&tread
  let d = abs(r - tran1.fast[k])
  if d > err
    let err = d
  end
  let k = k + 1
end
let err_pct = err * 100
print err_pct
.endc
.end
