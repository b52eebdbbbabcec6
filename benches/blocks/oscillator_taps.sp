* oscillator on the divider cell: ramp, comparators, latch and the eight-diode divider, period and the taps' excursions at the turns (schematic)
.include ../../cells/divider.spice
.include ../../cells/ramp.spice
.include ../../cells/comparator_hi.spice
.include ../../cells/comparator_lo.spice
.include ../../cells/sr_latch.spice
.param vddl=0.55
.param tstop=340m
.param maxstep=50u
* step control: at the default chgtol of 10 fC the comparators' femtofarad nodes are invisible to it; steps
* over 50 us let one step span a comparator trip, and the kit's models then stop the run with
* 'timestep too small' (docs/notes/oscillator.md)
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16

* SUPPLIES
* VDD rises in 100 us from zero, so the run starts from a defined state without an operating point
Vvdd vdd 0 PWL(0 0 100u {vdd})
* one meter per block
Vmr vdd vdd_r 0
Vmh1 vdd vdd_h 0
Vml1 vdd vdd_l 0
Vmq vdd vdd_q 0
Vvddl vddl 0 PWL(0 0 100u {vddl})

* HOLD-STAGE STAND-IN
* Iosc = VDD/(8*5.1 MOhm)/200 unless set (the live current of a trim code over the mirror's 197, e.g. 140p at
* code 6 and 113p at code 16 at slow_cold, 1.0 V: bias_code.sp) into a cascoded NMOS mirror, as M1H and its cascode; the live input sinks
* nothing, as in hold
.param iosc={vdd/(8*5.1meg)/200}
.param vcas=0.6
Ib vdd nd {iosc}
* the mirror input is a bias node, decoupled as the hold stage's M0 is by its gate area; the output node
* has the cascode drain and wire
Cnd nd 0 1p
Cih ihs 0 20f
Vcas ncas 0 PWL(0 0 100u {vcas})
XMI1 nm nd 0 0 sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMI2 nd ncas nm 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO1 om nd 0 0 sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMO2 ihs ncas om 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vmh ihs iheld 0
XML1 lm 0 0 0 sg13_hv_nmos w=5u l=10u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XML2 ilive ncas lm 0 sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
Vheld held 0 PWL(0 0 100u {vdd})

* TAPS
* the divider cell itself, in place of oscillator_period.sp's ideal ladder behind 300 MOhm; the taps start at
* their ideal levels (eight equal diodes) and settle while the first ramp rises
XDIV vdd 0 t7 t6 t5 t4 t3 t2 t1 divider
.ic v(t7)={0.875*vdd} v(t6)={0.75*vdd} v(t5)={0.625*vdd} v(t4)={0.5*vdd} v(t3)={0.375*vdd} v(t2)={0.25*vdd}
+ v(t1)={0.125*vdd}

* RESET
* released after 1 ms with a 1 us edge through 10 kOhm
Vrst rsts 0 PWL(0 0 1m 0 1.001m {vdd})
Rrst rsts rst_n 10k

XRAMP vdd_r 0 ilive iheld held dir rst_n ramp cbias_hi cbias_lo ramp
XCHI vdd_h 0 ramp t6 cbias_lo set comparator_hi
XCLO vdd_l 0 ramp t2 cbias_hi clr comparator_lo
XLATCH vdd_q 0 vddl rst_n set clr dir clk clk_l sr_latch

* WIRES AND LOADS, as in the macro
Cw_ramp ramp 0 10f
Cw_t6 t6 0 5f
Cw_t2 t2 0 5f
Cw_set set 0 2f
Cw_clr clr 0 2f
Cclk clk 0 1p
Cclkl clk_l 0 20f

.save v(ramp) v(clk) v(clk_l) v(dir) v(set) v(clr) v(t6) v(t2) v(cbias_hi) v(cbias_lo) i(Vmr) i(Vmh1) i(Vml1) i(Vmq) i(Vmh)
* C1 at this corner: the two cap_cmim plates of the kit model (area and edge terms) and the 0.72 pF of
* comparator inputs, switch junctions and wire on the ramp node at tt
.param c1={2*(cap_carea*62.6*62.6 + 40e-18*4*62.6) + 0.72p}
.csparam c1={c1}
.csparam iosc={iosc}
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam vddl={vddl}
.tran 10u {tstop} 0 {maxstep} uic

