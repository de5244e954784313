blapipe power-down: EN low, CLK running, then CLK stopped
.include benches/pins.inc

vsrcp srcp 0 {vcm}
vsrcn srcn 0 {vcm}
.param enhigh=0

.save v(sup) v(vdd) v(vrp) v(vrefp) v(vrn) v(vrefn) v(vcms) v(vcm)
.tran 1n 250n 0 1n uic
.control
run
echo figures from the schematic of every block; the retained logic is not in the netlist yet
let isup = v(sup) - v(vdd)
let iref = (v(vrp) - v(vrefp) + v(vrn) - v(vrefn) + v(vcms) - v(vcm)) / 10
meas tran running_sup avg isup from=150n to=250n
meas tran running_ref avg iref from=150n to=250n
let ua = (running_sup + running_ref) * 1e6
print ua
alterparam clkhigh=0
reset
run
let isup = v(sup) - v(vdd)
let iref = (v(vrp) - v(vrefp) + v(vrn) - v(vrefn) + v(vcms) - v(vcm)) / 10
meas tran still_sup avg isup from=150n to=250n
meas tran still_ref avg iref from=150n to=250n
let analog_ua = (still_sup + still_ref) * 1e6
let clock_ua = tran1.ua - analog_ua
print analog_ua clock_ua
.endc
.end
