hold offset: programming offset, held mirror against M0 and guard offset, referred to bn2
.include ../../cells/divider.spice
.include ../../cells/bias_loop.spice
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.include ../../cells/ramp.spice
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15 chgtol=1e-16

* SEQUENCE FROM A SUPPLY RAMP, PHASES THROUGH 10 KOHM
* reset (bias on, bn1 on bn) to 60 ms, P1 to 0.66 s, P2 and P3 to 0.76 s, P4a to 0.86 s, hold.
* bn2 starts preset (bn2ic): an operating point with the supply up fails at slow_cold and tt,
* because bn2 hangs on Mc's femtosiemens.
.param bn2ic=0.35
.param tend=1.0
.ic v(xhold.bn2)={bn2ic}
vdd VDD 0 pwl(0 0 1m {vdd})
ven en_s 0 pwl(0 0 1m {vdd} 0.86 {vdd} 0.87 0)
rens en_s en 10k
vp1 p1_s 0 pwl(0 0 60m 0 61m {vdd} 0.66 {vdd} 0.661 0)
rp1 p1_s p1 10k
vgu gu_s 0 pwl(0 0 0.76 0 0.761 {vdd})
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
* the hold core on its own supply branch, so that its current from VDD is read directly
vmh VDD vddh 0
xhold vddh 0 bn t5 cbias_hi il ih p1 guard hold_core
xramp VDD 0 il ih held dir rst_n rmp cbias_hi cbias_lo ramp

* M1H'S SLOPE: A REPLICA STACK ON BN2 + 0 / +1 MV (1 MV FROM 0.5 S), DRAIN AT M1H'S OWN
brg rg 0 v = v(xhold.bn2) + (time > 0.5 ? 1m : 0)
brd rd 0 v = v(xhold.xmir.dh)
xr0 r1 rg 0 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr1 r2 rg r1 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr2 r3 rg r2 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr3 r4 rg r3 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr4 r5 rg r4 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr5 r6 rg r5 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr6 r7 rg r6 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr7 r8 rg r7 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr8 r9 rg r8 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u
xr9 rd rg r9 0 sg13_hv_nmos w=27u l=8u ng=1 as=9.18p ad=9.18p ps=54.68u pd=54.68u

.save i(vmh)
.save v(bn) v(xhold.bn1) v(xhold.bn2) @n.xhold.xmir.xm1h_9.nsg13_hv_nmos[ids] @n.xhold.xmir.xm1l_9.nsg13_hv_nmos[ids] @n.xr9.nsg13_hv_nmos[ids]
.save @n.xhold.xmir.xm0_0.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_1.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_2.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_3.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_4.nsg13_hv_nmos[ids]
.save @n.xhold.xmir.xm0_5.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_6.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_7.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_8.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_9.nsg13_hv_nmos[ids]
.save @n.xhold.xmir.xm0_10.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_11.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_12.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_13.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_14.nsg13_hv_nmos[ids]
.save @n.xhold.xmir.xm0_15.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_16.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_17.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_18.nsg13_hv_nmos[ids] @n.xhold.xmir.xm0_19.nsg13_hv_nmos[ids]

.control
* The tail node charges from zero after the supply ramp, and the pair's gate capacitance lifts bn2
* with it (about 45 mV at tt) before P1 starts. A first run to 59 ms finds bn and that lift with
* bn2 preset at a guess; the second presets bn2 the lift and 5 mV below bn, so that P1 closes the
* rest from below, in Mc's strong direction.
set fail = 0
tran 1m 59m 0 1m
let x = 1e9
let y = 1e9
meas tran x find v(bn) at=59m
meas tran y find v(xhold.bn2) at=59m
if x > 1e8 or y > 1e8
  set fail = 1
end
let x = x - (y - 0.35) - 5m
alterparam bn2ic = $&x
reset
tran 1m 1.0 0 1m

* P1: BN2 AGAINST BN AND THE HELD COPY AGAINST M0 / 200, AT 0.65 S (SETTLING FROM 0.55 S)
let im0 = 0 * time
let im0 = im0 + @n.xhold.xmir.xm0_0.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_1.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_2.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_3.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_4.nsg13_hv_nmos[ids]
let im0 = im0 + @n.xhold.xmir.xm0_5.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_6.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_7.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_8.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_9.nsg13_hv_nmos[ids]
let im0 = im0 + @n.xhold.xmir.xm0_10.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_11.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_12.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_13.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_14.nsg13_hv_nmos[ids]
let im0 = im0 + @n.xhold.xmir.xm0_15.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_16.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_17.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_18.nsg13_hv_nmos[ids] + @n.xhold.xmir.xm0_19.nsg13_hv_nmos[ids]
let ratio = @n.xhold.xmir.xm1h_9.nsg13_hv_nmos[ids] * 200 / im0
let ratio_live = @n.xhold.xmir.xm1l_9.nsg13_hv_nmos[ids] * 200 / im0
let a1 = v(xhold.bn2) - v(bn)
let vmc = v(xhold.bn1) - v(xhold.bn2)
let y1 = 1e9
let y2 = 1e9
let y3 = 1e9
let y4 = 1e9
let y5 = 1e9
let y6 = 1e9
let y7 = 1e9
let y8 = 1e9
meas tran y1 find a1 at=0.65
meas tran y2 find a1 at=0.55
meas tran y3 find ratio at=0.65
meas tran y4 find ratio_live at=0.65
meas tran y5 find @n.xr9.nsg13_hv_nmos[ids] at=0.49
meas tran y6 find @n.xr9.nsg13_hv_nmos[ids] at=0.51
meas tran y7 find vmc at=0.99
meas tran y8 find vmc at=0.95
let y9 = 1e9
meas tran y9 avg i(vmh) from=0.9 to=0.99
if y1 > 1e8 or y2 > 1e8 or y3 > 1e8 or y4 > 1e8 or y5 > 1e8 or y6 > 1e8 or y7 > 1e8 or y8 > 1e8 or y9 > 1e8
  set fail = 1
end

* FIGURES
let slope = ln(y6 / y5) / 1m
let a1_offset_uv = y1 * 1e6
let a1_settle_uv = (y1 - y2) * 1e6
let offset_bn2_uv = ln(y3) / slope * 1e6
let mirror_uv = offset_bn2_uv - a1_offset_uv
let live_mirror_pct = (y4 - 1) * 100
let guard_offset_uv = y7 * 1e6
let guard_settle_uv = (y7 - y8) * 1e6
let held_slope_per_mv = slope * 1e-3
* the hold core's own current from VDD in hold (its VDD pin), averaged over 90 ms
let hold_vdd_pa = y9 * 1e12
print a1_offset_uv a1_settle_uv mirror_uv offset_bn2_uv live_mirror_pct guard_offset_uv guard_settle_uv held_slope_per_mv hold_vdd_pa
echo "fail = $fail"
.endc
.end
