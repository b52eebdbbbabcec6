stab prog: phase margin of the programming loop (A1 around Mc and Chold) at convergence
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.options reltol=1e-4 abstol=1e-15 gmin=1e-18
* gmin 1e-18, as hold_droop.sp: at the default 1e-12 S (and no pins, below) the operating point put
* bn2 at 0.59 V against bn at 0.35 V at tt, the solver's conductances rather than Mc's

* P1: BIAS LOOP ON, SECOND INPUT ON BN, RAMP ON ILIVE
vdd VDD 0 {vdd}
ven en_s 0 {vdd}
rens en_s en 10k
vp1 p1_s 0 {vdd}
rp1 p1_s p1 10k
rgu guard 0 10k
rhe held 0 10k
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

* THE HOLD CORE FROM ITS CELLS, OPEN AT THE PAIR'S GATE
xmir VDD 0 bn bn2 t5 il ih hold_mirror
xnode 0 bn1 bn2 hold_node
xamp VDD 0 bn bn2p bn1 cbias_hi p1 guard g2 g2 hold_amp

* TIAN PROBE: a series voltage source from bn2 (Chold, Mc's gate, M1H) to bn2p (the pair's gate) and
* a current source into bn2; two AC runs give the loop gain with both sides loaded as in the cell
vpr bn2 bn2p dc 0 ac 0
ipr 0 bn2 dc 0 ac 0

* THE POINT AT CONVERGENCE
* Only Mc's femtosiemens fix bn1 and bn2 at DC, and the transient that finds the bias loop's point
* leaves them where they were at its end: bn2 came out 394 mV below bn at slow_cold. Two resistors
* with an AC value of their own pin them for the operating point and open for the AC runs: bn2 to
* bn (10 MOhm, 1 TOhm in AC: 1 pS against 64 pF, a pole near 2.5 mHz), and bn1 vmc above bn
* (10 MOhm, 1e18 Ohm in AC). A1's offset current flows into the bn1 pin, a fraction of a
* picoamp against the 150 pA in each side of its output.
.param bnns=0.35
.param vmc=1m
.csparam vmc={vmc}
rdc bn2 bn 10Meg ac=1T
vpin pin 0 {bnns + vmc}
rpin bn1 pin 10Meg ac=1e18
* a start near the running bias loop: from zero the operating point falls into the loop's
* zero-current state at slow_cold
.nodeset v(bn)={bnns} v(bn2)={bnns} v(bn1)={bnns + vmc} v(xbias.n1)={0.875 * vdd} v(xbias.fg)={0.875 * vdd - 0.3} v(cbias_hi)={vdd - 0.4}

.control
set fail = 0
* the operating point of the bias loop: Newton and its stepping fall into the loop's zero-current
* state, so a transient from zero at the full supply stands in for them (as in stab_bias.sp). Its
* end point is the operating point, so it must be settled: after 50 ms, A1's diodes x1 and x2 were
* still 86 mV apart at slow_cold under method=gear (0.30 and 0.22 V against 0.41 V), and the loop
* linearised there gave 12.6 degrees; 200 ms settles them (78.2 degrees, docs/notes/hold.md)
optran 1 1 1 10u 200m 0
* a first point finds bn; the second holds bn1 vmc above it
op
let x = v(bn)
alterparam bnns = $&x
reset
op
let x = v(bn2) - v(bn)
set a1 = "$&x"
let x = v(bn1) - v(bn2)
set b1 = "$&x"
let x = i(vpin)
set ip = "$&x"
* settled: in P1 MN1 and MN2 are both diodes carrying half the tail, so x1 sits at x2 within the
* fraction of a picoamp that flows into the pin; 5 mV apart is a point still moving
let x = v(xamp.x1) - v(xamp.x2)
set dx = "$&x"
alter vpr acmag = 1
ac dec 40 1m 100k
set pu = $curplot
alter vpr acmag = 0
alter ipr acmag = 1
ac dec 40 1m 100k
let vxu = {$pu}.v(bn2)
let ixu = {$pu}.vpr#branch
let vxv = v(bn2)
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
* the point: bn2 - bn, bn1 - bn2, and A1's output current into the bn1 pin
let bn2_minus_bn_uv = $a1 * 1e6
let bn1_minus_bn2_mv = $b1 * 1e3
let a1_out_pa = -$ip * 1e12
let x1_minus_x2_mv = $dx * 1e3
if abs(bn2_minus_bn_uv) > 100 or abs(bn1_minus_bn2_mv - vmc * 1e3) > 0.1 or abs(x1_minus_x2_mv) > 5
  set fail = 1
end
* no figure from a run that failed: a missing figure fails its row
if $fail = 0
  print pm_deg ugf_hz gain_1mhz_db bn2_minus_bn_uv bn1_minus_bn2_mv a1_out_pa x1_minus_x2_mv
end
echo "fail = $fail"
.endc
.end
