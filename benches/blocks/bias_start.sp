bias_start: bias loop settling after enable, from power-up and again after a hold
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

* SUPPLIES
* the bias loop has its own copy of VDD so that its current can be read: R1, A0 and the start-up
vdd VDD 0 pwl(0 0 1m {vdd})
vddb VDDB 0 pwl(0 0 1m {vdd})

* PHASES THROUGH 10 KOHM
* enable 1 ms after the ramp (reset release), off for a 200 ms hold at 60 ms, on again at 260 ms
* (wake, with the guard still on), off at 340 ms
ven en_s 0 pwl(0 0 2m 0 2.001m {vdd} 60m {vdd} 60.001m 0 260m 0 260.001m {vdd} 340m {vdd} 340.001m 0)
rens en_s en 10k
vgu gu_s 0 pwl(0 0 60m 0 60.001m {vdd})
rgu gu_s guard 10k
rp1 0 p1 10k
rt4 VDD trim4 10k
rt3 0 trim3 10k
rt2 0 trim2 10k
rt1 0 trim1 10k
rt0 0 trim0 10k

xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDDB 0 en t7 bn trim4 trim3 trim2 trim1 trim0 bias_loop

* LOADS: M0, M1L and the hold amplifier; ilive and iheld into diodes like the ramp's reference
* and dummy units
xhold VDD 0 bn t5 cbias_hi cbias_hi ih p1 guard hold_core
xref cbias_hi cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xdum ih ih VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

.save v(bn) v(en) i(vddb) v(xbias.n1) v(xbias.fg)
.tran 10u 340m 0 50u

.control
run
* the current is within 1% of its final value (the mean of the last 5 ms of each window) from the
* last time point outside that band on
let ib = -i(vddb)
meas tran i_up avg ib from=55m to=60m
meas tran i_wake avg ib from=335m to=340m
let w_up = (time gt 2m) * (time lt 60m)
let w_wake = (time gt 260m) * (time lt 340m)
let out_up = abs(ib - i_up) gt 0.01 * i_up
let out_wake = abs(ib - i_wake) gt 0.01 * i_wake
let last_up = vecmax(time * w_up * out_up)
let last_wake = vecmax(time * w_wake * out_wake)
let settle_powerup_ms = (last_up - 2m) * 1e3
let settle_wake_ms = (last_wake - 260m) * 1e3
let iref_na = i_up * 1e9
let settle_ms = max(settle_powerup_ms, settle_wake_ms)
print iref_na settle_powerup_ms settle_wake_ms settle_ms
.endc
.end
