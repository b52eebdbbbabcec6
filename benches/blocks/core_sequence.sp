core sequence: divider, bias loop, hold stage and ramp bias through a first programming, hold and a refresh
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/ramp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

* PHASES, AS THE SEQUENCER GIVES THEM, FROM BENCH SOURCES THROUGH 10 KOHM
* first programming: P1 0.05-0.55 s, P2 and P3 to 0.75 s, P4a to 0.85 s, hold to 1.05 s
* refresh: P0 1.05-1.15 s, P1 to 1.65 s, P2 and P3 to 1.85 s, P4a to 1.95 s, hold to 2.0 s
vdd VDD 0 pwl(0 0 1m {vdd})
ven en_s 0 pwl(0 0 1m 0 1.1m {vdd} 0.85 {vdd} 0.851 0 1.05 0 1.051 {vdd} 1.95 {vdd} 1.951 0)
rens en_s en 10k
vp1 p1_s 0 pwl(0 0 50m 0 51m {vdd} 550m {vdd} 551m 0 1.15 0 1.151 {vdd} 1.65 {vdd} 1.651 0)
rp1 p1_s p1 10k
vgu gu_s 0 pwl(0 0 750m 0 751m {vdd} 1.15 {vdd} 1.151 0 1.85 0 1.851 {vdd})
rgu gu_s guard 10k
vhe he_s 0 pwl(0 0 750m 0 751m {vdd} 1.15 {vdd} 1.151 0 1.85 0 1.851 {vdd})
rhe he_s held 10k
rtr VDD trim4 10k
rtr3 0 trim3 10k
rtr2 0 trim2 10k
rtr1 0 trim1 10k
rtr0 0 trim0 10k

xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop
xhold VDD 0 bn t5 cbias_hi il ih p1 guard hold_core
* the ramp supplies the mirror currents and the bias line; C1 held clamped
xramp VDD 0 il ih held 0 0 rmp cbias_hi cbias_lo ramp

.save v(VDD) v(bn) v(xhold.bn2) v(xhold.bn1) v(t7) v(xbias.n1) v(xbias.fg) v(xbias.tail) v(xbias.da) i(vdd)
.tran 1m 2.0 0 1m

.control
run
meas tran t_bias when v(bn)=0.1 rise=1
meas tran bn_p1 find v(bn) at=0.549
meas tran bn2_p1 find v(xhold.bn2) at=0.549
meas tran bn2_p3 find v(xhold.bn2) at=0.749
meas tran bn2_p4a find v(xhold.bn2) at=0.849
meas tran bn2_hold find v(xhold.bn2) at=1.04
meas tran bn1_hold find v(xhold.bn1) at=1.04
meas tran bn2_p0 find v(xhold.bn2) at=1.049
meas tran bn_r1 find v(bn) at=1.649
meas tran bn2_r1 find v(xhold.bn2) at=1.649
meas tran bn2_r3 find v(xhold.bn2) at=1.849
meas tran bn2_r4a find v(xhold.bn2) at=1.949
meas tran n1 find v(xbias.n1) at=0.5
meas tran t7v find v(t7) at=0.5
meas tran fg find v(xbias.fg) at=0.5
meas tran tail find v(xbias.tail) at=0.5
meas tran da find v(xbias.da) at=0.5
meas tran vsup find v(VDD) at=0.5
meas tran ivdd_prog avg i(vdd) from=0.6 to=0.7
meas tran ivdd_hold avg i(vdd) from=0.9 to=1.04
let bias_start_ms = (t_bias - 1.1e-3) * 1e3
let end_p1_uv = (bn2_p1 - bn_p1) * 1e6
let after_p2_uv = (bn2_p3 - bn_p1) * 1e6
let after_p4a_uv = (bn2_p4a - bn_p1) * 1e6
let hold_bn1_minus_bn2_uv = (bn1_hold - bn2_hold) * 1e6
let refresh_bn2_before_p0_uv = (bn2_p0 - bn_p1) * 1e6
let refresh_end_p1_uv = (bn2_r1 - bn_r1) * 1e6
let refresh_after_p2_uv = (bn2_r3 - bn_r1) * 1e6
let refresh_after_p4a_uv = (bn2_r4a - bn_r1) * 1e6
let a0_offset_mv = (n1 - t7v) * 1e3
let a0_out_over_floor_mv = (fg - tail - 0.1) * 1e3
let a0_out_under_ceiling_mv = (vsup - 0.1 - fg) * 1e3
print bias_start_ms end_p1_uv after_p2_uv after_p4a_uv hold_bn1_minus_bn2_uv
print refresh_bn2_before_p0_uv refresh_end_p1_uv refresh_after_p2_uv refresh_after_p4a_uv
print a0_offset_mv a0_out_over_floor_mv a0_out_under_ceiling_mv
.endc
.end
