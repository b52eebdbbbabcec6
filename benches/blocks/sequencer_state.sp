* sequencer: node voltages of the hold phase P4, for the leakage run (schematic, kit cell SPICE)
* Run in an empty folder after a header with the corner's .lib lines, .temp and .param vddl;
* writes p4_lo.ic (P4, clock low) there:
*   ngspice -b HEADER benches/blocks/sequencer_state.sp
* The header's models are the kit's with swigate=0, as in sequencer_logic.sp; the leakage
* run itself (sequencer_leak.sp) starts from these states on the kit's own models.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-16

* SUPPLY AND STIMULUS
Vvddl vddl 0 {vddl}
Vrst rst_n 0 PWL(0 0 0.5m 0 0.501m {vddl})
* edges 2 ms apart from 1 ms: edge 9 at 17 ms enters P4, clock falls at 18 ms
Vclk clks 0 PULSE(0 {vddl} 1m 1u 1u 1m 2m)
Rclk clks clk 10k
Vref refresh 0 0

X1 clk rst_n refresh ready bias_on p1 p2 guard held vddl 0 sequencer

Cready ready 0 5f
Cbias bias_on 0 5f
Cp1 p1 0 5f
Cp2 p2 0 5f
Cguard guard 0 5f
Cheld held 0 5f

.save v(bias_on) v(p2) v(vddl)

.control
set num_threads=1
* clock low in P4
tran 100u 18.9m
let tend = time[length(time) - 1]
if tend < 18.9m
  echo "FAIL transient stopped at $&tend s"
  quit 1
end
wrnodev p4_lo.ic
meas tran vdl find v(vddl) at=1m
meas tran b_lo find v(bias_on) at=18.9m
meas tran c_lo find v(p2) at=18.9m
if (b_lo > 0.1 * vdl) | (c_lo < 0.9 * vdl)
  echo "FAIL not in P4"
  quit 1
end
echo "vddl = $&vdl"
echo "p4_state = 1"
.endc

.end
