blapipe power: b = 7, D = 0, -1 dBFS sine near Nyquist, 10 MS/s
.include benches/pins.inc

* 4.88 MHz sine at -1 dBFS; power averaged over conversions 3 to 6
vsrcp srcp 0 sin({vcm} 0.2228 4.8828125meg 0)
vsrcn srcn 0 sin({vcm} -0.2228 4.8828125meg 0)

.include benches/latch_points.inc
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 klu cshunt=1e-17
.save v(sup) v(vdd) v(vrp) v(vrefp) v(vrn) v(vrefn) v(vcms) v(vcm)
.tran 1n 750n 0 1n uic
.control
run
echo figures from the schematic of every block
let pvdd_w = v(vdd) * (v(sup) - v(vdd))
let prefp_w = v(vrefp) * (v(vrp) - v(vrefp)) / 10
let prefn_w = v(vrefn) * (v(vrn) - v(vrefn)) / 10
let pvcm_w = v(vcm) * (v(vcms) - v(vcm)) / 10
meas tran supply_w avg pvdd_w from=350n to=750n
meas tran refp_w avg prefp_w from=350n to=750n
meas tran refn_w avg prefn_w from=350n to=750n
meas tran vcm_w avg pvcm_w from=350n to=750n
let mw = (supply_w + refp_w + refn_w + vcm_w) * 1e3
let supply_mw = supply_w * 1e3
let ref_mw = (refp_w + refn_w + vcm_w) * 1e3
print mw supply_mw ref_mw
.endc
.end
