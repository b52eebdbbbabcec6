* sequencer: VDDL current in hold (P4), from a transient (schematic, kit cell SPICE)
* Run after a header with the corner's .lib lines (the kit's own models), .temp,
* .param vddl, .param clkv (clock level: 0 or vddl) and .nodeset lines made from the
* matching p4_lo.ic or p4_hi.ic of sequencer_state.sp (scaled by 1 - 1e-6, plus 1 nV:
* a node started exactly on a rail gives NaN in the kit's gate-current model):
*   ngspice -b HEADER benches/blocks/sequencer_leak.sp
* No edge here: the operating point is found in P4 and the clock is held still.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16

* SUPPLY AND STIMULUS
Vvddl vddl 0 {vddl}
Vrst rst_n 0 {vddl}
Vclk clks 0 {clkv}
Rclk clks clk 10k
Vref refs 0 0
Rref refs refresh 10k

X1 clk rst_n refresh ready bias_on p1 guard vddl 0 sequencer

Cready ready 0 5f
Cbias bias_on 0 5f
Cp1 p1 0 5f
Cguard guard 0 10f ; two level shifters (guard and held)

.save v(bias_on) v(guard) v(vddl) i(Vvddl) i(Vclk) i(Vrst)

.control
set num_threads=1
tran 100u 100m
rusage time trantime tranpoints traniter
let tend = time[length(time) - 1]
if tend < 100m
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
meas tran vdl find v(vddl) at=1m
meas tran b_end find v(bias_on) at=100m
meas tran c_end find v(guard) at=100m
if (b_end > 0.1 * vdl) | (c_end < 0.9 * vdl)
  echo "FAIL not in P4"
  quit 1
end
* settled: two halves of the quiet stretch agree
meas tran i_a avg i(Vvddl) from=20m to=60m
meas tran i_b avg i(Vvddl) from=60m to=100m
meas tran i_clk avg i(Vclk) from=60m to=100m
meas tran i_rst avg i(Vrst) from=60m to=100m
let ileak_na = -1e9 * i_b
let settle_pct = 100 * abs(i_b - i_a) / abs(i_b)
let iclk_pa = -1e12 * i_clk
let irst_pa = -1e12 * i_rst
echo "vddl = $&vdl"
echo "ileak_na = $&ileak_na"
echo "settle_pct = $&settle_pct"
echo "iclk_pa = $&iclk_pa"
echo "irst_pa = $&irst_pa"
.endc

.end
