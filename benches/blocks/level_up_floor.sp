* level_up: lowest VDDL at which both edges still pass within tw (1 ms: 1 % of a phase)
.include ../../cells/level_up.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vddl=0.45
.param tw=1m
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear chgtol=1e-16

* SUPPLIES AND RESET
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vrst rsts 0 PWL(0 0 5u 0 6u {vdd})
Rrst rsts rst_n 10k

* INPUT: KIT INVERTER ON VDDL
* in falls at 0.4 tw, rises at 2 tw, falls at 3.6 tw (1 us edges); out must follow within tw
Vctl ctl 0 PWL(0 0 {0.4*tw} 0 {0.4*tw+1u} 1 {2*tw} 1 {2*tw+1u} 0 {3.6*tw} 0 {3.6*tw+1u} 1)
Bdrive drive 0 V=v(ctl)*v(vddl)
Rdrive drive a 10k
Xdrv in a vddl 0 sg13g2_inv_1

X1 vdd vddl 0 rst_n in out level_up
Cload out 0 10f

.csparam vdd_v={vdd}
.csparam tw_v={tw}
.save v(in) v(out)

.control
set num_threads=1
let floor = -1
foreach level 0.45 0.42 0.40 0.38 0.36 0.34 0.32 0.30 0.28 0.26 0.24 0.22 0.20 0.18 0.16 0.14 0.12
  alter Vvddl dc = $level
  let tstop = 4.8 * tw_v
  let tstep = tw_v / 500
  tran $&tstep $&tstop
  let t1 = 1.4 * tw_v
  let t2 = 3 * tw_v
  let t3 = 4.6 * tw_v
  let o_lo = 2
  let o_hi = -1
  let o_end = 2
  meas tran o_lo find v(out) at=$&t1
  meas tran o_hi find v(out) at=$&t2
  meas tran o_end find v(out) at=$&t3
  let ok = 1
  if o_lo > 0.1 * vdd_v | o_hi < 0.9 * vdd_v | o_end > 0.1 * vdd_v
    let ok = 0
  end
  if ok = 0
    break
  end
  let floor = $level
  destroy all
end
echo "vddl_floor_v = $&floor"
let fail = 0
if floor < 0
  let fail = 1
end
echo "fail = $&fail"
.endc
.end
