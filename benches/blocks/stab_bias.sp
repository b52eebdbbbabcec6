stab_bias: loop gain of the bias loop (A0, Mf, R1 and the trim string into M0) in programming mode
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.options abstol=1e-16 reltol=1e-5 gmin=1e-15 method=trap
* gmin at its default takes the divider's 3 pA at slow_cold: Vr read 163 mV for 127
* method=trap for the transient operating point below: with the Gear method that sign-off sets for
* every deck, the 50 ms optran with the extracted hold core ran past 8 minutes at tt where trap takes
* about 1 minute (docs/notes/bias.md); the operating point is the same circuit's, only its integration differs
.param code=31

* SUPPLY, ENABLE AND PHASE PINS THROUGH 10 KOHM
* code 31 (the longest R1) gave the least margin of codes 0, 16 and 31 at every corner
vdd VDD 0 {vdd}
ven en_s 0 {vdd}
rens en_s en 10k
vp1 p1_s 0 {vdd}
rp1 p1_s p1 10k
rgu 0 guard 10k
vt4 t4_s 0 dc {vdd * floor(code / 16)}
vt3 t3_s 0 dc {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vt2 t2_s 0 dc {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vt1 t1_s 0 dc {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vt0 t0_s 0 dc {vdd * (code - 2 * floor(code / 2))}
rt4 t4_s trim4 10k
rt3 t3_s trim3 10k
rt2 t2_s trim2 10k
rt1 t1_s trim1 10k
rt0 t0_s trim0 10k

* BIAS LOOP, BROKEN AT MF'S GATE
* vprobe carries the loop's DC, so the operating point is the closed loop's; iinj is the current
* injection of the double-injection method
xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xamp VDD 0 en t7 n1 bn fga bias_amp
vprobe fgs fga dc 0 ac 0
iinj 0 fgs dc 0 ac 0
xsrc VDD 0 fgs n1 bn trim4 trim3 trim2 trim1 trim0 bias_source
cwn1 n1 0 5f

* LOADS: M0, M1L and the hold stage in P1
* ilive into a diode like the ramp's reference unit, whose gate line biases the hold amplifier's tail
* as cbias_hi does; iheld into a second one, as the ramp's dummy
xhold VDD 0 bn t5 cbias_hi cbias_hi ih p1 guard hold_core
xref cbias_hi cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xdum ih ih VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

.control
* where Newton and gmin or source stepping fail (slow_cold), the operating point is a transient
* from zero at the full supply for 50 ms (ngspice's transient op, 10 us by default, which ended on
* the loop's off state)
optran 1 1 1 10u 50m 0
* double injection: Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1) / (Tv + Ti + 2);
* of iinj's current, i(vprobe) flows into A0's output and the rest into Mf's gate, and Ti is their
* ratio (tests/test_loop_gain.py runs these lines on a loop of known gain)
op
let bn_mv = v(bn) * 1e3
let vr_mv = (v(VDD) - v(n1)) * 1e3
let a0_offset_mv = (v(n1) - v(t7)) * 1e3
print bn_mv vr_mv a0_offset_mv
alter vprobe ac = 1
alter iinj ac = 0
ac dec 20 1m 100meg
set vplot = $curplot
alter vprobe ac = 0
alter iinj ac = 1
ac dec 20 1m 100meg
let tv = -{$vplot}.v(fga) / {$vplot}.v(fgs)
let ti = i(vprobe) / (1 - i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = mag(loop)
let loop_ph = cph(loop) * 180 / pi
let dc_gain_db = db(loop[0])
meas ac f_unity when loop_mag=1 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let f_unity_khz = f_unity / 1e3
print dc_gain_db f_unity_khz pm_deg
.endc
.end
