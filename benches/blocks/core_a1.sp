hold stage alone: programming from 0 V, equalise, guard, hold with bn gone
.include ../../cells/hold_core.spice
.include ../../cells/hold_mirror.spice
.include ../../cells/hold_node.spice
.include ../../cells/hold_amp.spice
.options method=gear reltol=1e-4 abstol=1e-15 gmin=1e-18
vdd VDD 0 {vdd}
vbn bn 0 pwl(0 0.345 0.8 0.345 0.81 0)
vt5 t5 0 {0.625*vdd}
* the ramp's reference stand-in: one unit PMOS diode on 147 pA
icb cbias_hi 0 147p
xcb cbias_hi cbias_hi VDD VDD sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
vp1 p1s 0 pwl(0 0 10m 0 10.01m {vdd} 510m {vdd} 510.01m 0)
rp1 p1s p1 10k
vgu gus 0 pwl(0 0 710m 0 710.01m {vdd})
rgu gus guard 10k
xhold VDD 0 bn t5 cbias_hi il ih p1 guard hold_core
vil VDD il 0
vih VDD ih 0
.save v(xhold.bn2) v(xhold.bn1) v(xhold.xamp.x1) v(xhold.xamp.x2) v(xhold.xamp.ta) v(xhold.xamp.x2) i(vih)
.tran 1m 1.2 0 1m
.control
run
wrdata trace.txt v(xhold.bn2) v(xhold.bn1) v(xhold.xamp.x1) v(xhold.xamp.x2) v(xhold.xamp.ta) v(xhold.xamp.x2)
meas tran bn2_p1 find v(xhold.bn2) at=0.509
meas tran bn1_p1 find v(xhold.bn1) at=0.509
meas tran bn2_p3 find v(xhold.bn2) at=0.70
meas tran bn2_p4a find v(xhold.bn2) at=0.80
meas tran bn2_hold find v(xhold.bn2) at=1.0
meas tran bn2_end find v(xhold.bn2) at=1.19
meas tran bn1_end find v(xhold.bn1) at=1.19
meas tran ao_end find v(xhold.xamp.x2) at=1.19
meas tran ih_end find i(vih) at=1.19
.endc
.end
