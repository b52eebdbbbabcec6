* sequencer: phases and refresh at transistor level (schematic, kit cell SPICE)
* Run after a header with the corner's .lib lines, .temp, .param vdd and .param vddl:
*   ngspice -b HEADER benches/blocks/sequencer_logic.sp
* The header's models are the kit's with the lv gate-current switch off (swigate=0):
* with it on, ngspice stops at a random clock edge with NaN node voltages (see
* docs/notes/sequencer.md). Gate current is pA here against uA of switching current.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-16

* SUPPLY AND STIMULUS
Vvddl vddl 0 {vddl}
* reset released at 20 ms
Vrst rsts 0 PWL(0 0 20m 0 20.001m {vddl})
Rrst rsts rst_n 10k
* clock: 100 ms period, 1 us edges through 10 kOhm; edge k at 50 ms + (k-1) 100 ms
Vclk clks 0 PULSE(0 {vddl} 50m 1u 1u 50m 100m)
Rclk clks clk 10k
* refresh: 100 us pulse in P4, after edge 9
* the REFRESH pin reaches the sequencer at VDD level
Vref refs 0 PWL(0 0 900m 0 900.0001m {vdd} 900.1m {vdd} 900.1001m 0)
Rref refs refresh 10k

X1 clk rst_n refresh ready bias_on p1 guard vddl 0 sequencer

* level shifter inputs
Cready ready 0 5f
Cbias bias_on 0 5f
Cp1 p1 0 5f
Cguard guard 0 10f ; two level shifters (guard and held)

.save v(clk) v(rst_n) v(refresh) v(ready) v(bias_on) v(p1) v(guard) v(vddl) i(Vvddl) v(x1.clk_b)

.control
set num_threads=1
tran 100u 1.33
rusage time trantime tranpoints traniter
let tend = time[length(time) - 1]
if tend < 1.33
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
meas tran vdl find v(vddl) at=1m

* EXPECTED, sampled before edge 1 (k = 0) and 75 ms after edges 1..13
* RESET, P1 x5, P2, P3, P4a, P4, P4 (request in the synchroniser), P0, P1, P1
compose ebias  values 1 1 1 1 1 1 1 1 1 0 0 1 1 1
compose ep1    values 0 1 1 1 1 1 0 0 0 0 0 0 1 1
compose eguard values 0 0 0 0 0 0 0 0 1 1 1 1 0 0
compose eready values 0 0 0 0 0 0 0 0 1 1 1 1 1 1

let nfail = 0
let worst = 0
let k = 0
while k < 14
  if k = 0
    let ts = 40m
  else
    let ts = 50m + (k - 1) * 100m + 75m
  end
  meas tran vb find v(bias_on) at=$&ts
  meas tran va find v(p1) at=$&ts
  meas tran vg find v(guard) at=$&ts
  meas tran vr find v(ready) at=$&ts
  let bad = abs(vb - ebias[k] * vdl) gt 0.1 * vdl
  let bad = bad + (abs(va - ep1[k] * vdl) gt 0.1 * vdl)
  let bad = bad + (abs(vg - eguard[k] * vdl) gt 0.1 * vdl)
  let bad = bad + (abs(vr - eready[k] * vdl) gt 0.1 * vdl)
  if bad > 0
    echo "FAIL sample $&k at $&ts s: bias_on $&vb p1 $&va guard $&vg ready $&vr"
  end
  let nfail = nfail + bad
  * GLITCH: an output that keeps its level across edge k moves at most this far
  if k > 0
    let te = 50m + (k - 1) * 100m
    let t0 = te - 100u
    let t1 = te + 5m
    meas tran bmin min v(bias_on) from=$&t0 to=$&t1
    meas tran bmax max v(bias_on) from=$&t0 to=$&t1
    meas tran amin min v(p1) from=$&t0 to=$&t1
    meas tran amax max v(p1) from=$&t0 to=$&t1
    meas tran gmin min v(guard) from=$&t0 to=$&t1
    meas tran gmax max v(guard) from=$&t0 to=$&t1
    let j = k - 1
    if ebias[k] = ebias[j]
      let dev = ebias[k] * (vdl - bmin) + (1 - ebias[k]) * bmax
      let worst = worst + (dev - worst) * (dev gt worst)
    end
    if ep1[k] = ep1[j]
      let dev = ep1[k] * (vdl - amin) + (1 - ep1[k]) * amax
      let worst = worst + (dev - worst) * (dev gt worst)
    end
    if eguard[k] = eguard[j]
      let dev = eguard[k] * (vdl - gmin) + (1 - eguard[k]) * gmax
      let worst = worst + (dev - worst) * (dev gt worst)
    end
  end
  let k = k + 1
end

let glitch_pct = 100 * worst / vdl

* BUFFERED CLOCK: 10 to 90 % rise time at edge 1, which every flip-flop sees
let v10 = 0.1 * vdl
let v90 = 0.9 * vdl
meas tran tc10 when v(x1.clk_b)=v10 rise=1
meas tran tc90 when v(x1.clk_b)=v90 rise=1
let clk_rise_ns = (tc90 - tc10) * 1e9
echo "clk_rise_ns = $&clk_rise_ns"
echo "vddl = $&vdl"
echo "logic_fail = $&nfail"
echo "glitch_pct = $&glitch_pct"
.endc

.end
