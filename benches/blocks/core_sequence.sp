core sequence: divider, bias loop, hold stage and ramp bias through a first programming, hold and a refresh
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

* PHASES, AS THE SEQUENCER GIVES THEM, FROM BENCH SOURCES THROUGH 10 KOHM
* first programming: P1 0.05-0.55 s, P2 and P3 to 0.75 s, P4a to 0.85 s, hold to 1.05 s
* refresh: P0 1.05-1.15 s, P1 to 1.65 s, P2 and P3 to 1.85 s, P4a to 1.95 s, hold to 2.0 s
* Each pin is a Norton source (a current into 10 kOhm) with 1 ms edges: voltage sources stopped the
* run at the fall of en at fast_hot ('timestep too small', trouble with node p1). The extra points
* before each fall of en and each rise of guard keep the step short into it: without them the
* refresh's guard edge stopped the run at slow_cold (trouble with node en).
vdd VDD 0 pwl(0 0 1m {vdd})
.param ip={vdd / 10k}
ien 0 en pwl(0 0 1m 0 1.1m {ip} 0.84 {ip} 0.845 {ip} 0.848 {ip} 0.849 {ip} 0.8495 {ip} 0.85 {ip} 0.851 0
+ 0.852 0 0.855 0 0.86 0 0.87 0 0.89 0 1.05 0 1.051 {ip} 1.94 {ip} 1.945 {ip} 1.948 {ip} 1.949 {ip}
+ 1.9495 {ip} 1.95 {ip} 1.951 0 1.952 0 1.955 0 1.96 0 1.97 0)
rens en 0 10k
ip1 0 p1 pwl(0 0 50m 0 51m {ip} 550m {ip} 551m 0 1.15 0 1.151 {ip} 1.65 {ip} 1.651 0)
rp1 p1 0 10k
igu 0 guard pwl(0 0 0.74 0 0.745 0 0.748 0 0.749 0 0.7495 0 0.75 0 0.751 {ip} 0.752 {ip} 0.755 {ip} 0.76 {ip}
+ 0.77 {ip} 1.15 {ip} 1.151 0 1.84 0 1.845 0 1.848 0 1.849 0 1.8495 0 1.85 0 1.851 {ip} 1.852 {ip} 1.855 {ip}
+ 1.86 {ip} 1.87 {ip})
rgu guard 0 10k
ihe 0 held pwl(0 0 0.74 0 0.745 0 0.748 0 0.749 0 0.7495 0 0.75 0 0.751 {ip} 0.752 {ip} 0.755 {ip} 0.76 {ip}
+ 0.77 {ip} 1.15 {ip} 1.151 0 1.84 0 1.845 0 1.848 0 1.849 0 1.8495 0 1.85 0 1.851 {ip} 1.852 {ip} 1.855 {ip}
+ 1.86 {ip} 1.87 {ip})
rhe held 0 10k
rtr VDD trim4 10k
rtr3 0 trim3 10k
rtr2 0 trim2 10k
rtr1 0 trim1 10k
rtr0 0 trim0 10k
* TRIM CODE OF THE REFRESH: code 16 for the first programming; code2 from 1.0 s (hold, bias loop
* off), as the trim routine sets its code before the refresh. A higher code lowers bn, so the refresh
* must move bn2 down (code 27 at fast, 27 C: about 6 to 7 mV). Norton currents at the trim pins: zero
* at the default code2 = 16, which leaves the bench as it was
.param code2=16
.param b4={floor(code2/16)} b3={floor(code2/8) - 2*floor(code2/16)} b2={floor(code2/4) - 2*floor(code2/8)}
.param b1={floor(code2/2) - 2*floor(code2/4)} b0={code2 - 2*floor(code2/2)}
itr4 0 trim4 pwl(0 0 1.0 0 1.001 {ip*(b4 - 1)})
itr3 0 trim3 pwl(0 0 1.0 0 1.001 {ip*b3})
itr2 0 trim2 pwl(0 0 1.0 0 1.001 {ip*b2})
itr1 0 trim1 pwl(0 0 1.0 0 1.001 {ip*b1})
itr0 0 trim0 pwl(0 0 1.0 0 1.001 {ip*b0})

xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop
xhold VDD 0 bn t5 cbias_hi il ih p1 guard hold_core
* the ramp supplies the mirror currents and the bias line; C1 held clamped
xramp VDD 0 il ih held 0 0 rmp cbias_hi cbias_lo ramp

.save v(VDD) v(bn) v(xhold.bn2) v(xhold.bn1) v(t7) v(xbias.n1) v(xbias.fg) v(xbias.xamp.tail) v(xbias.xamp.da) i(vdd)
.tran 1m 2.0 0 1m

.control
run
set fail = 0
let t_bias = 1e9
let bn_p1 = 1e9
let bn1_p1 = 1e9
let bn2_p1 = 1e9
let bn2_p1e = 1e9
let bn2_p3 = 1e9
let bn2_p4a = 1e9
let bn2_hold = 1e9
let bn1_hold = 1e9
let bn2_p0 = 1e9
let bn_r1 = 1e9
let bn2_r1 = 1e9
let bn2_r3 = 1e9
let bn2_r4a = 1e9
let n1 = 1e9
let t7v = 1e9
let fg = 1e9
let tail = 1e9
let vsup = 1e9
meas tran t_bias when v(bn)=0.1 rise=1
meas tran bn_p1 find v(bn) at=0.549
meas tran bn1_p1 find v(xhold.bn1) at=0.549
meas tran bn2_p1 find v(xhold.bn2) at=0.549
meas tran bn2_p1e find v(xhold.bn2) at=0.449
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
meas tran tail find v(xbias.xamp.tail) at=0.5
meas tran vsup find v(VDD) at=0.5
* refresh: the last time in its P1 at which bn2 lies more than 0.5 mV from bn (a vector expression:
* a meas that finds no crossing stops the run; gt and lt, since > is a redirection here)
let outside = (time gt 1.151) * (time lt 1.65) * (abs(v(xhold.bn2) - v(bn)) gt 0.5m)
let t_r = vecmax(outside * time)
if t_bias > 1e8 or bn_p1 > 1e8 or bn1_p1 > 1e8 or bn2_p1 > 1e8 or bn2_p1e > 1e8 or bn2_p3 > 1e8 or bn2_p4a > 1e8
  set fail = 1
end
if bn2_hold > 1e8 or bn1_hold > 1e8 or bn2_p0 > 1e8 or bn_r1 > 1e8 or bn2_r1 > 1e8 or bn2_r3 > 1e8 or bn2_r4a > 1e8
  set fail = 1
end
if n1 > 1e8 or t7v > 1e8 or fg > 1e8 or tail > 1e8 or vsup > 1e8
  set fail = 1
end
if $fail = 0
  * FIGURES
  let bias_start_ms = (t_bias - 1.1e-3) * 1e3
  let end_p1_uv = (bn2_p1 - bn_p1) * 1e6
  let p1_last_100ms_uv = (bn2_p1 - bn2_p1e) * 1e6
  let bn1_end_p1_mv = (bn1_p1 - bn2_p1) * 1e3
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
  print bias_start_ms end_p1_uv p1_last_100ms_uv bn1_end_p1_mv after_p2_uv after_p4a_uv hold_bn1_minus_bn2_uv
  print refresh_bn2_before_p0_uv refresh_end_p1_uv refresh_after_p2_uv refresh_after_p4a_uv
  * the refresh's step: how far bn moved with the code, and bn2 against the new bn at its start
  let refresh_bn_step_mv = (bn_r1 - bn_p1) * 1e3
  let refresh_bn2_over_bn_at_p0_mv = (bn2_p0 - bn_r1) * 1e3
  print refresh_bn_step_mv refresh_bn2_over_bn_at_p0_mv
  * 0: within 0.5 mV all through P1; 499: still outside at the end of P1
  let refresh_within_0p5mv_ms = max(t_r - 1.151, 0) * 1e3
  print refresh_within_0p5mv_ms
  print a0_offset_mv a0_out_over_floor_mv a0_out_under_ceiling_mv
end
echo "fail = $fail"
.endc
.end
