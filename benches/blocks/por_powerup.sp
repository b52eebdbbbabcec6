* por: release against the working floor of a level shifter, VDD ramps of 10 us and 100 ms with EN high, then EN low and high
* needs build/sequencer.spice (make build/sequencer.spice)
.include ../../cells/por.spice
.include ../../cells/vddl_reg.spice
.include ../../cells/level_up.spice
.include ../../build/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tramp=10u
.param tap=3
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear maxord=1 chgtol=1e-16

* SUPPLY, TAP AND VDDL
* divider stand-in: the ideal tap behind the divider's 300 MOhm source resistance
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Bladder ladder 0 V=v(vdd)*{tap}/8
Rtap ladder tl 300meg
Ctap tl 0 5f
Xreg vdd 0 tl vddl vddl_reg

* EN: TIED HIGH THROUGH 100 KOHM, PULLED LOW FROM 20 MS TO 25 MS AFTER THE RAMP
Vctl ctl 0 PWL(0 1 {tramp+20m} 1 {tramp+20m+1u} 0 {tramp+25m} 0 {tramp+25m+1u} 1)
Ben ens 0 V=v(vdd)*v(ctl)
Ren ens en 100k
Cen en 0 0.5p

Vmeter vdd vdd_por 0
X1 vdd_por 0 vddl en rst_n por

* LOAD: SEQUENCER (CLOCK HELD LOW) BEHIND THE TOP'S RESET BUFFER, FOUR LEVEL SHIFTERS ON rst_n AND VDDL
Rclk clk 0 10k
Xrstbuf rst_l rst_n vddl 0 sg13g2_buf_1
Xseq clk rst_l 0 ready bias_on p1 guard vddl 0 sequencer
Xl1 vdd vddl 0 rst_n ready o1 level_up
Xl2 vdd vddl 0 rst_n bias_on o2 level_up
Xl3 vdd vddl 0 rst_n p1 o3 level_up
Xl4 vdd vddl 0 rst_n guard o4 level_up
Co1 o1 0 10f
Co2 o2 0 10f
Co3 o3 0 10f
Co4 o4 0 20f ; guard feeds the hold stage and the ramp
* the ramp's and the latch's reset inputs, and wire
Crst rst_n 0 20f

* FLOOR REPLICAS
* Two level shifters with their reset pins on VDD, on a copy of VDDL that loads nothing, one with
* its input held high and one held low, each from a kit inverter. The floor is the VDDL from
* which both outputs are right (within 10 % of the rails) until EN falls. A shifter that flips
* every millisecond measures the same thing but costs about 2,000 time points a flip with the
* kit's models. Its floor lies above the flip-flops' at slow_cold (docs/notes/vddl.md).
Bcopy vddr 0 V=v(vddl)
Xrdh rinh 0 vddr 0 sg13g2_inv_1
Xreph vdd vddr 0 vdd rinh routh level_up
Creph routh 0 10f
Xrdl rinl vddr vddr 0 sg13g2_inv_1
Xrepl vdd vddr 0 vdd rinl routl level_up
Crepl routl 0 10f

.save v(vdd) v(vddl) v(rst_n) v(en) i(Vmeter) v(o1) v(o2) v(o3) v(o4) v(routh) v(routl)
+ v(ready) v(bias_on) v(p1) v(guard)

