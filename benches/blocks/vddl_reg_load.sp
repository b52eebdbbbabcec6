* vddl_reg: start-up after a VDD ramp, VDDL and its dip at clock edges with the whole VDDL load
* needs build/sequencer.spice (make build/sequencer.spice)
.include ../../cells/vddl_reg.spice
.include ../../cells/level_up.spice
.include ../../build/sequencer.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tramp=10u
.param tap=3
.param period=10m
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear maxord=1 chgtol=1e-16

* SUPPLY AND TAP
* divider stand-in: the ideal tap behind the divider's 300 MOhm source resistance
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Vmeter vdd vdd_reg 0
Bladder ladder 0 V=v(vdd)*{tap}/8
Rtap ladder tl 300meg
Ctap tl 0 5f

X1 vdd_reg 0 tl vddl_out vddl_reg
Vout vddl_out vddl 0

* RESET AND CLOCK
* released 30 ms after the ramp; clock edges from 40 ms after the ramp, through a kit buffer on VDDL
Vrst rsts 0 PWL(0 0 {tramp+30m} 0 {tramp+30m+1u} {vdd})
Rrst rsts rst_n 10k
Vclk clks 0 PULSE(0 {vdd} {tramp+40m} 1u 1u {period/2} {period})
Rclk clks clkr 10k
Xcb1 clkb clkr vddl 0 sg13g2_inv_1
Xcb2 clk clkb vddl 0 sg13g2_inv_2

* LOAD: SEQUENCER BEHIND THE TOP'S RESET BUFFER AND ITS FOUR LEVEL SHIFTERS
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

.csparam tramp_v={tramp}
.csparam vdd_v={vdd}
.csparam tap_v={tap}
.csparam period_v={period}
.save v(vddl) v(tl) v(clk) v(x1.o) i(Vmeter) i(Vout) i(Vvdd) v(ladder)

.control
set num_threads=1
let t_edge = tramp_v + 40m
let t_stop = t_edge + 2 * period_v
tran 20u $&t_stop
rusage time trantime tranpoints
let tap_level = tap_v * vdd_v / 8

* FINAL VALUE: THE LAST MILLISECOND BEFORE THE FIRST EDGE; the amplifier sets VDDL above the tap
let t_b = t_edge - 1m
let v_pre = -1
meas tran v_pre avg v(vddl) from=$&t_b to=$&t_edge
let target = v_pre
* still moving? the same average 5 ms earlier
let t_b5 = t_b - 5m
let t_e5 = t_edge - 5m
meas tran v_pre5 avg v(vddl) from=$&t_b5 to=$&t_e5

* START-UP, TIMED FROM THE END OF THE RAMP
let t_valid = -1
let v90 = 0.9 * target
meas tran t_valid when v(vddl)=v90 rise=1
meas tran v_max max v(vddl) from=0 to=$&t_b
* settled: the last point before the first edge that is more than 20 mV off target
let error = abs(v(vddl) - target)
let t_last = 0
let k = 0
let n = length(time)
while k < n
  if time[k] < t_b
    if error[k] > 0.02
      let t_last = time[k]
    end
  end
  let k = k + 1
end

* DIPS: RISING EDGE AT t_edge, FALLING EDGE HALF A PERIOD LATER, SECOND RISING EDGE
let t_r1 = t_edge + 1m
let t_f0 = t_edge + period_v / 2
let t_f1 = t_f0 + 1m
let t_f0b = t_f0 - 10u
let t_r20 = t_edge + period_v
let t_r21 = t_r20 + 1m
let t_r20b = t_r20 - 10u
let v_min_r = -1
let v_min_f = -1
let v_min_r2 = -1
meas tran v_min_r min v(vddl) from=$&t_edge to=$&t_r1
meas tran v_bef_f find v(vddl) at=$&t_f0b
meas tran v_min_f min v(vddl) from=$&t_f0 to=$&t_f1
meas tran v_bef_r2 find v(vddl) at=$&t_r20b
meas tran v_min_r2 min v(vddl) from=$&t_r20 to=$&t_r21

* CURRENTS, IN A QUIET WINDOW BEFORE THE FIRST EDGE
let t_q0 = t_edge - 8m
meas tran i_vdd_reg avg i(Vmeter) from=$&t_q0 to=$&t_b
meas tran i_out avg i(Vout) from=$&t_q0 to=$&t_b
let i_rtap = (v(ladder) - v(tl)) / 300e6
meas tran i_tap avg i_rtap from=$&t_q0 to=$&t_b

let fail = 0
if t_valid < 0 | v_pre < 0 | v_min_r < 0 | v_min_f < 0 | v_min_r2 < 0
  let fail = 1
end
let vddl_v = v_pre
let offset_mv = (v_pre - tap_level) * 1000
let drift_5ms_mv = (v_pre - v_pre5) * 1000
let startup_ms = (t_valid - tramp_v) * 1000
let settle_ms = (t_last - tramp_v) * 1000
let overshoot_mv = (v_max - target) * 1000
let dip_rise_mv = (v_pre - v_min_r) * 1000
let dip_fall_mv = (v_bef_f - v_min_f) * 1000
let dip_rise2_mv = (v_bef_r2 - v_min_r2) * 1000
let own_na = (i_vdd_reg - i_out) * 1e9
let load_na = i_out * 1e9
let tap_pa = i_tap * 1e12
echo "vddl_v = $&vddl_v"
echo "offset_mv = $&offset_mv"
echo "drift_5ms_mv = $&drift_5ms_mv"
echo "startup_ms = $&startup_ms"
echo "settle_ms = $&settle_ms"
echo "overshoot_mv = $&overshoot_mv"
echo "dip_rise_mv = $&dip_rise_mv"
echo "dip_fall_mv = $&dip_fall_mv"
echo "dip_rise2_mv = $&dip_rise2_mv"
echo "own_na = $&own_na"
echo "load_na = $&load_na"
echo "tap_pa = $&tap_pa"
echo "fail = $&fail"
.endc
.end
