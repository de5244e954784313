clkgen testbench

.param duty=0 pulse_on=1 t_off=333.1n
.param bit0={duty-2*floor(duty/2)} bit1={floor(duty/2)-2*floor(duty/4)} bit2={floor(duty/4)}
.param tick=3.125n
.param sine_phase={-360*1.05n/tick}

* feed the supply
* Ramp the supply from zero, so the run starts from a defined operating point.
vsup pvdd 0 pwl(0 0 5n {vdd})
rsup pvdd vdda 1

* drive the clock through 50 ohm
* The two sources are in series and one of them is flat. A flat pulse gets a
* period beyond the run, so the sine run has no clock breakpoints.
vpulse clk_a 0 pulse(0 {vdd*pulse_on} 1n 100p 100p {tick/2-100p} {pulse_on > 0.5 ? tick : 1})
vsine clk_src clk_a sin({vdd/2*(1-pulse_on)} {vdd/2*(1-pulse_on)} {1/tick} 0 0 {sine_phase})
rclk clk_src clk 50

* drive the enable and the duty code
ven en_src 0 pwl(0 0 20.3n 0 20.4n {vdd} {t_off} {vdd} {t_off+0.1n} 0)
ren en_src en 50
vd2 d2_src 0 {vdd*bit2}
vd1 d1_src 0 {vdd*bit1}
vd0 d0_src 0 {vdd*bit0}
rd2 d2_src d2 50
rd1 d1_src d1 50
rd0 d0_src d0 50

xdut clk en d2 d1 d0 cko p1 p1b p1e p1eb p2 p2b p2e p2eb g0 g0b gr grb l1 l2 cr crb pt2 vdda 0 clkgen

* load the outputs like the switches and comparators
cp1 p1 0 300f
cp1b p1b 0 300f
cp2 p2 0 300f
cp2b p2b 0 300f
cp1e p1e 0 100f
cp1eb p1eb 0 100f
cp2e p2e 0 100f
cp2eb p2eb 0 100f
cg0 g0 0 100f
cg0b g0b 0 100f
cgr gr 0 100f
cgrb grb 0 100f
* comparator clock pins with their wire: 21 on L1 (about 11 fF each), 6 on L2 (about 15 fF each)
cl1 l1 0 240f
cl2 l2 0 90f
ccko cko 0 20f
ccr cr 0 30f
ccrb crb 0 30f
cpt2 pt2 0 100f

* Use the converter's options, so the block runs through where the converter must.
.options method=trap reltol=1e-3 abstol=1e-9 vntol=1e-5 klu cshunt=1e-17

.control
set num_threads=1
save v(pvdd) v(clk) v(en) i(vsup) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb)
save v(g0) v(g0b) v(gr) v(grb) v(l1) v(l2) v(cko) v(cr) v(crb) v(pt2)
echo figures from the schematic of the clock generator
let period = 3.125e-9
let worst_gap_ps = 1e6
let worst_order_ps = 1e6
let worst_skew_ps = 0
let worst_pt2_v = 10
let worst_pd_ua = -1e9

