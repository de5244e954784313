* Converter pins
* Supply 1 ohm, references 10 ohm, input 50 ohm a side, CLK 50 ohm with 100 ps edges,
* bias code 7, duty code 0 and no forcing. The benches start from zero (uic): supply and
* references ramp up in 20 ns with EN low, and EN rises at 40 ns.
.include cells/otacore.spice
.include cells/subadc.spice
.include cells/flash.spice
.include cells/blapipe.spice
vsup sup 0 pwl(0 0 20n {vdd})
rsup sup vdd 1
vpvdd pvdd 0 {vdd}
vrp vrp 0 pwl(0 0 20n {vrefp})
rrp vrp vrefp 10
vrn vrn 0 pwl(0 0 20n {vrefn})
rrn vrn vrefn 10
vvcm vcms 0 pwl(0 0 20n {vcm})
rvcm vcms vcm 10
.param clkhigh={vdd}
* tick is 3.125 ns; the residue bench reruns at four times that
.param tick=3.125n
vclk clks 0 pulse(0 {clkhigh} 0 100p 100p {tick/2-100p} {tick})
rclk clks clk 50
.param enhigh={vdd}
ven ens 0 pwl(0 0 40n 0 40.1n {enhigh})
ren ens en 50
rinp srcp vinp 50
rinn srcn vinn 50
* duty code pins, 0 unless a bench sets them
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdut vdd 0 vinp vinn vrefp vrefn vcm clk en vdd vdd vdd d2 d1 d0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6
+ t3_1 t3_2 t3_3 t3_4 t3_5 t3_6 t3_7 t3_8 t3_9 t3_10 t3_11 t3_12 t3_13 t3_14 t3_15 cko blapipe
* logic inputs on the decisions and CKO
ct1_1 t1_1 0 10f
ct1_2 t1_2 0 10f
ct1_3 t1_3 0 10f
ct1_4 t1_4 0 10f
ct1_5 t1_5 0 10f
ct1_6 t1_6 0 10f
ct2_1 t2_1 0 10f
ct2_2 t2_2 0 10f
ct2_3 t2_3 0 10f
ct2_4 t2_4 0 10f
ct2_5 t2_5 0 10f
ct2_6 t2_6 0 10f
ct3_1 t3_1 0 10f
ct3_2 t3_2 0 10f
ct3_3 t3_3 0 10f
ct3_4 t3_4 0 10f
ct3_5 t3_5 0 10f
ct3_6 t3_6 0 10f
ct3_7 t3_7 0 10f
ct3_8 t3_8 0 10f
ct3_9 t3_9 0 10f
ct3_10 t3_10 0 10f
ct3_11 t3_11 0 10f
ct3_12 t3_12 0 10f
ct3_13 t3_13 0 10f
ct3_14 t3_14 0 10f
ct3_15 t3_15 0 10f
ccko cko 0 10f
