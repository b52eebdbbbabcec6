core programming: divider, bias loop and hold stage from power-up through P1, P2, P3, P4a into hold
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-18
* backward Euler, as the other core benches: with gear order 2 the fall of en stopped the run at
* slow_cold ('timestep too small' at 0.850 s, trouble with node p1)
vdd VDD 0 pwl(0 0 1m {vdd})
* phases from bench sources through 10 kOhm: P1 0.05 to 0.55 s, P2 and P3 to 0.75 s, P4a to 0.85 s, then hold
* phase inputs as Norton sources (a current into 10 kOhm): voltage sources stalled the step at the
* guard edge at slow_cold ('trouble with node en'); the extra points before the fall of en keep the
* step short there
ien 0 en pwl(0 0 1m 0 1.1m {vdd / 10k} 0.84 {vdd / 10k} 0.845 {vdd / 10k} 0.848 {vdd / 10k} 0.849 {vdd / 10k} 0.8495 {vdd / 10k} 0.85 {vdd / 10k} 0.851 0 0.852 0 0.855 0 0.86 0 0.87 0 0.89 0)
rens en 0 10k
ip1 0 p1 pwl(0 0 50m 0 51m {vdd / 10k} 550m {vdd / 10k} 551m 0)
rp1 p1 0 10k
igu 0 guard pwl(0 0 750m 0 751m {vdd / 10k})
rgu guard 0 10k
rtr VDD trim4 10k
rtr3 0 trim3 10k
rtr2 0 trim2 10k
rtr1 0 trim1 10k
rtr0 0 trim0 10k
xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop
xhold VDD 0 bn t5 cbias_hi il ih p1 guard hold_core
* the ramp takes ilive until P4a, then iheld; C1 clamped
iheld 0 held pwl(0 0 750m 0 751m {vdd / 10k})
rheld held 0 10k
xramp VDD 0 il ih held 0 0 rmp cbias_hi cbias_lo ramp
.save v(bn) v(xhold.bn2) v(xhold.bn1) v(cbias_hi) v(t7) v(xbias.n1) v(xbias.fg) i(vdd)
.tran 1m 1.0 0 1m
.control
run
meas tran t_bias when v(bn)=0.2 rise=1
meas tran bn_p1 find v(bn) at=0.549
meas tran bn2_p1 find v(xhold.bn2) at=0.549
meas tran bn2_p1e find v(xhold.bn2) at=0.449
meas tran bn1_p1 find v(xhold.bn1) at=0.549
meas tran bn2_p3 find v(xhold.bn2) at=0.749
meas tran bn2_p4a find v(xhold.bn2) at=0.849
meas tran bn2_hold find v(xhold.bn2) at=0.99
meas tran pb_p3 find v(cbias_hi) at=0.7
meas tran pb_hold find v(cbias_hi) at=0.99
meas tran n1 find v(xbias.n1) at=0.5
meas tran t7v find v(t7) at=0.5
meas tran fg find v(xbias.fg) at=0.5
meas tran ivdd_prog avg i(vdd) from=0.6 to=0.7
meas tran ivdd_hold avg i(vdd) from=0.9 to=0.99
let end_p1_uv = (bn2_p1 - bn_p1) * 1e6
let p1_last_100ms_uv = (bn2_p1 - bn2_p1e) * 1e6
let bn1_end_p1_mv = (bn1_p1 - bn2_p1) * 1e3
let after_p2_uv = (bn2_p3 - bn_p1) * 1e6
let after_p4a_uv = (bn2_p4a - bn_p1) * 1e6
let a0_offset_mv = (n1 - t7v) * 1e3
let pb_step_mv = (pb_hold - pb_p3) * 1e3
print end_p1_uv p1_last_100ms_uv bn1_end_p1_mv after_p2_uv after_p4a_uv a0_offset_mv pb_step_mv
wrdata trace.txt v(bn) v(xhold.bn2) v(xhold.bn1)
.endc
.end