.control
set num_threads=1
let worst_below = 0
let worst_margin = 1e9
let worst_headroom = 1e9
let nfail = 0
foreach tr 10u 100m
  alterparam tramp = $tr
  reset
  let tramp_v = $tr
  if tramp_v < 1m
    set tag = fast
  else
    set tag = slow
  end
  let t_en0 = tramp_v + 20m
  let t_en1 = tramp_v + 25m
  let t_stop = tramp_v + 30m
  tran 10u $&t_stop
  let tend = time[length(time) - 1]
  if tend < t_stop
    echo "FAIL $tag ramp: transient stopped at $&tend s"
    quit 1
  end
  meas tran vdd_v find v(vdd) at=$&t_stop
  let vh = vdd_v / 2
  let v10 = 0.1 * vdd_v

  * FLOOR: the last time before EN falls at which a replica output was wrong
  let wrong = (v(routh) lt 0.9 * v(vdd)) | (v(routl) gt 0.1 * v(vdd))
  let before_en = time lt t_en0
  let t_floor = vecmax(wrong * before_en * time)
  meas tran floor_vddl find v(vddl) at=$&t_floor
  meas tran below max v(rst_n) from=0 to=$&t_floor

  * RELEASE: rst_n passes half of VDD once; nothing shifted high before it passes 10 %
  let t_rel = -1
  let t_rel10 = -1
  meas tran t_rel when v(rst_n)=vh rise=1
  meas tran t_rel10 when v(rst_n)=v10 rise=1
  meas tran t_again when v(rst_n)=v10 rise=2
  let ratio = v(rst_n) / (v(vdd) + 1m)
  meas tran t_r10 when ratio=0.1 rise=1 td=$&t_floor
  meas tran t_r90 when ratio=0.9 rise=1 td=$&t_floor
  meas tran vddl_rel find v(vddl) at=$&t_rel
  meas tran vdd_rel find v(vdd) at=$&t_rel
  let t_q0 = t_en0 - 5m
  let t_pre_en = t_en0 - 1u
  meas tran vddl_set avg v(vddl) from=$&t_q0 to=$&t_pre_en
  let t_post = t_rel + 100u
  let high_margin = v(rst_n) - 0.9 * v(vdd)
  meas tran rst_low_min min high_margin from=$&t_post to=$&t_pre_en
  meas tran s1 max v(o1) from=0 to=$&t_rel10
  meas tran s2 max v(o2) from=0 to=$&t_rel10
  meas tran s3 max v(o3) from=0 to=$&t_rel10
  meas tran s4 max v(o4) from=0 to=$&t_rel10
  let shifted = max(max(s1, s2), max(s3, s4))

  * THE SEQUENCER HOLDS ITS RESET STATE AT THE RELEASE: bias_on high, the rest low
  meas tran q_bias find v(bias_on) at=$&t_rel
  meas tran q_p1 find v(p1) at=$&t_rel
  meas tran q_guard find v(guard) at=$&t_rel
  meas tran q_ready find v(ready) at=$&t_rel
  let q_lo = max(max(q_p1, q_guard), q_ready)
  let state_ok = (q_bias gt 0.9 * vddl_rel) & (q_lo lt 0.1 * vddl_rel)

  * EN LOW AND HIGH AGAIN
  let t_f = -1
  let t_r = -1
  meas tran t_f when v(rst_n)=vh fall=1
  meas tran t_r when v(rst_n)=vh rise=2

  * STATIC CURRENT OF THE POR AND EVERYTHING ON rst_n, BEFORE EN FALLS
  meas tran i_por avg i(Vmeter) from=$&t_q0 to=$&t_pre_en

  let fail = 0
  if t_floor <= 0 | t_floor > t_q0 | t_rel < 0 | t_rel10 < 0 | t_f < 0 | t_r < 0 | t_again < t_en1
    let fail = 1
  end
  if rst_low_min < 0 | shifted > 0.1 * vdd_v | state_ok = 0
    let fail = 1
  end
  let below_mv = below * 1000
  let margin_mv = (vddl_rel - floor_vddl) * 1000
  let headroom_mv = (vddl_set - vddl_rel) * 1000
  let release_ms = (t_rel - tramp_v) * 1000
  let edge_us = (t_r90 - t_r10) * 1e6
  let shifted_mv = shifted * 1000
  let en_fall_us = (t_f - t_en0) * 1e6
  let en_rise_us = (t_r - t_en1) * 1e6
  let static_pa = i_por * 1e12
  echo "floor_vddl_v_$tag = $&floor_vddl"
  echo "rst_below_floor_mv_$tag = $&below_mv"
  echo "release_vddl_v_$tag = $&vddl_rel"
  echo "release_vdd_v_$tag = $&vdd_rel"
  echo "release_margin_mv_$tag = $&margin_mv"
  echo "release_headroom_mv_$tag = $&headroom_mv"
  echo "vddl_v_$tag = $&vddl_set"
  echo "release_ms_$tag = $&release_ms"
  echo "release_edge_us_$tag = $&edge_us"
  echo "shifter_pre_release_mv_$tag = $&shifted_mv"
  echo "reset_state_ok_$tag = $&state_ok"
  echo "en_fall_us_$tag = $&en_fall_us"
  echo "en_rise_us_$tag = $&en_rise_us"
  echo "static_pa_$tag = $&static_pa"
  echo "fail_$tag = $&fail"
  * worst of both ramps, kept in the const plot
  setplot const
  let worst_below = worst_below + (tran.below_mv - worst_below) * (tran.below_mv gt worst_below)
  let worst_margin = worst_margin + (tran.margin_mv - worst_margin) * (tran.margin_mv lt worst_margin)
  let worst_headroom = worst_headroom + (tran.headroom_mv - worst_headroom) * (tran.headroom_mv lt worst_headroom)
  let nfail = nfail + tran.fail
  destroy all
end

* ROWS: both ramps
echo "rst_below_floor_mv = $&worst_below"
echo "release_margin_mv = $&worst_margin"
echo "release_headroom_mv = $&worst_headroom"
echo "fail = $&nfail"
.endc
.end
