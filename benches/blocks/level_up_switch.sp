* level_up: both edges from a kit inverter on VDDL, delays, static current
.include ../../cells/level_up.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vddl=0.45
.options gmin=1e-15 abstol=1e-15 reltol=1e-4 method=gear chgtol=1e-16

* SUPPLIES
* separate meters for the cell's own VDDL pin and VDD
Vvdd vdd 0 {vdd}
Vvddl vddl 0 {vddl}
Vmeter vddl vddl_cell 0

* RESET, RELEASED AT 20 US
Vrst rsts 0 PWL(0 0 20u 0 21u {vdd})
Rrst rsts rst_n 10k

* INPUT: KIT INVERTER ON VDDL, DRIVEN THROUGH 10 KOHM
* in falls at 100 us and 900 us, rises at 500 us and 1300 us
Vctl ctl 0 PULSE(0 1 100u 1u 1u 400u 800u)
Bdrive drive 0 V=v(ctl)*{vddl}
Rdrive drive a 10k
Xdrv in a vddl 0 sg13g2_inv_1

X1 vdd vddl_cell 0 rst_n in out level_up
* next stage: an hv switch gate and its wire
Cload out 0 10f

.csparam vdd_v={vdd}
.csparam vddl_v={vddl}

.save v(in) v(out) i(Vvdd) i(Vmeter)

.control
set num_threads=1
tran 0.2u 1.7m

let vh = vdd_v / 2
let vlh = vddl_v / 2
let t_fall = -1
let t_rise = -1
let lvl_lo = -1
let lvl_hi = -1
let i_vdd_0 = -1
let i_vdd_1 = -1
let i_vddl_0 = -1
let i_vddl_1 = -1
meas tran t_fall trig v(in) val=vlh fall=1 td=850u targ v(out) val=vh fall=1 td=850u
meas tran t_rise trig v(in) val=vlh rise=1 td=450u targ v(out) val=vh rise=1 td=450u
meas tran lvl_lo find v(out) at=1280u
meas tran lvl_hi find v(out) at=880u
meas tran i_vdd_0 avg i(Vvdd) from=1000u to=1290u
meas tran i_vdd_1 avg i(Vvdd) from=1400u to=1690u
meas tran i_vddl_0 avg i(Vmeter) from=1000u to=1290u
meas tran i_vddl_1 avg i(Vmeter) from=1400u to=1690u

* in is low in the first window, high in the second
let fail = 0
if t_fall < 0 | t_rise < 0 | lvl_lo > 0.1 * vdd_v | lvl_hi < 0.9 * vdd_v
  let fail = 1
end
let delay_fall_us = t_fall * 1e6
let delay_rise_us = t_rise * 1e6
let idd_in0_pa = -i_vdd_0 * 1e12
let idd_in1_pa = -i_vdd_1 * 1e12
let iddl_in0_pa = i_vddl_0 * 1e12
let iddl_in1_pa = i_vddl_1 * 1e12
echo "delay_fall_us = $&delay_fall_us"
echo "delay_rise_us = $&delay_rise_us"
echo "out_low_v = $&lvl_lo"
echo "out_high_v = $&lvl_hi"
echo "idd_in0_pa = $&idd_in0_pa"
echo "idd_in1_pa = $&idd_in1_pa"
echo "iddl_in0_pa = $&iddl_in0_pa"
echo "iddl_in1_pa = $&iddl_in1_pa"
echo "fail = $&fail"
.endc
.end
