* sr_latch: reset dominance, arming, set and reset, delays, supply current with slow comparator edges (schematic)
.include ../../cells/sr_latch.spice
.param vddl=0.55
.param tfast=1u
.param tslow=20u
.options method=gear maxord=1 reltol=1e-4 abstol=1e-15

* SUPPLIES
Vvdd vdd 0 {vdd}
Vmeter vdd vdd_dut 0
Vvddl vddl 0 {vddl}

* INPUTS
* comparator outputs through 10 kOhm: 1 us rising and 20 us falling edges, as the comparators give them;
* reset released at 3 ms with both inputs active before
* t (ms):   0 reset, s = r = 1 | 1 r low | 3 release with s high: no set before s has been low | 4 s low: armed
*           5 r high | 6 r low | 7 s high: set | 8 s low | 9 r high: reset | 10 r low
Vs ss 0 PWL(0 {vdd} 4m {vdd} {4m+tslow} 0 7m 0 {7m+tfast} {vdd} 8m {vdd} {8m+tslow} 0)
Rs ss s 10k
Vr rs 0 PWL(0 {vdd} 1m {vdd} {1m+tslow} 0 5m 0 {5m+tfast} {vdd} 6m {vdd} {6m+tslow} 0 9m 0 {9m+tfast} {vdd} 10m {vdd} {10m+tslow} 0)
Rr rs r 10k
Vrst rsts 0 PWL(0 0 3m 0 {3m+1u} {vdd})
Rrst rsts rst_n 10k

X1 vdd_dut 0 vddl rst_n s r dir clk clk_l sr_latch
* LOADS
* dir: the ramp inverter and wire; clk: the pin; clk_l: the sequencer clock input and wire
Cdir dir 0 5f
Cclk clk 0 1p
Cclkl clk_l 0 20f

.save v(s) v(r) v(rst_n) v(dir) v(clk) v(clk_l) i(Vmeter)
.csparam vdd={vdd}
.csparam vddl={vddl}
.tran 1u 11m 0 10u

.control
set num_threads=1
run
rusage all

* EXPECTED STATES 0.5 ms after each event: dir, clk (clk_l follows clk on VDDL)
compose tsam values 0.5m 2m 3.5m 4.5m 5.5m 6.5m 7.5m 8.5m 9.5m 10.5m
compose edir values 1 1 1 1 1 1 0 0 1 1
compose eclk values 0 0 0 0 0 0 1 1 0 0
let nfail = 0
let k = 0
while k < 10
  let ts = tsam[k]
  meas tran vd find v(dir) at=$&ts
  meas tran vc find v(clk) at=$&ts
  meas tran vl find v(clk_l) at=$&ts
  if abs(vd - edir[k]*vdd) > 0.1*vdd
    let nfail = nfail + 1
  end
  if abs(vc - eclk[k]*vdd) > 0.1*vdd
    let nfail = nfail + 1
  end
  if abs(vl - eclk[k]*vddl) > 0.1*vddl
    let nfail = nfail + 1
  end
  let k = k + 1
end

* DELAYS FROM THE INPUT CROSSING MID-RAIL
meas tran ts1 when v(s)=0.5*vdd rise=1
meas tran td1 when v(dir)=0.5*vdd fall=1
meas tran tc1 when v(clk)=0.5*vdd rise=1
meas tran tl1 when v(clk_l)=0.5*vddl rise=1
meas tran tr1 when v(r)=0.5*vdd rise=2
meas tran td2 when v(dir)=0.5*vdd rise=1
meas tran tc2 when v(clk)=0.5*vdd fall=1
let set_dir_us = (td1 - ts1)*1e6
let set_clk_us = (tc1 - ts1)*1e6
let set_clkl_us = (tl1 - ts1)*1e6
let reset_dir_us = (td2 - tr1)*1e6
let reset_clk_us = (tc2 - tr1)*1e6

* SUPPLY: static in both states, and the charge drawn around a slow input edge
meas tran iset avg i(Vmeter) from=8.6m to=8.9m
meas tran ireset avg i(Vmeter) from=6.6m to=6.9m
meas tran qs integ i(Vmeter) from=7.9m to=8.3m
let istatic_set_pa = iset*1e12
let istatic_reset_pa = ireset*1e12
let q_sfall_fc = (qs - iset*0.4m)*1e15
let fail = nfail
print set_dir_us set_clk_us set_clkl_us reset_dir_us reset_clk_us istatic_set_pa istatic_reset_pa q_sfall_fc fail
.endc
.end
