* level_up: VDD ramp from 0 with rst_n low, both input levels
.include ../../cells/level_up.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param tramp=10u
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear chgtol=1e-16

* SUPPLIES
* VDDL follows at half of VDD through a slow RC, like the regulator after the tap
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Bhalf half 0 V=v(vdd)/2
Rhalf half vddl 1meg
Chalf vddl 0 10p

* RESET LOW UNTIL TWICE THE RAMP, THEN RELEASED
Vrst rsts 0 PWL(0 0 {2*tramp} 0 {2*tramp+1u} {vdd})
Rrst rsts rst_n 10k

* INPUTS: ONE INSTANCE WITH in HIGH, ONE WITH in LOW
Ra_hi a_hi 0 10k
Ra_lo a_lo vddl 10k
Xd1 in_hi a_hi vddl 0 sg13g2_inv_1
Xd2 in_lo a_lo vddl 0 sg13g2_inv_1

X1 vdd vddl 0 rst_n in_hi out_hi level_up
X2 vdd vddl 0 rst_n in_lo out_lo level_up
Cl1 out_hi 0 10f
Cl2 out_lo 0 10f

.csparam tramp_v={tramp}
.csparam vdd_v={vdd}
.save v(vdd) v(vddl) v(rst_n) v(out_hi) v(out_lo)

.control
set num_threads=1
let tstop = 3 * tramp_v
let tstep = tramp_v / 2000
tran $&tstep $&tstop
let tr = 2 * tramp_v
meas tran peak_hi max v(out_hi) from=0 to=$&tr
meas tran peak_lo max v(out_lo) from=0 to=$&tr
let tend = 2.9 * tramp_v
meas tran end_hi find v(out_hi) at=$&tend
meas tran end_lo find v(out_lo) at=$&tend
let fail = 0
if peak_hi > 0.1 | peak_lo > 0.1 | end_hi < 0.9 * vdd_v | end_lo > 0.1 * vdd_v
  let fail = 1
end
let glitch_mv = max(peak_hi, peak_lo) * 1000
echo "glitch_mv = $&glitch_mv"
echo "out_after_release_hi_v = $&end_hi"
echo "out_after_release_lo_v = $&end_lo"
echo "fail = $&fail"
.endc
.end
