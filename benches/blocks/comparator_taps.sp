* comparators on the divider: how far each tap is dragged before its comparator trips, and the ramp level at the trip (schematic)
.include ../../cells/divider.spice
.include ../../cells/comparator_hi.spice
.include ../../cells/comparator_lo.spice
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16

* SUPPLY AND BIAS
* Iosc as in the other comparator benches unless set: the live current of a trim code over the mirror's 197,
* e.g. 140p (code 6) and 113p (code 16) at slow_cold, 1.0 V (bias_code.sp, docs/notes/bias.md). Both
* comparator biases follow it, as in the macro: cbias_hi from eight PMOS units at Iosc, cbias_lo from two NMOS
* units at Iosc/4
.param iosc={vdd/(8*5.1meg)/200}
* the ramp node: the cap_cmim plates at this corner and the other parasitics on it
.param c1={11.78p*cap_carea/1.5f+0.72p}
.param slope={iosc/c1}
Vvdd vdd 0 PWL(0 0 100u {vdd})
Vmh vdd vdd_h 0
Vml vdd vdd_l 0
Ibh bh 0 {iosc}
XMB0 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB5 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB6 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 bh bh vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cbh bh 0 20f
Ibl vdd bl {iosc/4}
XMN0 bl bl 0 0 sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN1 bl bl 0 0 sg13_hv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cbl bl 0 20f

* TAPS
* the divider cell itself (no ideal ladder); the taps start at their ideal levels, which the eight equal
* diodes give, and have 40 ms to settle before the ramp comes
XDIV vdd 0 t7 t6 t5 t4 t3 t2 t1 divider
.ic v(t7)={0.875*vdd} v(t6)={0.75*vdd} v(t5)={0.625*vdd} v(t4)={0.5*vdd} v(t3)={0.375*vdd} v(t2)={0.25*vdd}
+ v(t1)={0.125*vdd}
Cw_t6 t6 0 5f
Cw_t2 t2 0 5f

* RAMP
* through 10 kOhm: from mid-supply down through t2 at the slope to 40 mV below it, then up through t6 to 40 mV
* above it, as the oscillator would run if neither comparator turned it
.param tq0=40m
.param tq1={tq0+(0.25*vdd+0.04)/slope}
.param tq2={tq1+(0.5*vdd+0.08)/slope}
Vramp ramps 0 PWL(0 0 100u {0.5*vdd} {tq0} {0.5*vdd} {tq1} {0.25*vdd-0.04} {tq2} {0.75*vdd+0.04})
Rramp ramps ramp 10k

XCLO vdd_l 0 ramp t2 bh clr comparator_lo
XCHI vdd_h 0 ramp t6 bl set comparator_hi
Cw_clr clr 0 2f
Cw_set set 0 2f

.save v(ramp) v(t2) v(t6) v(clr) v(set) i(Vmh) i(Vml)
.csparam tq0={tq0}
.csparam tq1={tq1}
.csparam tq2={tq2}
.csparam vdd={vdd}
.csparam iosc={iosc}
.csparam slope={slope}
.tran 10u {tq2} 0 50u uic

.control
set num_threads=1
run
rusage all
let tend = time[length(time) - 1]
if tend < tq2 - 10u
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
* a failed meas keeps the value set here, which the checks below catch
let tlo = -1
let thi = -1
meas tran tlo when v(clr)=0.5*vdd rise=1 td=tq0
meas tran thi when v(set)=0.5*vdd rise=1 td=tq1
let fail = 0
if tlo < 0 or thi < 0
  let fail = 1
  let tlo = tq1
  let thi = tq2
end
* LOW TAP: the ramp level at the trip against the tap 5 ms before it; the tap's excursion is its largest rise
* from that level up to the trip, its value at the trip, and its largest rise in the 5 ms after
let tlo5 = tlo - 5m
let tlo9 = tlo + 5m
meas tran t2ref find v(t2) at=tlo5
meas tran vrlo find v(ramp) at=tlo
meas tran v2lo find v(t2) at=tlo
meas tran v2max max v(t2) from=tlo5 to=tlo
meas tran v2post max v(t2) from=tlo to=tlo9
* HIGH TAP, the same with the signs turned
let thi5 = thi - 5m
let thi9 = thi + 5m
meas tran t6ref find v(t6) at=thi5
meas tran vrhi find v(ramp) at=thi
meas tran v6hi find v(t6) at=thi
meas tran v6min min v(t6) from=thi5 to=thi
meas tran v6post min v(t6) from=thi to=thi9
let t2_ref_mv = t2ref*1e3
let t6_ref_mv = t6ref*1e3
let trip_lo_mv = vrlo*1e3
let trip_hi_mv = vrhi*1e3
let early_lo_mv = (vrlo - t2ref)*1e3
let early_hi_mv = (t6ref - vrhi)*1e3
let t2_kick_mv = (v2max - t2ref)*1e3
let t2_at_trip_mv = (v2lo - t2ref)*1e3
let t2_after_mv = (v2post - t2ref)*1e3
let t6_kick_mv = (t6ref - v6min)*1e3
let t6_at_trip_mv = (t6ref - v6hi)*1e3
let t6_after_mv = (t6ref - v6post)*1e3
* delay: how far the ramp is past the tap at the trip, over the slope; the tap drifts by up to 1 mV in 5 ms
* as the divider settles
let delay_lo_us = (v2lo - vrlo)/slope*1e6
let delay_hi_us = (vrhi - v6hi)/slope*1e6
let iosc_pa = iosc*1e12
let slope_v_s = slope
if abs(early_lo_mv) > 10 or abs(early_hi_mv) > 10
  let fail = 1
end
print iosc_pa slope_v_s t2_ref_mv trip_lo_mv early_lo_mv t2_kick_mv t2_at_trip_mv t2_after_mv delay_lo_us
print t6_ref_mv trip_hi_mv early_hi_mv t6_kick_mv t6_at_trip_mv t6_after_mv delay_hi_us fail
.endc
.end