.control
set num_threads=1
run
rusage all
let tend = time[length(time) - 1]
if tend < tstop - 10u
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
* a failed meas keeps the value set here, which the checks below catch
let tk1 = -1
let tk2 = -1
let tk3 = -1
let tdr = -1
let tdf = -1
meas tran vreset find v(ramp) at=0.9m
meas tran tk1 when v(clk)=0.5*vdd rise=1
meas tran tk2 when v(clk)=0.5*vdd rise=2
meas tran tk3 when v(clk)=0.5*vdd rise=3
meas tran tf2 when v(clk)=0.5*vdd fall=2
meas tran tl2 when v(clk_l)=0.5*vddl rise=2
* LOOP DELAYS in the measured period: how far the ramp has passed the tap node when dir switches, over
* the slope; dir rises once at power-up, so the bottom of this period is its third rise and the top its
* third fall
meas tran tdr when v(dir)=0.5*vdd rise=3
meas tran tdf when v(dir)=0.5*vdd fall=3
meas tran vrl find v(ramp) at=tdr
meas tran v2l find v(t2) at=tdr
meas tran vrh find v(ramp) at=tdf
meas tran v6h find v(t6) at=tdf
* slopes between 0.4 and 0.6 VDD give the ramp node's capacitance at mid-swing
meas tran ta1 when v(ramp)=0.4*vdd rise=3
meas tran ta2 when v(ramp)=0.6*vdd rise=3
meas tran tb1 when v(ramp)=0.6*vdd fall=2
meas tran tb2 when v(ramp)=0.4*vdd fall=2
meas tran iramp avg i(Vmr) from=tk2 to=tk3
meas tran ihi avg i(Vmh1) from=tk2 to=tk3
meas tran ilo avg i(Vml1) from=tk2 to=tk3
meas tran ilatch avg i(Vmq) from=tk2 to=tk3
meas tran isink avg i(Vmh) from=tk2 to=tk3
meas tran vtop max v(ramp) from=tk2 to=tk3
meas tran vbot min v(ramp) from=tk2 to=tk3
* THE TAPS' EXCURSIONS in the 5 ms before each turn of the measured period, against their values 5 ms before;
* the turn levels against those values
let tr5 = tdr - 5m
let tf5 = tdf - 5m
meas tran t2a find v(t2) at=tr5
meas tran t2mx max v(t2) from=tr5 to=tdr
meas tran t6a find v(t6) at=tf5
meas tran t6mn min v(t6) from=tf5 to=tdf
let t2_mv = t2a*1e3
let t6_mv = t6a*1e3
let t2_kick_mv = (t2mx - t2a)*1e3
let t6_kick_mv = (t6a - t6mn)*1e3
let turn_lo_mv = (vbot - t2a)*1e3
let turn_hi_mv = (vtop - t6a)*1e3
* KICKS ON THE BIAS LINES around the bottom crossing (falling clk), against their values 5 ms before
let tk0 = tdr - 5m
let tk9 = tdr + 5m
meas tran chi0 find v(cbias_hi) at=tk0
meas tran chimax max v(cbias_hi) from=tk0 to=tk9
meas tran chimin min v(cbias_hi) from=tk0 to=tk9
meas tran clo0 find v(cbias_lo) at=tk0
meas tran clomax max v(cbias_lo) from=tk0 to=tk9
meas tran clomin min v(cbias_lo) from=tk0 to=tk9
let kick_hi_up_mv = (chimax - chi0)*1e3
let kick_hi_down_mv = (chi0 - chimin)*1e3
let kick_lo_up_mv = (clomax - clo0)*1e3
let kick_lo_down_mv = (clo0 - clomin)*1e3
* TIME POINTS within 2 ms of each crossing of the measured period (the step is at most 50 us elsewhere)
let points_top = 0
let points_bottom = 0
let k = 0
let npts = length(time)
while k < npts
  if abs(time[k] - tdf) < 2m
    let points_top = points_top + 1
  end
  if abs(time[k] - tdr) < 2m
    let points_bottom = points_bottom + 1
  end
  let k = k + 1
end
let first_edge_ms = tk1*1e3
let period_ms = (tk3 - tk2)*1e3
let duty_pct = (tf2 - tk2)/(tk3 - tk2)*100
let ideal_ms = -2*c1*0.5*vdd/isink*1e3
let isink_pa = -isink*1e12
let delay_hi_us = (vrh - v6h)/(0.2*vdd)*(ta2 - ta1)*1e6
let delay_lo_us = (v2l - vrl)/(0.2*vdd)*(tb2 - tb1)*1e6
let ceff_pf = -isink*0.5*((ta2 - ta1) + (tb2 - tb1))/(0.2*vdd)*1e12
* tc as the period minus 2 C1 dV/Iosc; the architecture's tc is per crossing, half of it
let tc_ms = period_ms - ideal_ms
let tc_crossing_us = tc_ms/2*1e3
let clkl_lag_us = (tl2 - tk2)*1e6
let idd_pa = (iramp + ihi + ilo + ilatch)*1e12
let iramp_pa = iramp*1e12
let ihi_pa = ihi*1e12
let ilo_pa = ilo*1e12
let ilatch_pa = ilatch*1e12
let swing_mv = (vtop - vbot)*1e3
let ramp_reset_mv = vreset*1e3
let fail = 0
if tk1 < 0 or tk2 < 0 or tk3 < tk2 or tdr < 0 or tdf < 0
  let fail = 1
end
if abs(ramp_reset_mv) > 5
  let fail = 1
end
print first_edge_ms period_ms duty_pct isink_pa ceff_pf delay_hi_us delay_lo_us ideal_ms tc_ms tc_crossing_us idd_pa iramp_pa ihi_pa ilo_pa ilatch_pa swing_mv ramp_reset_mv clkl_lag_us
print t2_mv t6_mv t2_kick_mv t6_kick_mv turn_lo_mv turn_hi_mv
print kick_hi_up_mv kick_hi_down_mv kick_lo_up_mv kick_lo_down_mv points_top points_bottom fail
.endc
.end
