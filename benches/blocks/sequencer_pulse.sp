* sequencer: shortest refresh pulse that is caught (schematic, kit cell SPICE)
* Run after a header with the corner's .lib lines, .temp, .param vdd and .param vddl:
*   ngspice -b HEADER benches/blocks/sequencer_pulse.sp
* The header's models are the kit's with swigate=0, as in sequencer_logic.sp.
* One transient for each width: reset released, a refresh pulse, clock held low; caught
* when the request flip-flop (X1.req_q) holds a 1 after the pulse. The synchroniser and
* the P4 -> P0 step that follow are the logic bench's.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/sequencer.spice

.param width=1u
.options method=gear reltol=1e-5 abstol=1e-15 chgtol=1e-16

* SUPPLY AND STIMULUS
Vvddl vddl 0 {vddl}
Vrst rst_n 0 PWL(0 0 0.2m 0 0.201m {vddl})
Vclk clks 0 0
Rclk clks clk 10k
* refresh: the REFRESH pin reaches the sequencer at VDD level (cells/sleep_timer.spice), 1 ns edges,
* WIDTH between the 50 % points, at 0.5 ms, through 10 kOhm
Vref refs 0 PWL(0 0 0.5m 0 {0.5m + 1n} {vdd} {0.5m + width} {vdd} {0.5m + width + 1n} 0)
Rref refs refresh 10k

X1 clk rst_n refresh ready bias_on p1 guard vddl 0 sequencer

Cready ready 0 5f
Cbias bias_on 0 5f
Cp1 p1 0 5f
Cguard guard 0 10f ; two level shifters (guard and held)

.save v(refresh) v(x1.req_q) v(vddl)

.control
set num_threads=1
let shortest = 0
let ok = 1
foreach w 1u 500n 200n 100n 50n 20n 10n 5n 2n 1n
  alterparam width = $w
  reset
  tran 10u 1m
  let tend = time[length(time) - 1]
  if tend < 1m
    echo "FAIL width $w: transient stopped at $&tend s"
    quit 1
  end
  meas tran vdl find v(vddl) at=0.1m
  meas tran req0 find v(x1.req_q) at=0.45m
  meas tran req find v(x1.req_q) at=0.9m
  let caught = (req0 lt 0.1 * vdl) & (req gt 0.9 * vdl)
  echo "width $w: request $&req V, caught $&caught"
  * shortest of the unbroken run of caught widths
  let ok = ok & caught
  if ok
    let shortest = $w
  end
end
echo "vddl = $&vdl"
echo "min_pulse_s = $&shortest"
.endc

.end
