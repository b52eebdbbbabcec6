* ramp: charge and discharge currents, headroom, off-path leakage into C1 (schematic)
.include ../../cells/ramp.spice
.param held=0
.param other=1
.options method=gear reltol=1e-4 abstol=1e-16 vntol=1e-7

* SUPPLY AND HOLD-STAGE STAND-INS
* ilive and iheld sink Iosc (scaled with VDD); the unselected one sinks other*Iosc. Currents are taken
* against the measured current of the selected input, which includes the clamp diodes' gmin.
.param iosc={vdd/(8*5.1meg)/200}
.param nstep=19
.param tleak=40m
.param tstep=2m
.param half={nstep*tstep}
* VDD rises from zero and the biases settle for tset before the first level: the operating point of the
* ideal sources is not reliably found
.param tset=10m
Vvdd vdd 0 PWL(0 0 100u {vdd})
Iilive ils 0 {iosc*(1-held+held*other)}
Vml ilive ils 0
Dl 0 ils dclamp
Iiheld ihs 0 {iosc*(held+(1-held)*other)}
Vmh iheld ihs 0
Dh 0 ihs dclamp
* compliance near 0 V for the ideal sources while the biases start
.model dclamp d(is=1e-20 n=1)
Vheld helds 0 PWL(0 0 100u {held*vdd})
Rheld helds held_in 10k

* DIR, RESET
* dir = 1 for the first staircase, 0 for the second; then dir = 1 with the ramp at 0.75 VDD and dir = 0 with
* it at 0.25 VDD, tleak each, for the off-source leakage; the clamp stays off (rst_n high)
Vdir dirs 0 PWL(0 0 100u {vdd} {tset+half} {vdd} {tset+half+1u} 0 {tset+2*half} 0 {tset+2*half+1u} {vdd} {tset+2*half+tleak} {vdd} {tset+2*half+tleak+1u} 0)
Rdir dirs dir_in 10k
Vrst rsts 0 PWL(0 0 100u {vdd})
Rrst rsts rst_in 10k

* RAMP PIN
* held at 19 levels from 0.05 to 0.95 VDD, 2 ms each, through 10 kOhm and a meter
Bsrc s0 0 V=time<tset ? 0.05*v(vdd) : (time-tset<2*half ? vdd*(0.05+0.05*floor((time-tset-half*floor((time-tset)/half))/tstep)) : (time-tset<2*half+tleak ? 0.75*vdd : 0.25*vdd))
Rsrc s0 s1 10k
Vram s1 ramp 0

X1 vdd 0 ilive iheld held_in dir_in rst_in ramp cbias_hi cbias_lo ramp
* comparator and guard-buffer gates on the bias lines
Chi cbias_hi 0 10f
Clo cbias_lo 0 10f

.save v(ramp) i(Vram) i(Vmh) i(Vml) v(ilive) v(iheld) v(cbias_hi) v(cbias_lo) i(Vvdd)
.save @n.x1.xmpcc_0.nsg13_hv_pmos[ids] @n.x1.xmndc_0.nsg13_hv_nmos[ids] @n.x1.xmpcc_1.nsg13_hv_pmos[ids] @n.x1.xmndc_1.nsg13_hv_nmos[ids] @n.x1.xmpcc_2.nsg13_hv_pmos[ids] @n.x1.xmndc_2.nsg13_hv_nmos[ids] @n.x1.xmpcc_3.nsg13_hv_pmos[ids] @n.x1.xmndc_3.nsg13_hv_nmos[ids] @n.x1.xmpcc_4.nsg13_hv_pmos[ids] @n.x1.xmndc_4.nsg13_hv_nmos[ids] @n.x1.xmpcc_5.nsg13_hv_pmos[ids] @n.x1.xmndc_5.nsg13_hv_nmos[ids] @n.x1.xmpcc_6.nsg13_hv_pmos[ids] @n.x1.xmndc_6.nsg13_hv_nmos[ids] @n.x1.xmpcc_7.nsg13_hv_pmos[ids] @n.x1.xmndc_7.nsg13_hv_nmos[ids]
.save @n.x1.xmcl2.nsg13_hv_nmos[ids]
.csparam half={half}
.csparam tset={tset}
.csparam tleak={tleak}
.csparam tstep={tstep}
.csparam nstep={nstep}
.csparam iosc={iosc}
.csparam vdd={vdd}
.csparam held={held}
.tran 10u {tset+2*half+2*tleak} 0 50u uic

.control
set num_threads=1
run
rusage all
let tend = time[length(time) - 1]
if tend < tset + 2*half + 2*tleak - 10u
  echo "FAIL transient stopped at $&tend s"
  quit 1
end

