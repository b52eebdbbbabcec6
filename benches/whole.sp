whole: power-up with EN high, mid code 16, through the first programming to two hold periods
.include ../cells/sleep_timer.spice
.param tramp=1m

* SUPPLY AND PINS
* EN is tied to the supply and TRIM to code 16 through 10 kOhm, as a board would.
vsup VDD 0 pwl(0 0 {tramp} {vdd})
ren VDD EN 10k
rt4 VDD TRIM4 10k
rt3 TRIM3 0 10k
rt2 TRIM2 0 10k
rt1 TRIM1 0 10k
rt0 TRIM0 0 10k
rref REFRESH 0 10k
cclk CLK 0 1p
crdy READY 0 1p

xdut VDD 0 EN REFRESH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY sleep_timer

* Backward Euler (gear of order 2 ran Newton to NaN across trips at 1 ms to 50 us steps). chgtol
* 1e-15: at 1e-16 each hv logic edge took about 2,400 steps of 10 to 30 ps; 1e-15 cuts the CPU
* time by 35 to 55% and moves period and READY by 0.1% at most (docs/notes/simulation.md)
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-15 klu
.save v(VDD) v(CLK) v(READY) i(vsup) v(xdut.xcore.bn) v(xdut.xcore.xhold.bn2) v(xdut.xcore.ramp)
.tran 10u 1.6 0 1m

.control
* THE RUN ENDS ONCE THE ELEVENTH EDGE IS IN: checked at 0.95 s and every 0.1 s after, else to
* 1.6 s. The hold figures need edges 9 to 11, which come near 0.9 s at fast_hot and near 1.31 s at
* slow_cold, where comparator_lo no longer trips early (a 1.3 s span ended 14 ms short of it in the
* CI run of commit 33a5cb4); a whole-macro second costs about an hour of CPU
* (docs/notes/simulation.md).
let t_check = 0.95
let in_hold = 0
while t_check < 1.6
  delete all
  stop when time > $&t_check
  if t_check = 0.95
    run
  else
    resume
  end
  let t_edge11_check = -1
  meas tran t_edge11_check when v(CLK)=0.5 rise=11
  if t_edge11_check > 0
    let in_hold = 1
    break
  end
  let t_check = t_check + 0.1
end
if in_hold = 0
  delete all
  resume
end
meas tran vsupply find v(VDD) at=0.1
let half = vsupply / 2
* first programming: P1 at edges 1 to 5, P2 6, P3 7, P4a 8 (READY), hold from edge 9
meas tran t6 when v(CLK)=$&half rise=6
meas tran t8 when v(CLK)=$&half rise=8
meas tran t9 when v(CLK)=$&half rise=9
meas tran t10 when v(CLK)=$&half rise=10
meas tran t11 when v(CLK)=$&half rise=11
meas tran t_ready when v(READY)=$&half rise=1
meas tran i_hold avg i(vsup) from=$&t9 to=$&t11
* bn at the end of P1, 1 ms before the P2 edge; bn2 1 ms into hold, clear of the edge
let t_p1 = t6 - 1m
let t_hold = t9 + 1m
meas tran bn_p1 find v(xdut.xcore.bn) at=$&t_p1
meas tran bn2_hold find v(xdut.xcore.xhold.bn2) at=$&t_hold
let period_ms = (t10 - t9) * 1e3
let ready_s = t_ready
let power_nw = -i_hold * vsupply * 1e9
let bn2_minus_bn_mv = (bn2_hold - bn_p1) * 1e3
print period_ms ready_s power_nw bn2_minus_bn_mv
.endc
.end
