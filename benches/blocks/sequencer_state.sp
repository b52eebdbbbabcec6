* sequencer: node voltages of the hold phase P4, for the leakage run (schematic, kit cell SPICE)
* Run in an empty folder after a header with the corner's .lib lines, .temp, .param vddl and
* .param p4edges;
* writes p4_hi.ic (P4, clock high) and p4_lo.ic (P4, clock low) there, P4EDGES clock edges
* after P4 was entered (0: counter at zero; 18: a counter state with five ones in eleven bits
* and six bits about to change, like the average of a hold):
*   ngspice -b HEADER benches/blocks/sequencer_state.sp
* The header's models are the kit's with swigate=0, as in sequencer_logic.sp; the leakage
* run itself (sequencer_leak.sp) starts from these states on the kit's own models.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-16

* SUPPLY AND STIMULUS
Vvddl vddl 0 {vddl}
Vrst rst_n 0 PWL(0 0 0.5m 0 0.501m {vddl})
* edges 2 ms apart from 1 ms: edge 9 at 17 ms enters P4, edge 9 + P4EDGES is the last one
Vclk clks 0 PULSE(0 {vddl} 1m 1u 1u 1m 2m)
Rclk clks clk 10k
Vref refs 0 0
Rref refs refresh 10k

X1 clk rst_n refresh ready bias_on p1 guard vddl 0 sequencer

Cready ready 0 5f
Cbias bias_on 0 5f
Cp1 p1 0 5f
Cguard guard 0 10f ; two level shifters (guard and held)

.save v(bias_on) v(guard) v(vddl)

.csparam p4edges_v={p4edges}
.control
set num_threads=1
* clock high in P4, 0.9 ms after the last edge, then low, 0.9 ms after it falls
let t_hi = 17.9m + 2m * p4edges_v
let t_lo = t_hi + 1m
stop when time > $&t_hi
tran 100u $&t_lo
wrnodev p4_hi.ic
meas tran vdl find v(vddl) at=1m
meas tran b_hi find v(bias_on) at=$&t_hi
meas tran c_hi find v(guard) at=$&t_hi
delete all
resume
let tend = time[length(time) - 1]
if tend < t_lo
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
wrnodev p4_lo.ic
meas tran b_lo find v(bias_on) at=$&t_lo
meas tran c_lo find v(guard) at=$&t_lo
if (b_hi > 0.1 * vdl) | (c_hi < 0.9 * vdl) | (b_lo > 0.1 * vdl) | (c_lo < 0.9 * vdl)
  echo "FAIL not in P4"
  quit 1
end
echo "vddl = $&vdl"
echo "p4_state = 1"
.endc

.end
