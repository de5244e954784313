clkgen testbench

.param duty=0 t_off=935n
.param bit0={duty-2*floor(duty/2)} bit1={floor(duty/2)-2*floor(duty/4)} bit2={floor(duty/4)}

* feed the supply
* Ramp the supply from zero because the operating point of the parked
* flops fails to converge at the slow corner.
vsup pvdd 0 pwl(0 0 5n {vdd})
rsup pvdd vdda 1

* drive the clock, enable and duty code
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.4625n 3.125n)
rclk clk_src clk 50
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

* Relax reltol because the deck holds only logic edges. The stock 1e-4
* makes the run about 1.7 times longer and moves no edge by
* more than about 10 ps.
.option reltol=1e-3

.control
set num_threads=1
save v(pvdd) v(clk) v(en) v(xdut.gap0) i(vsup) v(p1) v(p1b) v(p2) v(p2b) v(p1e) v(p1eb) v(p2e) v(p2eb) v(g0) v(g0b) v(gr) v(grb) v(l1) v(l2) v(cko) v(cr) v(crb) v(pt2)
let period = 3.125e-9
let nonoverlap_all = 1e6
let i_run_all = 0
let i_pd_all = -1e9

* Run duty code 0 through nine conversions for the refresh change-over,
* and code 7 through two conversions only.
foreach code 0 7
  if $code = 0
    alterparam duty=0
    alterparam t_off=935n
    set t_stop = 975n
  else
    alterparam duty=$code
    alterparam t_off=239.3n
    set t_stop = 280n
  end
  reset
  echo "running duty code $code"
  tran 200p $t_stop

  * find the tick grid
  let vh = vecmax(v(pvdd)) / 2
  meas tran t_clk when v(clk)=$&vh rise=1
  meas tran t_gap when v(xdut.gap0)=$&vh rise=1
  meas tran t_en when v(en)=$&vh rise=1
  meas tran t_off when v(en)=$&vh fall=1
  let t_first = t_clk + floor((t_gap - t_clk) / period) * period
  let t_conv = t_first + 32 * period
  let t_prev = t_conv - period
  let t_mid = t_conv + 2 * period
  let t_late = t_conv + 24 * period
  let cycles = (t_first - t_en) / period

  * measure the edges of the second conversion
  meas tran p1r when v(p1)=$&vh rise=1 td=$&t_conv
  meas tran p1f when v(p1)=$&vh fall=1 td=$&t_conv
  meas tran p1bf when v(p1b)=$&vh fall=1 td=$&t_conv
  meas tran p1er when v(p1e)=$&vh rise=1 td=$&t_conv
  meas tran p1ef when v(p1e)=$&vh fall=1 td=$&t_conv
  meas tran p2r when v(p2)=$&vh rise=1 td=$&t_conv
  meas tran p2f when v(p2)=$&vh fall=1 td=$&t_mid
  meas tran p2bf when v(p2b)=$&vh fall=1 td=$&t_conv
  meas tran p2ef when v(p2e)=$&vh fall=1 td=$&t_mid
  meas tran ckor when v(cko)=$&vh rise=1 td=$&t_conv
  meas tran ckof when v(cko)=$&vh fall=1 td=$&t_conv
  meas tran l1r when v(l1)=$&vh rise=1 td=$&t_late
  meas tran l1f when v(l1)=$&vh fall=1 td=$&t_conv
  meas tran l2r when v(l2)=$&vh rise=1 td=$&t_conv
  meas tran l2f when v(l2)=$&vh fall=1 td=$&t_conv
  let p1_rise_tick = (p1r - t_conv) / period
  let p1_fall_tick = (p1f - t_conv) / period
  let p1e_fall_tick = (p1ef - t_conv) / period
  let p2_rise_tick = (p2r - t_conv) / period
  let p2_fall_tick = (p2f - t_conv) / period
  let p2e_fall_tick = (p2ef - t_conv) / period
  let cko_rise_tick = (ckor - t_conv) / period
  let cko_fall_tick = (ckof - t_conv) / period
  let l1_rise_tick = (l1r - t_conv) / period
  let l1_fall_tick = (l1f - t_conv) / period
  let l2_rise_tick = (l2r - t_conv) / period
  let l2_fall_tick = (l2f - t_conv) / period
  let t_tail = t_conv + 12 * period
  meas tran pt2f when v(pt2)=$&vh fall=1 td=$&t_tail
  let l2_margin_ps = (l2r - pt2f) * 1e12
  echo "l2_after_pt2_ps_d$code = $&l2_margin_ps"
  let p1_skew_ps = (p1bf - p1r) * 1e12
  let p2_skew_ps = (p2bf - p2r) * 1e12
  echo "p1_rise_tick_d$code = $&p1_rise_tick"
  echo "p1_fall_tick_d$code = $&p1_fall_tick"
  echo "p1e_fall_tick_d$code = $&p1e_fall_tick"
  echo "p2_rise_tick_d$code = $&p2_rise_tick"
  echo "p2_fall_tick_d$code = $&p2_fall_tick"
  echo "p2e_fall_tick_d$code = $&p2e_fall_tick"
  echo "cko_rise_tick_d$code = $&cko_rise_tick"
  echo "cko_fall_tick_d$code = $&cko_fall_tick"
  echo "l1_rise_tick_d$code = $&l1_rise_tick"
  echo "l1_fall_tick_d$code = $&l1_fall_tick"
  echo "l2_rise_tick_d$code = $&l2_rise_tick"
  echo "l2_fall_tick_d$code = $&l2_fall_tick"
  echo "p1_skew_ps_d$code = $&p1_skew_ps"
  echo "p2_skew_ps_d$code = $&p2_skew_ps"

  * measure the gaps between phases
  meas tran p2f0 when v(p2)=$&vh fall=1 td=$&t_prev
  meas tran g0r when v(g0)=$&vh rise=1 td=$&t_prev
  meas tran g0f when v(g0)=$&vh fall=1 td=$&t_prev
  meas tran grr when v(gr)=$&vh rise=1 td=$&t_prev
  meas tran grf when v(gr)=$&vh fall=1 td=$&t_prev
  meas tran gr2r when v(gr)=$&vh rise=1 td=$&t_mid
  meas tran gr2f when v(gr)=$&vh fall=1 td=$&t_mid
  let gaps = vector(6)
  let gaps[0] = g0r - p2f0
  let gaps[1] = grr - p2f0
  let gaps[2] = p1r - g0f
  let gaps[3] = p1r - grf
  let gaps[4] = gr2r - p1f
  let gaps[5] = p2r - gr2f
  let gap_ps = vecmin(gaps) * 1e12
  echo "nonoverlap_ps_d$code = $&gap_ps"
  if gap_ps < nonoverlap_all
    let nonoverlap_all = gap_ps
  end

  * check the refresh duty in the first 24 ticks and later
  if $code = 0
    let t_c7 = t_first + 7 * 32 * period
    let t_c8 = t_first + 8 * 32 * period
    let t_c9 = t_first + 9 * 32 * period
    meas tran cr7 avg v(cr) from=$&t_c7 to=$&t_c8
    meas tran cr8 avg v(cr) from=$&t_c8 to=$&t_c9
    let t_switch = t_first + 24 * period
    meas tran cr0 avg v(cr) from=$&t_first to=$&t_switch
    let cr_duty_start = cr0 / (2 * vh)
    echo "cr_duty_start = $&cr_duty_start"
    let cr_duty_conv7 = cr7 / (2 * vh)
    let cr_duty_conv8 = cr8 / (2 * vh)
    echo "cr_duty_conv7 = $&cr_duty_conv7"
    echo "cr_duty_conv8 = $&cr_duty_conv8"
  end

  * measure the supply current running and parked
  * Average over whole clock periods, because the CLK pin still toggles
  * and its coupling charge cancels only over full cycles.
  let t_park = t_off + 15e-9
  let t_end = t_park + 7 * period
  let t_run = t_conv + 32 * period
  meas tran irun avg i(vsup) from=$&t_conv to=$&t_run
  meas tran ipd avg i(vsup) from=$&t_park to=$&t_end
  let i_run = -irun * 1e6
  let i_pd = -ipd * 1e6
  echo "i_run_ua_d$code = $&i_run"
  echo "i_pd_ua_d$code = $&i_pd"
  if i_run > i_run_all
    let i_run_all = i_run
  end
  if i_pd > i_pd_all
    let i_pd_all = i_pd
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
  echo "park_high_v_d$code = $&park_high"
  echo "park_low_v_d$code = $&park_low"
end

* report the figures over both codes
let p_run_uw = i_run_all * vecmax(v(pvdd))
echo "cycles_to_first = $&cycles"
echo "nonoverlap_ps = $&nonoverlap_all"
echo "i_run_ua = $&i_run_all"
echo "p_run_uw = $&p_run_uw"
echo "i_pd_ua = $&i_pd_all"
.endc

.end
