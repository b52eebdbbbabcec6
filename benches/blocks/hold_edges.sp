hold edges: charge onto bn2 per clock period with the oscillator running in hold
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.include ../../cells/comparator_hi.spice
.include ../../cells/comparator_lo.spice
.include ../../cells/sr_latch.spice
.include ../../cells/vddl_reg.spice
.temp 70

.param chold=65.9p ; the cell's capacitance at bn2, fast_hot (hold_droop.sp, cbn2_pf), for the drift figures only
.csparam chold={chold}
.csparam vsup={vdd}

* abstol and chgtol as in hold_droop.sp
.options method=gear maxord=1 reltol=1e-4 abstol=1e-18 chgtol=1e-18 gmin=1e-18

* SEQUENCE FROM A SUPPLY RAMP, PHASES THROUGH 10 KOHM (NORTON SOURCES, AS IN HOLD_DROOP.SP)
* reset (bias on, bn1 on bn) to 60 ms, P1 to 0.66 s, P2 and P3 to 0.76 s, P4a to 0.86 s, then hold.
* The oscillator is held in reset (rst_n low) until 0.86 s and then runs from iheld: six periods.
.param bn2ic=0.35
.ic v(xhold.bn2)={bn2ic}
vdd VDD 0 pwl(0 0 1m {vdd})
ien 0 en pwl(0 0 1m {vdd / 10k} 0.85 {vdd / 10k} 0.855 {vdd / 10k} 0.858 {vdd / 10k} 0.859 {vdd / 10k} 0.8595 {vdd / 10k} 0.86 {vdd / 10k} 0.861 0 0.862 0 0.865 0 0.87 0 0.88 0 0.9 0)
rens en 0 10k
ip1 0 p1 pwl(0 0 60m 0 61m {vdd / 10k} 0.66 {vdd / 10k} 0.661 0)
rp1 p1 0 10k
igu 0 guard pwl(0 0 0.76 0 0.761 {vdd / 10k})
rgu guard 0 10k
ihe 0 held pwl(0 0 0.76 0 0.761 {vdd / 10k})
rhe held 0 10k
irst 0 rst_n pwl(0 0 0.86 0 0.861 {vdd / 10k})
rrst rst_n 0 10k
rtr VDD trim4 10k
rtr3 0 trim3 10k
rtr2 0 trim2 10k
rtr1 0 trim1 10k
rtr0 0 trim0 10k

xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop
xhold VDD 0 bn t5 cbias_hi il ih p1 guard hold_core
xramp VDD 0 il ih held dir rst_n rmp cbias_hi cbias_lo ramp
xchi VDD 0 rmp t6 cbias_lo set comparator_hi
xclo VDD 0 rmp t2 cbias_hi clr comparator_lo
xlatch VDD 0 VDDL rst_n set clr dir clk clk_l sr_latch
xreg VDD 0 t3 VDDL vddl_reg ; tap 3, as the top
* loads: the CLK pin and the sequencer's clock input
cclk clk 0 1p
cclkl clk_l 0 10f

.save v(xhold.bn2) v(xhold.bn1) v(bn) v(clk) v(rmp) v(xhold.xamp.ta) v(cbias_hi) @n.xhold.xnode.xmc.nsg13_lv_pmos[ige]

.control
set fail = 0

* PRESET, AS IN HOLD_DROOP.SP: BN2 STARTS THE TAIL NODE'S LIFT BELOW BN
tran 1m 59m 0 1m
let x = 1e9
let y = 1e9
meas tran x find v(bn) at=59m
meas tran y find v(xhold.bn2) at=59m
if x > 1e8 or y > 1e8
  set fail = 1
end
let x = x - (y - 0.35)
alterparam bn2ic = $&x
reset
tran 1m 1.5 0 1m

* CHARGE THROUGH MC OVER THE PERIODS FROM THE 2ND TO THE 5TH FALLING CLOCK EDGE OF HOLD, AGAINST
* ITS QUIET LEVEL, THE MEAN OVER THE 10 MS BEFORE EACH FALLING EDGE
let ig = @n.xhold.xnode.xmc.nsg13_lv_pmos[ige]
let vmc = v(xhold.bn1) - v(xhold.bn2)
let half = vsup / 2
let t2 = 1e9
let t3 = 1e9
let t4 = 1e9
let t5 = 1e9
meas tran t2 when v(clk)=$&half fall=2 from=0.86
meas tran t3 when v(clk)=$&half fall=3 from=0.86
meas tran t4 when v(clk)=$&half fall=4 from=0.86
meas tran t5 when v(clk)=$&half fall=5 from=0.86
if t2 > 1e8 or t3 > 1e8 or t4 > 1e8 or t5 > 1e8
  set fail = 1
  let t2 = 1.0
  let t3 = 1.1
  let t4 = 1.2
  let t5 = 1.3
end
let q = 1e9
let k3 = 1e9
let k4 = 1e9
let k5 = 1e9
let vpk = 1e9
let vmn = 1e9
let vq = 1e9
meas tran q integ ig from=t2 to=t5
meas tran k3 avg ig from=t3-10m to=t3
meas tran k4 avg ig from=t4-10m to=t4
meas tran k5 avg ig from=t5-10m to=t5
meas tran vpk max vmc from=t2 to=t5
meas tran vmn min vmc from=t2 to=t5
meas tran vq avg vmc from=t5-10m to=t5
if q > 1e8 or k3 > 1e8 or k4 > 1e8 or k5 > 1e8 or vpk > 1e8 or vmn > 1e8 or vq > 1e8
  set fail = 1
end

* FIGURES
let period_ms = (t5 - t2) / 3 * 1e3
let i_quiet_fa = (k3 + k4 + k5) / 3 * 1e15
let q_period_ac = q / 3 * 1e18
let q_edges_per_period_ac = (q - (k3 + k4 + k5) / 3 * (t5 - t2)) / 3 * 1e18
let drift_edges_120s_mv = q_edges_per_period_ac * 1e-18 * 120 / (period_ms * 1e-3) / chold * 1e3
let drift_edges_240s_mv = 2 * drift_edges_120s_mv
let vmc_quiet_uv = vq * 1e6
let vmc_swing_max_uv = vpk * 1e6
let vmc_swing_min_uv = vmn * 1e6
print period_ms i_quiet_fa q_period_ac q_edges_per_period_ac drift_edges_120s_mv drift_edges_240s_mv
print vmc_quiet_uv vmc_swing_max_uv vmc_swing_min_uv
rusage time
echo "fail = $fail"
.endc
.end
