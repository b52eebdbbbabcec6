macro, co-simulated sequencer: power-up with EN high, mid code 16, through the first programming to two hold periods
* Everything but the sequencer's logic is transistors (sleep_timer_core); the synthesised sequencer
* runs in Icarus through d_cosim with kit buffers at transistor level on every pin
* (benches/cosim/sequencer_cosim.spice). $ROOT is the project's root; build/cosim/sequencer.vvp
* comes from `make all`. Run after a corner header (model.ngspice.corner_header), as whole.sp.
.include ../../cells/sleep_timer.spice
.include sequencer_cosim.spice
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"]
.param tramp=1m
.param tstop=1.3

* SUPPLY AND PINS, as whole.sp
vsup VDD 0 pwl(0 0 {tramp} {vdd})
ren VDD EN 10k
rt4 VDD TRIM4 10k
rt3 TRIM3 0 10k
rt2 TRIM2 0 10k
rt1 TRIM1 0 10k
rt0 TRIM0 0 10k
rref REFRESH 0 10k
cclk CLK 0 1p
crdy READY 0 1p

xdut VDD 0 EN REFRESH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CLK READY VDDL clk_l rst_l ready_l bias_l p1_l
+ guard_l sleep_timer_core
* VDDL comes from tap 3 through vddl_reg: the bridges' threshold and output swing follow
* vddl_ratio (sequencer_cosim.spice)
xseq clk_l rst_l REFRESH ready_l bias_l p1_l guard_l VDDL 0 sequencer_cosim vddl={vdd*vddl_ratio}

* gear of order 2: with order 1 ngspice aborts at the end of a run with XSPICE elements; chgtol
* 1e-16 and steps of 50 us at most, as in model/macro.py (at 1e-15 a step was taken across a
* comparator trip and Newton ran to NaN; at 200 us the period was 0.19% off a tight run)
.options method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-16
.save v(VDD) v(CLK) v(READY) i(vsup) v(xdut.bn) v(xdut.xhold.bn2) v(xdut.ramp)
.tran 10u {tstop} 0 50u

.control
run
meas tran vsupply find v(VDD) at=0.1
let half = vsupply / 2
* first programming: P1 at edges 1 to 5, P2 6, P3 7, P4a 8 (READY), hold from edge 9
meas tran t9 when v(CLK)=$&half rise=9
meas tran t10 when v(CLK)=$&half rise=10
meas tran t11 when v(CLK)=$&half rise=11
meas tran t_ready when v(READY)=$&half rise=1
meas tran i_hold avg i(vsup) from=$&t9 to=$&t11
let period_ms = (t10 - t9) * 1e3
let ready_s = t_ready
let power_nw = -i_hold * vsupply * 1e9
print period_ms ready_s power_nw
rusage all
.endc
.end
