* comparator_lo: delay at the ramp slope, trip at a slow ramp, supply current (schematic)
.include ../../cells/comparator_lo.spice
.param slowdown=20
.param approach=0.2
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-7

* SUPPLY AND BIAS
* ib stand-in: one cbias_hi unit as a diode fed with Iosc, scaled with VDD as in the macro
.param iosc={vdd/(8*5.1meg)/200}
* the ramp node: the cap_cmim plates at this corner and 0.13 pF of gates, junctions and wire
.param c1={12.37p*cap_carea/1.5f+0.13p}
.param slope={iosc/c1}
.param vth={0.25*vdd}
Vvdd vdd 0 {vdd}
Vmeter vdd vdd_dut 0
Ibias ib 0 {iosc}
XMB ib ib vdd vdd sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
Cib ib 0 5f

* TAP AND RAMP
* t2 from an ideal ladder behind 300 MOhm; ramp through 10 kOhm: down through t2 at the real slope and back,
* then once more at a twentieth of it for the static trip
Bladder ladder 0 V=0.25*v(vdd)
Rtap ladder inn 300meg
Ctap inn 0 5f
.param t1={(approach+3m)/slope}
.param t2={t1+(approach+3m)/slope}
.param t3={t2+(15m+5m)*slowdown/slope}
.param t4={t3+(5m+15m)*slowdown/slope}
Vramp ramps 0 PWL(0 {vth+approach} {t1} {vth-3m} {t2} {vth+approach} {t2+(approach-15m)/slope} {vth+15m} {t3} {vth-5m} {t4} {vth+15m})
Rramp ramps inp 10k

X1 vdd_dut 0 inp inn ib out comparator_lo
* latch input and wire
Cout out 0 5f

.save v(inp) v(inn) v(out) i(Vmeter)
.csparam t1={t1}
.csparam t2={t2}
.csparam t4={t4}
.csparam c1={c1}
.csparam iosc={iosc}
.csparam vdd={vdd}
.tran 1u {t4} 0 20u

.control
set num_threads=1
run
rusage all
let tend = time[length(time) - 1]
if tend < t4 - 1u
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
let vd = v(inp) - v(inn)
meas tran tx when vd=0 fall=1
meas tran tup when v(out)=0.5*vdd rise=1
meas tran txd when vd=0 rise=1
meas tran tback when v(out)=0.5*vdd fall=1
meas tran tup2 when v(out)=0.5*vdd rise=2
meas tran vtrip find vd at=tup2
meas tran iidle avg i(Vmeter) from=0 to=0.1*t1
meas tran qwin integ i(Vmeter) from=0 to=t2
* fail: no trip in the slow pass, or one more than 10 mV off; a trip before the crossing (negative delay)
* is a negative offset, as mismatch gives
let fail = 0
if tup2 < t2
  let fail = 1
end
let delay_us = (tup - tx)*1e6
let release_us = (tback - txd)*1e6
let trip_mv = -vtrip*1e3
if abs(trip_mv) > 10
  let fail = 1
end
* average over one oscillator period: idle current plus the charge drawn near the crossing
let period = 2*c1*0.5*vdd/iosc
let iavg_pa = (iidle + (qwin - iidle*t2)/period)*1e12
let iidle_pa = iidle*1e12
print delay_us release_us trip_mv iidle_pa iavg_pa fail
.endc
.end
