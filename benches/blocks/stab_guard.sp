stab guard: phase margin of the guard buffer (A2) driving bn1 in hold
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.options reltol=1e-4 abstol=1e-15 gmin=1e-18
* gmin 1e-18, as hold_droop.sp and stab_prog.sp: the femtoamps at bn1 and bn2 lie far below the
* default 1e-12 S

* phase 1: P1, only to find the programmed bn2. phase 0: P4a (guard on bn1, ramp on iheld, bias loop
* still on), bn2 held near its P1 value. The guard's operating point is the same in P4 (its tail
* comes from iheld), while the operating point of the bias loop switched off does not converge.
.param phase=1
.param bn2dc=0.35
.param bnns=0.35
.param cbns={vdd - 0.4}
.param fgns={0.875 * vdd - 0.3}
* each point starts near the running bias loop (the P4a point from the P1 one): from zero the
* operating point falls into the loop's zero-current state
.nodeset v(bn)={bnns} v(bn2)={bn2dc} v(bn1)={bn2dc} v(cbias_hi)={cbns} v(xbias.n1)={0.875 * vdd} v(xbias.fg)={fgns}
vdd VDD 0 {vdd}
ven en_s 0 {vdd}
rens en_s en 10k
vp1 p1_s 0 {phase * vdd}
rp1 p1_s p1 10k
vgu gu_s 0 {(1 - phase) * vdd}
rgu gu_s guard 10k
rhe gu_s held 10k
rtr VDD trim4 10k
rtr3 0 trim3 10k
rtr2 0 trim2 10k
rtr1 0 trim1 10k
rtr0 0 trim0 10k
rdir dir 0 10k
rrst VDD rst_n 10k

xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop
xramp VDD 0 il ih held dir rst_n rmp cbias_hi cbias_lo ramp

* THE HOLD CORE FROM ITS CELLS, OPEN AT MP2'S GATE
xmir VDD 0 bn bn2 t5 il ih hold_mirror
xnode 0 bn1 bn2 hold_node
xamp VDD 0 bn bn2 bn1 cbias_hi p1 guard g2 g2p hold_amp

* TIAN PROBE: a series voltage source from g2 (the feedback switch's side) to g2p (MP2's gate) and a
* current source into g2; two AC runs give the loop gain with both sides loaded as in the cell
vpr g2 g2p dc 0 ac 0
ipr 0 g2 dc 0 ac 0
* bn2 to bn (P1) or to a source at the programmed value (P4a) fixes the operating point of bn2, which
* otherwise hangs on Mc's femtosiemens. 10 MOhm for the operating point: the transient that finds the
* bias loop's point leaves bn2 where it was at its end, and 1 GOhm (64 ms on Chold) left it 234 mV
* below bn at slow_cold. In AC, 1 TOhm (P1) and 1 GOhm (P4a): bn2 is the guard's fixed input, held
* by 64 pF, and 1 nS acts below 3 Hz, far under the crossover.
vdc bdc 0 {bn2dc}
rdc1 bn2 bn {phase > 0.5 ? 1e7 : 1e30} ac={phase > 0.5 ? 1e12 : 1e30}
rdc0 bn2 bdc {phase > 0.5 ? 1e30 : 1e7} ac={phase > 0.5 ? 1e30 : 1e9}

.control
set fail = 0
* the operating point of the bias loop: Newton and its stepping fall into the loop's zero-current
* state, so a transient from zero at the full supply stands in for them (as in stab_bias.sp). Its
* end point is the operating point: 50 ms left the amplifier's slow nodes unsettled at slow_cold
* under method=gear (as in stab_prog.sp; no unity-gain crossing), 120 ms settles them (82.7
* degrees, the guard offset -3.1 uV), and 200 ms ended the P4a point's transient in 'timestep too
* small' there
optran 1 1 1 10u 120m 0
op
* bn2 from bn, not from the P1 point's own bn2: that hangs on femtoamps there and came out at
* 0.12 V at tt, which starved the pair (A1's offset, 0.1 mV, does not matter to this loop)
let x = v(bn)
alterparam bn2dc = $&x
alterparam bnns = $&x
let x = v(cbias_hi)
alterparam cbns = $&x
let x = v(xbias.fg)
alterparam fgns = $&x
alterparam phase = 0
reset
op
let x = v(bn1) - v(bn2)
set a1 = "$&x"
let x = v(bn2) - v(bn)
set b2 = "$&x"
alter vpr acmag = 1
ac dec 40 1m 100k
set pu = $curplot
alter vpr acmag = 0
alter ipr acmag = 1
ac dec 40 1m 100k
let vxu = {$pu}.v(g2)
let ixu = {$pu}.vpr#branch
let vxv = v(g2)
let ixv = vpr#branch
let tl = -1 / (1 - 1 / (2 * (ixu * vxv - vxu * ixv) + vxu + ixv))
let mag = abs(tl)
let ph = 180 / pi * cph(tl)
let fu = 1e9
let pu = 1e9
let g0 = 1e9
meas ac fu when mag=1 fall=last
meas ac pu find ph at=fu
meas ac g0 find mag at=1m
if fu > 1e8 or pu > 1e8 or g0 > 1e8
  set fail = 1
end
let pm_deg = 180 + pu
let ugf_hz = fu
let gain_1mhz_db = 20 * log10(g0)
let guard_offset_uv = $a1 * 1e6
let bn2_minus_bn_uv = $b2 * 1e6
* an operating point off the programmed one is a failed run
if abs(guard_offset_uv) > 5000 or abs(bn2_minus_bn_uv) > 1000
  set fail = 1
end
* no figure from a run that failed: a missing figure fails its row
if $fail = 0
  print pm_deg ugf_hz gain_1mhz_db guard_offset_uv bn2_minus_bn_uv
end
echo "fail = $fail"
.endc
.end
