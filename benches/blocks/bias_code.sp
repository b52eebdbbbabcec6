bias_code: the bias loop's live current at one trim code against Vr/R(k) of its own string
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16
.param code=6

* SUPPLY, ENABLE, P1 AND THE CODE THROUGH 10 KOHM, AS IN THE MACRO'S BENCHES
vdd VDD 0 pwl(0 0 1m {vdd})
ven en_s 0 pwl(0 0 2m 0 2.001m {vdd})
rens en_s en 10k
vp1 p1_s 0 pwl(0 0 2m 0 2.001m {vdd})
rp1 p1_s p1 10k
rgu 0 guard 10k
vt4 t4_s 0 pwl(0 0 1m {vdd * floor(code / 16)})
vt3 t3_s 0 pwl(0 0 1m {vdd * (floor(code / 8) - 2 * floor(code / 16))})
vt2 t2_s 0 pwl(0 0 1m {vdd * (floor(code / 4) - 2 * floor(code / 8))})
vt1 t1_s 0 pwl(0 0 1m {vdd * (floor(code / 2) - 2 * floor(code / 4))})
vt0 t0_s 0 pwl(0 0 1m {vdd * (code - 2 * floor(code / 2))})
rt4 t4_s trim4 10k
rt3 t3_s trim3 10k
rt2 t2_s trim2 10k
rt1 t1_s trim1 10k
rt0 t0_s trim0 10k

* THE LOOP, ITS CURRENT INTO BN READ BY VLIVE
xdiv VDD 0 t7 t6 t5 t4 t3 t2 t1 divider
xbias VDD 0 en t7 bnl trim4 trim3 trim2 trim1 trim0 bias_loop
vlive bnl bn dc 0
xhold VDD 0 bn t5 cbias_hi cbias_hi ih p1 guard hold_core
xref cbias_hi cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
xdum ih ih VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* REFERENCES: Vr/R(k) in copies of the string (Mf off), their foot held at t7 by a buffer
* xrk: the same code; xr31: every switch off, R(31) = 67 Ru, so R(k) = (36 + k)/67 R(31)
erk nk 0 t7 0 1
vrk nk nkf dc 0
xrk VDD 0 VDD nkf bk trim4 trim3 trim2 trim1 trim0 bias_source
vbk bk 0 dc 0
e31 n31 0 t7 0 1
vr31 n31 n31f dc 0
xr31 VDD 0 VDD n31f b31 VDD VDD VDD VDD VDD bias_source
vb31 b31 0 dc 0
* the code as a node, for the control section
vcode ncode 0 dc {code}

.save v(VDD) v(t7) v(bn) v(xbias.n1) v(xbias.fg) v(xbias.xamp.sx) v(xbias.xamp.sk) v(xbias.xamp.tail) v(xbias.xamp.da) i(vlive) i(vrk) i(vr31) v(ncode)
.tran 10u 40m 0 50u

.control
run
let ilive = i(vlive)
let irk = -i(vrk)
let ir31 = -i(vr31)
let vr = v(VDD) - v(t7)
let off = v(xbias.n1) - v(t7)
meas tran i_live avg ilive from=35m to=40m
meas tran i_rk avg irk from=35m to=40m
meas tran i_r31 avg ir31 from=35m to=40m
meas tran vr_v avg vr from=35m to=40m
meas tran off_v avg off from=35m to=40m
meas tran bn_v avg v(bn) from=35m to=40m
meas tran fg_v avg v(xbias.fg) from=35m to=40m
meas tran sx_v avg v(xbias.xamp.sx) from=35m to=40m
meas tran tail_v avg v(xbias.xamp.tail) from=35m to=40m
meas tran da_v avg v(xbias.xamp.da) from=35m to=40m
meas tran k avg v(ncode) from=35m to=40m
let live_na = i_live * 1e9
let ref_na = i_rk * 1e9
let nominal_na = i_r31 * 67 / (36 + k) * 1e9
let live_err_pct = (i_live / i_rk - 1) * 100
let string_err_pct = (i_rk / (i_r31 * 67 / (36 + k)) - 1) * 100
let vr_mv = vr_v * 1e3
let a0_offset_mv = off_v * 1e3
let bn_mv = bn_v * 1e3
let fg_mv = fg_v * 1e3
let sx_mv = sx_v * 1e3
let tail_mv = tail_v * 1e3
let da_mv = da_v * 1e3
print live_na ref_na nominal_na live_err_pct string_err_pct vr_mv a0_offset_mv bn_mv fg_mv sx_mv tail_mv da_mv
.endc
.end
