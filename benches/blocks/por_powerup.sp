* por: power-up with EN tied high, VDDL from vddl_reg on the divider stand-in, then EN low and high
* needs build/sequencer.spice (make build/sequencer.spice)
.include ../../cells/por.spice
.include ../../cells/vddl_reg.spice
.include ../../cells/level_up.spice
.include ../../build/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tramp=10u
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear maxord=1 chgtol=1e-16

* SUPPLY, TAP AND VDDL
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Bladder ladder 0 V=v(vdd)/2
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

* LOAD: SEQUENCER (CLOCK HELD LOW) BEHIND THE TOP'S RESET BUFFER, SIX LEVEL SHIFTERS ON rst_n AND VDDL
Rclk clk 0 10k
Xrstbuf rst_l rst_n vddl 0 sg13g2_buf_1
Xseq clk rst_l 0 ready bias_on p1 p2 guard held vddl 0 sequencer
Xl1 vdd vddl 0 rst_n ready o1 level_up
Xl2 vdd vddl 0 rst_n bias_on o2 level_up
Xl3 vdd vddl 0 rst_n p1 o3 level_up
Xl4 vdd vddl 0 rst_n p2 o4 level_up
Xl5 vdd vddl 0 rst_n guard o5 level_up
Xl6 vdd vddl 0 rst_n held o6 level_up
Co1 o1 0 10f
Co2 o2 0 10f
Co3 o3 0 10f
Co4 o4 0 10f
Co5 o5 0 10f
Co6 o6 0 10f
* oscillator clamp and wire
Crst rst_n 0 20f

.csparam tramp_v={tramp}
.csparam vdd_v={vdd}
.save v(vdd) v(vddl) v(rst_n) v(en) i(Vmeter) v(o1) v(o2) v(o3) v(o4) v(o5) v(o6)

.control
set num_threads=1
let t_en0 = tramp_v + 20m
let t_en1 = tramp_v + 25m
let t_stop = tramp_v + 30m
tran 10u $&t_stop
let vh = vdd_v / 2

* RELEASE: rst_n PASSES 10% OF VDD ONCE, NOTHING SHIFTED HIGH BEFORE, HIGH WITH VDD AFTER;
* pre_release is the highest rst_n while VDDL is below 0.25 V, under the assert level of every corner
let v10 = 0.1 * vdd_v
let t_rel = -1
let t_rel10 = -1
meas tran t_rel when v(rst_n)=vh rise=1
meas tran t_rel10 when v(rst_n)=v10 rise=1
meas tran t_again when v(rst_n)=v10 rise=2
meas tran t_low_vddl when v(vddl)=0.25 rise=1
* edge: rst_n from 10% to 90% of VDD at the time, which may still be ramping
let ratio = v(rst_n) / (v(vdd) + 1m)
meas tran t_r10 when ratio=0.1 rise=1 td=$&t_low_vddl
meas tran t_r90 when ratio=0.9 rise=1 td=$&t_low_vddl
meas tran glitch max v(rst_n) from=0 to=$&t_low_vddl
meas tran vddl_rel find v(vddl) at=$&t_rel
meas tran vdd_rel find v(vdd) at=$&t_rel
let t_pre_en = t_en0 - 1u
let t_post = t_rel + 100u
let high_margin = v(rst_n) - 0.9 * v(vdd)
meas tran rst_low_min min high_margin from=$&t_post to=$&t_pre_en
meas tran s1 max v(o1) from=0 to=$&t_rel10
meas tran s2 max v(o2) from=0 to=$&t_rel10
meas tran s3 max v(o3) from=0 to=$&t_rel10
meas tran s4 max v(o4) from=0 to=$&t_rel10
meas tran s5 max v(o5) from=0 to=$&t_rel10
meas tran s6 max v(o6) from=0 to=$&t_rel10
let shifted = max(max(max(s1, s2), max(s3, s4)), max(s5, s6))

* EN LOW AND HIGH AGAIN
let t_f = -1
let t_r = -1
meas tran t_f when v(rst_n)=vh fall=1
meas tran t_r when v(rst_n)=vh rise=2

* STATIC CURRENT OF THE POR AND EVERYTHING ON rst_n, BEFORE EN FALLS
let t_q0 = t_en0 - 5m
meas tran i_por avg i(Vmeter) from=$&t_q0 to=$&t_pre_en

let fail = 0
if t_rel < 0 | t_rel10 < 0 | t_f < 0 | t_r < 0 | t_again < t_en1
  let fail = 1
end
if glitch > 0.1 * vdd_v | rst_low_min < 0 | shifted > 0.1 * vdd_v
  let fail = 1
end
let release_ms = (t_rel - tramp_v) * 1000
let edge_us = (t_r90 - t_r10) * 1e6
let glitch_mv = glitch * 1000
let en_fall_us = (t_f - t_en0) * 1e6
let en_rise_us = (t_r - t_en1) * 1e6
let static_pa = i_por * 1e12
echo "release_ms = $&release_ms"
echo "release_vddl_v = $&vddl_rel"
echo "release_vdd_v = $&vdd_rel"
echo "release_edge_us = $&edge_us"
let shifted_mv = shifted * 1000
echo "pre_release_mv = $&glitch_mv"
echo "shifter_pre_release_mv = $&shifted_mv"
echo "en_fall_us = $&en_fall_us"
echo "en_rise_us = $&en_rise_us"
echo "static_pa = $&static_pa"
echo "fail = $&fail"
.endc
.end