* CURRENTS AT EACH LEVEL, END OF EACH STEP
let ich = vector(nstep)
let idis = vector(nstep)
let vlev = vector(nstep)
let k = 0
while k < nstep
  let ta = tset + (k + 1)*tstep - 0.1m
  let tb = tset + half + (k + 1)*tstep - 0.1m
  meas tran ia find i(Vram) at=$&ta
  meas tran ib find i(Vram) at=$&tb
  meas tran ra find i(Vmh) at=$&ta
  meas tran rb find i(Vmh) at=$&tb
  meas tran la find i(Vml) at=$&ta
  meas tran lb find i(Vml) at=$&tb
  let refa = held*ra + (1 - held)*la
  let refb = held*rb + (1 - held)*lb
  let ich[k] = -ia/refa
  let idis[k] = ib/refb
  let vlev[k] = vdd*(0.05 + 0.05*k)
  let k = k + 1
end
print vlev ich idis

* MID-SWING FIGURES, HEADROOM
let mid = 9
let charge_ratio = ich[mid]
let discharge_ratio = idis[mid]
let mismatch_pct = (ich[mid]/idis[mid] - 1)*100
let ch_lo = vdd
let ch_hi = 0
let dis_lo = vdd
let dis_hi = 0
let k = 0
while k < nstep
  if abs(ich[k]/ich[mid] - 1) < 0.01
    if vlev[k] < ch_lo
      let ch_lo = vlev[k]
    end
    if vlev[k] > ch_hi
      let ch_hi = vlev[k]
    end
  end
  if abs(idis[k]/idis[mid] - 1) < 0.01
    if vlev[k] < dis_lo
      let dis_lo = vlev[k]
    end
    if vlev[k] > dis_hi
      let dis_hi = vlev[k]
    end
  end
  let k = k + 1
end
* LEAKAGE, END OF THE HOLD SEGMENTS
let tla = tset + 2*half + tleak - 0.1m
let tlb = tset + 2*half + 2*tleak - 0.1m
* each source ends in eight cascode units on C1
let idis = @n.x1.xmndc_0.nsg13_hv_nmos[ids] + @n.x1.xmndc_1.nsg13_hv_nmos[ids] + @n.x1.xmndc_2.nsg13_hv_nmos[ids] + @n.x1.xmndc_3.nsg13_hv_nmos[ids] + @n.x1.xmndc_4.nsg13_hv_nmos[ids] + @n.x1.xmndc_5.nsg13_hv_nmos[ids] + @n.x1.xmndc_6.nsg13_hv_nmos[ids] + @n.x1.xmndc_7.nsg13_hv_nmos[ids]
let ichg = @n.x1.xmpcc_0.nsg13_hv_pmos[ids] + @n.x1.xmpcc_1.nsg13_hv_pmos[ids] + @n.x1.xmpcc_2.nsg13_hv_pmos[ids] + @n.x1.xmpcc_3.nsg13_hv_pmos[ids] + @n.x1.xmpcc_4.nsg13_hv_pmos[ids] + @n.x1.xmpcc_5.nsg13_hv_pmos[ids] + @n.x1.xmpcc_6.nsg13_hv_pmos[ids] + @n.x1.xmpcc_7.nsg13_hv_pmos[ids]
meas tran la find idis at=$&tla
meas tran lb find ichg at=$&tlb
meas tran lc find @n.x1.xmcl2.nsg13_hv_nmos[ids] at=$&tla
let leak_off_discharge_fa = abs(la)*1e15
let leak_off_charge_fa = abs(lb)*1e15
let leak_clamp_fa = abs(lc)*1e15
meas tran v_ilive find v(ilive) at={tset+19.9m}
meas tran v_iheld find v(iheld) at={tset+19.9m}
meas tran v_cbias_hi find v(cbias_hi) at={tset+19.9m}
meas tran v_cbias_lo find v(cbias_lo) at={tset+19.9m}
print charge_ratio discharge_ratio mismatch_pct ch_lo ch_hi dis_lo dis_hi
* sources within 1% of the reference over the swing, off paths under 0.1% of Iosc
let fail = 0
if abs(charge_ratio - 1) > 0.01 or abs(discharge_ratio - 1) > 0.01
  let fail = 1
end
if ch_lo > 0.25*vdd or ch_hi < 0.75*vdd or dis_lo > 0.25*vdd or dis_hi < 0.75*vdd
  let fail = 1
end
if leak_off_charge_fa > 1e-3*iosc*1e15 or leak_off_discharge_fa > 1e-3*iosc*1e15 or leak_clamp_fa > 1e-3*iosc*1e15
  let fail = 1
end
print leak_off_charge_fa leak_off_discharge_fa leak_clamp_fa v_ilive v_iheld v_cbias_hi v_cbias_lo fail
.endc
.end