* Run each clock with duty codes 0 and 7: three conversions, then power-down.
* The sine run keeps its step below 0.1 ns: with no breakpoint at the edges,
* a longer step across the buffer and the latches behind it can end the run with
* a NaN Newton iterate.
foreach on 1 0
  if $on = 1
    set name = _pulse_d
  else
    set name = _sine_d
  end
  foreach code 0 7
    alterparam pulse_on = $on
    alterparam duty = $code
    reset
    echo "running clock$name$code"
    if $on = 1
      tran 1n 372n 0 1n
    else
      tran 1n 372n 0 0.1n
    end

    * find the tick grid from the first tick 0
    let vh = vecmax(v(pvdd)) / 2
    let vlo = 0.1 * vecmax(v(pvdd))
    let vhi = 0.9 * vecmax(v(pvdd))
    meas tran t_clk when v(clk)=$&vh rise=1
    meas tran t_en when v(en)=$&vh rise=1
    meas tran t_dis when v(en)=$&vh fall=1
    meas tran t_g0 when v(g0)=$&vh rise=1
    let t_first = t_clk + floor((t_g0 - t_clk) / period) * period
    let t_conv = t_first + 32 * period
    let t_next = t_conv + 32 * period
    let ticks_to_first = (t_first - t_en) / period
    let d = $code

    * take the edges of the second conversion
    let t_a = t_conv - 0.5 * period
    let t_b = t_conv + 0.5 * period
    let t_c = t_conv + (15 + d) * period
    let t_e = t_conv + (15.5 + d) * period
    let t_f = t_conv + (16.5 + d) * period
    let t_g = t_conv + 31 * period
    let t_h = t_next - 0.5 * period
    meas tran p2f0 when v(p2)=$&vh fall=1 td=$&t_a
    meas tran p2br0 when v(p2b)=$&vh rise=1 td=$&t_a
    meas tran g0r when v(g0)=$&vh rise=1 td=$&t_a
    meas tran g0bf when v(g0b)=$&vh fall=1 td=$&t_a
    meas tran grr when v(gr)=$&vh rise=1 td=$&t_a
    meas tran grbf when v(grb)=$&vh fall=1 td=$&t_a
    meas tran pt2r when v(pt2)=$&vh rise=1 td=$&t_a
    meas tran l2f0 when v(l2)=$&vh fall=1 td=$&t_a
    meas tran g0f when v(g0)=$&vh fall=1 td=$&t_b
    meas tran g0br when v(g0b)=$&vh rise=1 td=$&t_b
    meas tran grf when v(gr)=$&vh fall=1 td=$&t_b
    meas tran grbr when v(grb)=$&vh rise=1 td=$&t_b
    meas tran p1r when v(p1)=$&vh rise=1 td=$&t_b
    meas tran p1bf when v(p1b)=$&vh fall=1 td=$&t_b
    meas tran p1er when v(p1e)=$&vh rise=1 td=$&t_b
    meas tran p1ebf when v(p1eb)=$&vh fall=1 td=$&t_b
    meas tran ckor when v(cko)=$&vh rise=1 td=$&t_b
    meas tran pt2f when v(pt2)=$&vh fall=1 td=$&t_c
    meas tran p1ef when v(p1e)=$&vh fall=1 td=$&t_c
    meas tran p1ebr when v(p1eb)=$&vh rise=1 td=$&t_c
    meas tran l2r when v(l2)=$&vh rise=1 td=$&t_c
    meas tran l2r10 when v(l2)=$&vlo rise=1 td=$&t_c
    meas tran l2r90 when v(l2)=$&vhi rise=1 td=$&t_c
    meas tran p1f when v(p1)=$&vh fall=1 td=$&t_e
    meas tran p1br when v(p1b)=$&vh rise=1 td=$&t_e
    meas tran gr2r when v(gr)=$&vh rise=1 td=$&t_e
    meas tran grb2f when v(grb)=$&vh fall=1 td=$&t_e
    meas tran l1f when v(l1)=$&vh fall=1 td=$&t_e
    meas tran gr2f when v(gr)=$&vh fall=1 td=$&t_f
    meas tran grb2r when v(grb)=$&vh rise=1 td=$&t_f
    meas tran p2r when v(p2)=$&vh rise=1 td=$&t_f
    meas tran p2bf when v(p2b)=$&vh fall=1 td=$&t_f
    meas tran p2er when v(p2e)=$&vh rise=1 td=$&t_f
    meas tran p2ebf when v(p2eb)=$&vh fall=1 td=$&t_f
    meas tran ckof when v(cko)=$&vh fall=1 td=$&t_f
    meas tran p2ef when v(p2e)=$&vh fall=1 td=$&t_g
    meas tran p2ebr when v(p2eb)=$&vh rise=1 td=$&t_g
    meas tran l1r when v(l1)=$&vh rise=1 td=$&t_g
    meas tran l1r10 when v(l1)=$&vlo rise=1 td=$&t_g
    meas tran l1r90 when v(l1)=$&vhi rise=1 td=$&t_g
    meas tran p2f when v(p2)=$&vh fall=1 td=$&t_h
    meas tran p2br when v(p2b)=$&vh rise=1 td=$&t_h
    meas tran l2f when v(l2)=$&vh fall=1 td=$&t_h

    * print the edges in ticks of the second conversion
    let p1_rise_tick = (p1r - t_conv) / period
    let p1_fall_tick = (p1f - t_conv) / period
    let p1e_fall_tick = (p1ef - t_conv) / period
    let p2_rise_tick = (p2r - t_conv) / period
    let p2_fall_tick = (p2f - t_conv) / period
    let p2e_fall_tick = (p2ef - t_conv) / period
    let pt2_rise_tick = (pt2r - t_conv) / period
    let pt2_fall_tick = (pt2f - t_conv) / period
    let cko_rise_tick = (ckor - t_conv) / period
    let cko_fall_tick = (ckof - t_conv) / period
    let l1_rise_tick = (l1r - t_conv) / period
    let l1_fall_tick = (l1f - t_conv) / period
    let l2_rise_tick = (l2r - t_conv) / period
    let l2_fall_tick = (l2f - t_conv) / period
    echo "ticks_to_first$name$code = $&ticks_to_first"
    echo "p1_rise_tick$name$code = $&p1_rise_tick"
    echo "p1_fall_tick$name$code = $&p1_fall_tick"
    echo "p1e_fall_tick$name$code = $&p1e_fall_tick"
    echo "p2_rise_tick$name$code = $&p2_rise_tick"
    echo "p2_fall_tick$name$code = $&p2_fall_tick"
    echo "p2e_fall_tick$name$code = $&p2e_fall_tick"
    echo "pt2_rise_tick$name$code = $&pt2_rise_tick"
    echo "pt2_fall_tick$name$code = $&pt2_fall_tick"
    echo "cko_rise_tick$name$code = $&cko_rise_tick"
    echo "cko_fall_tick$name$code = $&cko_fall_tick"
    echo "l1_rise_tick$name$code = $&l1_rise_tick"
    echo "l1_fall_tick$name$code = $&l1_fall_tick"
    echo "l2_rise_tick$name$code = $&l2_rise_tick"
    echo "l2_fall_tick$name$code = $&l2_fall_tick"

    * check the order of the latch clocks and the top plates
    let l2_after_pt2_ps = (l2r - pt2f) * 1e12
    let l2_after_p2_ps = (l2f - p2f) * 1e12
    let l1_after_p2e_ps = (l1r - p2ef) * 1e12
    let l1_after_p1_ps = (l1f - p1f) * 1e12
    let pt2_after_p2_ps = (pt2r - p2f0) * 1e12
    let l1_rise_ns = (l1r90 - l1r10) * 1e9
    let l2_rise_ns = (l2r90 - l2r10) * 1e9
    echo "l2_after_pt2_ps$name$code = $&l2_after_pt2_ps"
    echo "l2_after_p2_ps$name$code = $&l2_after_p2_ps"
    echo "l1_after_p2e_ps$name$code = $&l1_after_p2e_ps"
    echo "l1_after_p1_ps$name$code = $&l1_after_p1_ps"
    echo "pt2_after_p2_ps$name$code = $&pt2_after_p2_ps"
    echo "l1_rise_ns$name$code = $&l1_rise_ns"
    echo "l2_rise_ns$name$code = $&l2_rise_ns"
    let orders = vector(5)
    let orders[0] = l2_after_pt2_ps
    let orders[1] = l2_after_p2_ps
    let orders[2] = l1_after_p2e_ps
    let orders[3] = l1_after_p1_ps
    let orders[4] = pt2_after_p2_ps
    if vecmin(orders) < worst_order_ps
      let worst_order_ps = vecmin(orders)
    end

    * look for a low pulse on PT2 from tick 0 to the end of phi1
    let t_in = t_conv + period
    let t_out = t_conv + (15.2 + d) * period
    meas tran pt2_min min v(pt2) from=$&t_in to=$&t_out
    echo "pt2_min_v$name$code = $&pt2_min"
    if pt2_min < worst_pt2_v
      let worst_pt2_v = pt2_min
    end

    * measure the gaps between P1, P2, G0 and GR
    let gaps = vector(6)
    let gaps[0] = g0r - p2f0
    let gaps[1] = grr - p2f0
    let gaps[2] = p1r - g0f
    let gaps[3] = p1r - grf
    let gaps[4] = gr2r - p1f
    let gaps[5] = p2r - gr2f
    let gap_ps = vecmin(gaps) * 1e12
    echo "nonoverlap_ps$name$code = $&gap_ps"
    if gap_ps < worst_gap_ps
      let worst_gap_ps = gap_ps
    end

    * compare each complement with its phase
    let skews = vector(16)
    let skews[0] = p1bf - p1r
    let skews[1] = p1br - p1f
    let skews[2] = p2bf - p2r
    let skews[3] = p2br - p2f
    let skews[4] = p1ebf - p1er
    let skews[5] = p1ebr - p1ef
    let skews[6] = p2ebf - p2er
    let skews[7] = p2ebr - p2ef
    let skews[8] = g0bf - g0r
    let skews[9] = g0br - g0f
    let skews[10] = grbf - grr
    let skews[11] = grbr - grf
    let skews[12] = grb2f - gr2r
    let skews[13] = grb2r - gr2f
    let skews[14] = p2br0 - p2f0
    let skews[15] = 0
    let skew_ps = vecmax(abs(skews)) * 1e12
    echo "skew_ps$name$code = $&skew_ps"
    if skew_ps > worst_skew_ps
      let worst_skew_ps = skew_ps
    end

    * check the refresh: every other tick to tick 23 of the first conversion, then the gaps
    let t_start = t_first + 23 * period
    meas tran cr_start avg v(cr) from=$&t_first to=$&t_start
    meas tran cr_run avg v(cr) from=$&t_conv to=$&t_next
    let cr_duty_start = cr_start / (2 * vh)
    let cr_duty_run = cr_run / (2 * vh)
    echo "cr_duty_start$name$code = $&cr_duty_start"
    echo "cr_duty_run$name$code = $&cr_duty_run"

    * measure the supply current running and parked
    * Average over whole clock periods, because the CLK pin still toggles
    * and its coupling charge cancels only over full cycles.
    let t_park = t_dis + 15e-9
    let t_end = t_park + 7 * period
    meas tran irun avg i(vsup) from=$&t_conv to=$&t_next
    meas tran ipd avg i(vsup) from=$&t_park to=$&t_end
    let i_run_ua = -irun * 1e6
    let i_pd_ua = -ipd * 1e6
    echo "i_run_ua$name$code = $&i_run_ua"
    echo "i_pd_ua$name$code = $&i_pd_ua"
    if i_pd_ua > worst_pd_ua
      let worst_pd_ua = i_pd_ua
    end

    * check the parked levels
    let park_high = 0
    foreach node p1 p1e p2 p2e g0 gr l1 l2 cr cko pt2
      meas tran level max v($node) from=$&t_park to=$&t_end
      if level > park_high
        let park_high = level
      end
    end
    let park_low = 2
    foreach node p1b p1eb p2b p2eb g0b grb crb
      meas tran level min v($node) from=$&t_park to=$&t_end
      if level < park_low
        let park_low = level
      end
    end
    echo "park_high_v$name$code = $&park_high"
    echo "park_low_v$name$code = $&park_low"
  end
end

* report the worst figures over both clocks and codes
echo "nonoverlap_ps = $&worst_gap_ps"
echo "order_ps = $&worst_order_ps"
echo "skew_ps = $&worst_skew_ps"
echo "pt2_min_v = $&worst_pt2_v"
echo "i_pd_ua = $&worst_pd_ua"
.endc

.end
