* comparator_lo: delay, static trip, input charge and supply current over one ramp period (schematic)
.include ../../cells/comparator_lo.spice
.param slowdown=20
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-17

* SUPPLY AND BIAS
* ib as in the ramp: Iosc, scaled with VDD as in the macro, from eight PMOS units as a diode
.param iosc={vdd/(8*5.1meg)/200}
* the ramp node: the cap_cmim plates at this corner and the other parasitics on it
.param c1={11.78p*cap_carea/1.5f+0.72p}
.param slope={iosc/c1}
.param vth={0.25*vdd}
.param vbot={0.75*vdd}
Vvdd vdd 0 PWL(0 0 100u {vdd})
Vmeter vdd vdd_dut 0
Ibias ib 0 {iosc}
XMB0 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB1 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB2 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB3 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB4 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB5 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB6 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 ib ib vdd vdd sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cib ib 0 20f

* TAP AND RAMP
* t2 from an ideal ladder behind 300 MOhm. The ramp, through 10 kOhm, starts at t6's level, falls through t2 at
* the real slope to 3 mV past it and rises back to t6 (one period), then passes t2 once more at a twentieth
* of the slope for the static trip
Bladder ladder 0 V=0.25*v(vdd)
Rtap ladder inn 300meg
Ctap inn 0 5f
* the tap starts settled: through 300 MOhm its own settling would take most of a second
.ic v(inn)={0.25*vdd}
.param t0=40m
.param t1={t0+(vbot-vth+3m)/slope}
.param t2={t1+(vbot-vth+3m)/slope}
.param t3={t2+(vbot-vth-15m)/slope}
.param t4={t3+20m*slowdown/slope}
.param t5={t4+20m*slowdown/slope}
Vramp ramps 0 PWL(0 0 100u {vbot} {t0} {vbot} {t1} {vth-3m} {t2} {vbot} {t3} {vth+15m} {t4} {vth-5m} {t5} {vth+15m})
Rramp ramps inr 10k
Vmin inr inp 0

X1 vdd_dut 0 inp inn ib out comparator_lo
* latch input and wire
Cout out 0 5f

.save v(inp) v(inn) v(out) i(Vmeter) i(Vmin)
.csparam t0={t0}
.csparam t1={t1}
.csparam t2={t2}
.csparam t5={t5}
.csparam iosc={iosc}
.csparam vdd={vdd}
.csparam vth={vth}
.csparam vbot={vbot}
* steps of at most 20 us: with 100 us one step spanned the trip at slow_cold and the run stopped with
* 'timestep too small' at the bottom of the fast pass, and with 50 us one of the 30 mismatch samples at
* tt stopped the same way at 219.5 ms (docs/notes/oscillator.md)
.tran 10u {t5} 0 20u uic

.control
set num_threads=1
run
rusage all
let tend = time[length(time) - 1]
if tend < t5 - 10u
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
let vd = v(inn) - v(inp)
* a failed meas keeps the value set here, which the checks below catch
let tx = -1
let tup = -1
let txd = -1
let tback = -1
let tup2 = -1
meas tran tx when vd=0 rise=1 td=t0
meas tran tup when v(out)=0.5*vdd rise=1 td=t0
meas tran txd when vd=0 fall=1 td=t0
meas tran tback when v(out)=0.5*vdd fall=1 td=t0
meas tran tup2 when v(out)=0.5*vdd rise=2 td=t0
meas tran vtrip find vd at=tup2
meas tran iper avg i(Vmeter) from=t0 to=t2
meas tran iidle avg i(Vmeter) from={t0+10m} to={t0+15m}
meas tran qup integ i(Vmin) from=t0 to=t1
meas tran qdn integ i(Vmin) from=t1 to=t2
* fail: no trip in either pass, or one more than 10 mV off; a trip shortly before the crossing (negative delay) is
* a negative offset, as mismatch gives
let fail = 0
if tx < 0 or tup < 0 or txd < 0 or tback < 0 or tup2 < t2
  let fail = 1
end
let delay_us = (tup - tx)*1e6
* a trip more than 0.5 ms before the crossing is a false trip, far beyond any offset
if delay_us < -500
  let fail = 1
end
let release_us = (tback - txd)*1e6
let trip_mv = vtrip*1e3
if abs(trip_mv) > 10
  let fail = 1
end
let iavg_pa = iper*1e12
let iidle_pa = iidle*1e12
* input charge over the swing as a capacitance: each 10 fF is 0.08% of the period
let cin_ff = 0.5*(qdn - qup)/(vbot - vth)*1e15
print delay_us release_us trip_mv iidle_pa iavg_pa cin_ff fail
.endc
.end
