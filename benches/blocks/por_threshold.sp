* por: release and assert thresholds against VDDL, EN response, static current
.include ../../cells/por.spice
.options gmin=1e-15 abstol=1e-16 reltol=1e-4 method=gear maxord=1 chgtol=1e-16

* SUPPLY, VDDL TRIANGLE, EN
* VDDL rises 0 to 0.6 VDD in 400 ms, holds at 0.44 VDD (the regulator's level) for 30 ms, falls to 50 mV in 400 ms;
* slow, because the detector moves d with a few pA and lags a faster ramp
Vvdd vdd 0 {vdd}
Vvddl vddls 0 PWL(0 0 400m {0.6*vdd} 401m {0.44*vdd} 430m {0.44*vdd} 830m 0.05)
Rvddl vddls vddl 10k
Cvddl vddl 0 1p
* EN low from 415 ms to 422 ms
Ven ens 0 PWL(0 {vdd} 415m {vdd} 415.001m 0 422m 0 422.001m {vdd})
Ren ens en 10k

X1 vdd 0 vddl en rst_n por
* the reset buffer, four level shifters, the ramp and the latch, with wire
Crst rst_n 0 100f

.csparam vdd_v={vdd}
.save v(vddl) v(rst_n) v(en) i(Vvdd)

.control
set num_threads=1
tran 50u 829m
let vh = vdd_v / 2
let t_rel = -1
let t_asr = -1
meas tran t_rel when v(rst_n)=vh rise=1
meas tran t_asr when v(rst_n)=vh fall=2
let t_en0 = -1
let t_en1 = -1
meas tran t_en0 when v(rst_n)=vh fall=1
meas tran t_en1 when v(rst_n)=vh rise=2
meas tran i_static avg i(Vvdd) from=402m to=414m

let fail = 0
if t_rel < 0 | t_asr < 0 | t_en0 < 0 | t_en1 < 0
  let fail = 1
end
if t_en0 < 415m | t_en0 > 416m | t_en1 < 422m | t_en1 > 423m | t_asr < 430m
  let fail = 1
end
meas tran v_rel find v(vddl) at=$&t_rel
meas tran v_asr find v(vddl) at=$&t_asr
let hysteresis_mv = (v_rel - v_asr) * 1000
let en_fall_us = (t_en0 - 415m) * 1e6
let en_rise_us = (t_en1 - 422m) * 1e6
let static_pa = -i_static * 1e12
echo "release_vddl_v = $&v_rel"
echo "assert_vddl_v = $&v_asr"
echo "hysteresis_mv = $&hysteresis_mv"
echo "en_fall_us = $&en_fall_us"
echo "en_rise_us = $&en_rise_us"
echo "static_pa = $&static_pa"
echo "fail = $&fail"
.endc
.end
